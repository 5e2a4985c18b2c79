"""The phase-error measure of the loop bench, on edges whose answer is known."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import edges  # noqa: E402


def square(t, period, delay, vdd=1.8, rise=50e-12):
    """A trapezoid clock: rising edge mid-points at delay + k * period."""
    ph = np.mod(t - delay + rise / 2, period)
    v = np.clip(ph / rise, 0, 1) * vdd
    v[ph > period / 2] = 0.0
    return v


def test_rising_edges_interpolated():
    t = np.linspace(0, 100e-9, 20001)
    v = square(t, 20e-9, 3.3e-9)
    r = edges.rising_edges(t, v, 0.9)
    assert len(r) == 5
    assert np.allclose(r, 3.3e-9 + 20e-9 * np.arange(5), atol=1e-13)


def test_phase_error_of_a_late_feedback():
    t = np.linspace(0, 1e-6, 400001)
    ref = square(t, 20e-9, 2e-9)
    fb = square(t, 20e-9, 2e-9 + 37e-12)
    worst, err = edges.phase_error_max_ps(t, ref, fb, 0.9, cycles=40)
    assert worst == pytest.approx(37.0, abs=0.5)
    assert np.all(err > 0)


def test_phase_error_takes_the_last_cycles_only():
    # a feedback clock that is 1 ns late for the first half and 10 ps early for the second
    t = np.linspace(0, 2e-6, 800001)
    ref = square(t, 20e-9, 2e-9)
    fb = np.where(t < 1e-6, square(t, 20e-9, 3e-9), square(t, 20e-9, 2e-9 - 10e-12))
    worst, _ = edges.phase_error_max_ps(t, ref, fb, 0.9, cycles=40)
    assert worst == pytest.approx(10.0, abs=0.5)


def test_too_short_a_run_is_an_error():
    t = np.linspace(0, 200e-9, 20001)
    ref = square(t, 20e-9, 2e-9)
    with pytest.raises(ValueError):
        edges.phase_error_max_ps(t, ref, ref, 0.9, cycles=40)
