"""The step fit of the model bench's sensitivities and well path (model/noise_meas.py, fit_step)
against steps whose settled value, early value and transfer function are known in closed form."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "lib"))
import noise_meas as nm  # noqa: E402

CYCLE = 1.25e-9     # one sample a cycle at 800 MHz


def second_order(t, settled, early, period, zeta):
    """The step of a loop of damping zeta whose ringing has this period: early at t = 0+,
    settled at the end, d'(0+) = 0 (the slow part starts from rest)."""
    wd = 2 * math.pi / period
    sigma = zeta * wd / math.sqrt(1 - zeta * zeta)
    b = early - settled
    return settled + np.exp(-sigma * t) * (b * np.cos(wd * t) + b * sigma / wd * np.sin(wd * t))


def test_ringing_step_read_over_its_settling():
    # DR35's case: the swing loop rings with a period of 55 ns at damping 0.1; a step whose early
    # response is -1538 MHz/V settles to +400. A mean 24 to 40 ns after the step reads far off it.
    t = np.arange(1.5 * CYCLE, 120e-9, CYCLE)
    d = second_order(t, 400.0, -1538.0, 55e-9, 0.1)
    window = np.mean(d[(t > 24e-9) & (t < 40e-9)])
    assert abs(window - 400.0) > 500, "the window mean was meant to miss the settled value"
    fit = nm.fit_step(t, d, 2 * CYCLE)
    assert fit.form == "ringing"
    assert fit.settled == pytest.approx(400.0, abs=2.0)
    assert fit.early == pytest.approx(-1538.0, abs=5.0)
    assert fit.q[1] == pytest.approx(55e-9, rel=0.01)
    assert fit.is_settled, "a ringing record of two periods fixes its settled value"
    # its transfer function: K(0) the settled value, K(inf) the early one, and the peak of the
    # true response (near the ringing frequency) in between
    assert abs(fit.k(0.0)[0]) == pytest.approx(400.0, abs=2.0)
    assert abs(fit.k(2j * math.pi * 1e12)[0]) == pytest.approx(1538.0, abs=5.0)
    f = np.geomspace(1e6, 1e9, 301)
    peak_f = f[np.argmax(np.abs(fit.k(2j * math.pi * f)))]
    assert 1 / 55e-9 / 2 < peak_f < 2 / 55e-9


def test_ringing_step_too_short_is_not_settled():
    # 40 ns of a 55 ns ringing: the record does not fix the settled value, and says so
    t = np.arange(1.5 * CYCLE, 40e-9, CYCLE)
    fit = nm.fit_step(t, second_order(t, 400.0, -1538.0, 55e-9, 0.1), 2 * CYCLE)
    assert not fit.is_settled


def test_damped_step_and_its_pole():
    # a damped second-order step (damping 0.7, no overshoot to speak of) of a well step: settled
    # -457, early -367; the one pole handed to the loop model has the same early part and the
    # same phase near DC (tau the first moment of the slow part)
    t = np.arange(1.5 * CYCLE, 40e-9, CYCLE)
    period, zeta = 40e-9, 0.7
    d = second_order(t, -457.0, -367.0, period, zeta)
    fit = nm.fit_step(t, d, 2 * CYCLE)
    assert fit.settled == pytest.approx(-457.0, abs=0.5)
    assert fit.fraction == pytest.approx(1 - (-367.0) / (-457.0), abs=1e-3)
    wd = 2 * math.pi / period
    wn = wd / math.sqrt(1 - zeta * zeta)
    # slow part r(t) = exp(-sigma t)(cos + sigma/wd sin): its area is 2 zeta / wn
    assert fit.tau_eq == pytest.approx(2 * zeta / wn, rel=0.01)
    fc = 2e6
    h = (fit.k(2j * math.pi * fc) / fit.k(0.0))[0]
    one_pole = (1 - fit.fraction) + fit.fraction / (1 + 2j * math.pi * fc * fit.tau_eq)
    assert math.degrees(np.angle(h)) == pytest.approx(math.degrees(np.angle(one_pole)), abs=0.02)


def test_one_pole_step():
    t = np.arange(1.5 * CYCLE, 40e-9, CYCLE)
    d = -457.0 + 90.0 * np.exp(-t / 6e-9)
    fit = nm.fit_step(t, d, 2 * CYCLE)
    assert fit.form == "one pole"
    assert fit.settled == pytest.approx(-457.0, abs=1e-6)
    assert fit.early == pytest.approx(-367.0, abs=1e-6)
    assert fit.tau_eq == pytest.approx(6e-9, rel=0.01)
    assert fit.is_settled
