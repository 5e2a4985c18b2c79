"""The loop equations (model/loop.py) against cases whose answers are known by hand."""
import math
import os
import sys
from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402

R, C1 = 3.3e3, 203e-12


def ideal(**kw):
    """A type-2 loop with C2 = C1/20, no delay, no well capacitance, no pole in the well path."""
    args = dict(icp=72e-6, kvco=-4.6e8, r=R, c1=C1, c2=C1 / 20, n=16, delay=0.0)
    args.update(kw)
    return loop.Loop(**args)


def at_optimum(p):
    """The pump current that puts the crossover at sqrt(fz fp), where the filter's phase peaks."""
    return p.with_fc(math.sqrt(p.fz * p.fp))


def test_filter_zero_and_pole():
    p = ideal()
    assert p.fz == pytest.approx(1 / (2 * math.pi * R * C1))
    # C2 = C1/20: the pole sits at (1 + C1/C2) = 21 times the zero
    assert p.fp / p.fz == pytest.approx(21.0)


def test_phase_margin_at_the_optimum_is_65_4_deg():
    # design review DR5: C2 = C1/20 caps the filter at atan(sqrt 21) - atan(1/sqrt 21) = 65.38 deg
    p = at_optimum(ideal())
    assert loop.crossover(p) == pytest.approx(math.sqrt(21) * p.fz, rel=1e-9)
    assert loop.phase_margin_deg(p) == pytest.approx(65.38, abs=0.01)
    hand = math.degrees(math.atan(math.sqrt(21)) - math.atan(1 / math.sqrt(21)))
    assert loop.phase_margin_deg(p) == pytest.approx(hand, abs=1e-6)


def test_bandwidth_is_1_48_fc_at_fz_fc_over_4_6():
    # architecture, section 4: closed-loop -3 dB bandwidth = 1.48 fc with C2 = C1/20, fz = fc/4.6
    p = at_optimum(ideal())
    fc = loop.crossover(p)
    assert fc / p.fz == pytest.approx(4.6, abs=0.02)
    assert loop.bandwidth_3db(p) / fc == pytest.approx(1.48, abs=0.005)


def test_crossover_formula_where_the_filter_is_r():
    # far above fz and below fp, Z = R and fc = Icp R |Kvco| / (2 pi N)
    p = ideal(c1=1e-6, c2=1e-15)
    assert loop.crossover(p) == pytest.approx(p.fc_approx, rel=1e-3)


def test_sign_of_kvco_is_ignored():
    p = at_optimum(ideal())
    q = replace(p, kvco=-p.kvco)
    assert loop.crossover(q) == pytest.approx(loop.crossover(p))


def test_delay_costs_its_phase():
    # exp(-s Tref/2) takes 360 fc Tref/2 degrees at a crossover it does not move
    p = at_optimum(ideal())
    q = replace(p, delay=10e-9)
    fc = loop.crossover(p)
    assert loop.crossover(q) == pytest.approx(fc)
    assert loop.phase_margin_deg(p) - loop.phase_margin_deg(q) == pytest.approx(360 * fc * 10e-9)


def test_pole_costs_its_phase_and_a_fraction_of_it_less():
    p = at_optimum(ideal())
    fc = loop.crossover(p)
    whole = replace(p, poles=((40e6, 1.0),))
    lost = loop.phase_margin_deg(p) - loop.phase_margin_deg(whole)
    # the pole also lowers |G| a little, so fc moves down by (1 + (fc/fp)^2)^(-1/2) at most
    assert lost == pytest.approx(math.degrees(math.atan(fc / 40e6)), rel=0.02)
    half = replace(p, poles=((40e6, 0.5),))
    lost_half = loop.phase_margin_deg(p) - loop.phase_margin_deg(half)
    assert 0.4 * lost < lost_half < 0.6 * lost


def test_well_capacitance_adds_to_c2():
    p = ideal(c2=C1 / 40, cwell=C1 / 40)
    q = ideal(c2=C1 / 20)
    assert loop.crossover(p) == pytest.approx(loop.crossover(q))
    assert loop.phase_margin_deg(p) == pytest.approx(loop.phase_margin_deg(q))


def test_step_response_of_the_second_order_loop():
    # C2 -> 0, no delay: 1 + G = (s^2 + 2 zeta wn s + wn^2) / s^2 with wn^2 = Icp |Kvco| / (N C1)
    # and 2 zeta wn = Icp |Kvco| R / N, so e(t) = exp(-zeta wn t) (cos wd t - zeta/sqrt(1-zeta^2)
    # sin wd t) for a unit phase step.
    p = ideal(icp=20e-6, c2=C1 * 1e-5)
    k = p.icp * abs(p.kvco) / p.n
    wn = math.sqrt(k / p.c1)
    zeta = k * p.r / (2 * wn)
    assert 0.3 < zeta < 0.9
    wd = wn * math.sqrt(1 - zeta ** 2)
    t, e = loop.step_response(p, t_end=6e-6, dt=0.2e-9)
    hand = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(e - hand)) < 0.005
    # its overshoot: e' = 0 where tan(wd t) = -2 zeta sqrt(1 - zeta^2) / (1 - 2 zeta^2), the first
    # such time after e has crossed zero
    m = loop.step_metrics(t, e)
    tp = (math.pi - math.atan2(2 * zeta * math.sqrt(1 - zeta ** 2), 1 - 2 * zeta ** 2)) / wd
    k2 = np.argmin(np.abs(t - tp))
    assert m["t_peak"] == pytest.approx(tp, rel=0.01)
    assert m["peak"] == pytest.approx(-hand[k2], rel=0.01)


def test_step_metrics_read_a_sampled_record_as_a_continuous_one():
    # the transistor loop gives one error a reference cycle: the metrics must not move by the
    # 20 ns sampling more than a few percent
    p = replace(at_optimum(ideal()), delay=10e-9, cwell=1e-12, poles=((100e6, 1.0),))
    t, e = loop.step_response(p)
    m = loop.step_metrics(t, e)
    tk, ek = loop.sampled(t, e, t0=7e-9)
    ms = loop.step_metrics(tk, ek)
    assert loop.step_error_pct(ms, m) < 3.0


def test_step_error_pct_is_the_worst_of_three():
    a = {"peak": 0.20, "t_peak": 500e-9, "t_settle": 900e-9}
    b = {"peak": 0.25, "t_peak": 500e-9, "t_settle": 1000e-9}
    assert loop.step_error_pct(a, b) == pytest.approx(20.0)


def test_step_response_agrees_with_the_frequency_response():
    # the step's error transform is 1/(s (1 + G)): its final value is 0 and, for small t, the
    # response of a third-order loop with delay still starts at the whole step
    p = replace(at_optimum(ideal()), delay=10e-9, cwell=1e-12, poles=((100e6, 1.0),))
    t, e = loop.step_response(p)
    assert e[0] == 1.0
    assert np.all(e[t < 10e-9] == 1.0)
    assert abs(e[-1]) < 0.01
    # a loop with more phase margin overshoots less
    q = replace(p, delay=0.0, poles=())
    assert loop.step_metrics(*loop.step_response(q))["peak"] < loop.step_metrics(t, e)["peak"]


def test_a_missing_overshoot_is_an_error_not_a_figure():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        loop.step_metrics(t, np.exp(-t / 1e-7))


def test_pulse_model_tends_to_the_continuous_one_without_delay():
    """The pump's charge at each reference edge (pulse_step_response) reads as the continuous loop
    without the Tref/2 delay when the crossover is far below the reference: at fc = Fref/400 the
    two step responses, read once a reference cycle, differ by under 1 % of the step."""
    p = ideal(kvco=-4.6e8).with_fc(loop.F_REF / 400)
    tk, ek = loop.pulse_step_response(p, n_cycles=1200)
    tm, em = loop.step_response(p, t_end=tk[-1])
    _, ec = loop.sampled(tm, em)
    n = min(len(ek), len(ec))
    assert np.max(np.abs(ek[:n] - ec[:n])) < 0.01


def test_pulse_model_first_sample_is_the_whole_step():
    tk, ek = loop.pulse_step_response(ideal(), n_cycles=10)
    assert ek[0] == 1.0 and tk[1] == pytest.approx(loop.T_REF)
    assert ek[1] < 1.0


def test_pulse_slow_pole_is_the_tail_of_the_step_response():
    """The step response's late tail decays by the slow pole each cycle, and that pole lies between
    the filter's zero and the crossover (a closed-loop real pole that the zero pulls towards it)."""
    p = ideal()
    z = loop.pulse_slow_pole(p)
    tk, ek = loop.pulse_step_response(p, n_cycles=300)
    assert ek[-1] / ek[-2] == pytest.approx(z, rel=1e-3)
    assert math.exp(-loop.T_REF * 2 * math.pi * loop.crossover(p)) < z \
        < math.exp(-loop.T_REF * 2 * math.pi * p.fz)
