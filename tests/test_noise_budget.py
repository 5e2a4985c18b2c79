"""The noise budget (model/noise_budget.py) against answers known by hand and from the thesis
"Timing jitter in A-D converters, and a swing-optimised body-driven symmetric-load ring oscillator"
(sections 2.4.1, 2.4.2, 2.5.3 and appendix A).

The thesis takes one sideband's integrated power as the phase variance; the budget takes both
(S_phi = 2 L). The thesis's figures are reproduced with sidebands = 1 and the budget's own
convention is checked to give sqrt(2) times them.
"""
import math
import os
import sys
import tomllib

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loop  # noqa: E402
import noise_budget as nb  # noqa: E402

FIXTURE = os.path.join(HERE, "fixtures", "thesis_65mhz_phase_noise.toml")
CASE = os.path.join(HERE, "cases", "noise_budget_hand.toml")
KB = 1.380649e-23


def load(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh)


# ---- (1) 0.98 ps from 6.164e-4 rad rms at 100 MHz (section 2.5.3) ----

def test_100mhz_phase_to_time():
    ps = nb.phase_to_time(6.164e-4, 100e6) * 1e12
    assert ps == pytest.approx(0.98, abs=0.005), \
        f"100 MHz: {ps:.5f} ps from 6.164e-4 rad, the thesis gives 0.98 ps"
    assert ps == pytest.approx(6.164e-4 / (2 * math.pi * 1e8) * 1e12, rel=1e-12, abs=0), \
        f"100 MHz: {ps:.5f} ps from 6.164e-4 rad, the thesis gives 0.98 ps"
    assert nb.time_to_phase(ps * 1e-12, 100e6) == pytest.approx(6.164e-4, rel=1e-12, abs=0)


def test_100mhz_table_by_the_thesis_regions():
    # Table 2.1 (L at 10 kHz, 100 kHz, 10 MHz) and the thesis's regions over 12 kHz to 20 MHz:
    # flat at the 10 kHz level, 1/f from 100 kHz to 10 MHz, flat from 10 MHz: 3.80e-7 rad^2
    lev = {10e3: -121.03, 100e3: -123.10, 10e6: -140.70}
    h = {f: 10 ** (l / 10) for f, l in lev.items()}
    regions = [(12e3, 100e3, h[10e3], 10e3, 0), (100e3, 10e6, h[100e3], 100e3, -1),
               (10e6, 20e6, h[10e6], 10e6, 0)]
    var = nb.integrate_regions(regions, *nb.BAND)
    assert var == pytest.approx(3.80e-7, rel=2e-3, abs=0), \
        f"100 MHz table: {var:.4g} rad^2, thesis 3.80e-7"
    ps = nb.phase_to_time(math.sqrt(var), 100e6) * 1e12
    assert ps == pytest.approx(0.98, abs=0.005), \
        f"100 MHz table: {ps:.5f} ps, the thesis gives 0.98 ps"


# ---- (2) 0.8 ps for 60 dB at 200 MHz (section 2.4.1) ----

def test_60db_at_200mhz():
    ps = nb.jitter_for_snr(60.0, 200e6) * 1e12
    assert ps == pytest.approx(0.8, abs=0.005), f"60 dB at 200 MHz: {ps:.5f} ps, the thesis 0.8 ps"
    assert ps == pytest.approx(1e-3 / (2 * math.pi * 200e6) * 1e12, rel=1e-12, abs=0)
    assert nb.snr_clock_db(200e6, ps * 1e-12) == pytest.approx(60.0, abs=1e-9)
    # 0.8 ps itself allows 59.95 dB
    assert nb.snr_clock_db(200e6, 0.8e-12) == pytest.approx(59.95, abs=0.01)


# ---- (3) 4.55 ps from the 65 MHz clock's table (appendix A) ----

def test_thesis_65mhz_table():
    fx = load(FIXTURE)
    tab = np.array(fx["table"])
    f, l_dbc, p_w = tab[:, 0], tab[:, 1], tab[:, 2]
    # the typed columns agree: noise power = 10^(L/10) times the 1 mW carrier
    assert np.allclose(p_w, 10 ** (l_dbc / 10) * fx["carrier_w"], rtol=1e-3), "typed table"
    assert tuple(fx["band_hz"]) == (12e3, 20e6)
    level = dict(zip(f, 10 ** (l_dbc / 10)))
    regions = [(a, b, level[ref], ref, alpha) for a, b, ref, alpha in fx["regions"]]
    # the budget's band is the thesis's
    var1 = nb.integrate_regions(regions, *nb.BAND)
    assert var1 * fx["carrier_w"] == pytest.approx(fx["sideband_power_w"], rel=2e-3, abs=0), \
        f"65 MHz table: {var1 * fx['carrier_w']:.5g} W of sideband, the thesis gives 3.456e-9 W"
    rad = math.sqrt(var1)
    assert rad == pytest.approx(fx["phase_rad"], rel=1e-3, abs=0), \
        f"65 MHz table: {rad:.5g} rad, the thesis gives 18.59e-4 rad"
    ps = nb.phase_to_time(rad, fx["carrier_hz"]) * 1e12
    assert ps == pytest.approx(fx["jitter_ps"], abs=0.005), \
        f"65 MHz table over the thesis's band: {ps:.4f} ps, the thesis gives 4.55 ps"
    # the budget's convention, both sidebands (S_phi = 2 L): sqrt(2) times the thesis's figure
    ps2 = nb.phase_to_time(math.sqrt(2 * var1), fx["carrier_hz"]) * 1e12
    assert ps2 == pytest.approx(4.55 * math.sqrt(2), abs=0.01), \
        f"65 MHz table, both sidebands: {ps2:.4f} ps, expected 6.43 ps"


def test_65mhz_table_point_to_point():
    # the same table integrated point to point (a power law between rows, as the budget does on
    # its grid), against the test's own sum of the segments' closed forms
    fx = load(FIXTURE)
    tab = np.array(fx["table"])
    f, l_dbc = tab[:, 0], tab[:, 1]
    s = 10 ** (l_dbc / 10)
    hand = 0.0
    for k in range(len(f) - 1):
        a, b = max(f[k], 12e3), min(f[k + 1], 20e6)
        if b <= a:
            continue
        alpha = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        hand += s[k] * f[k] / (alpha + 1) * ((b / f[k]) ** (alpha + 1) - (a / f[k]) ** (alpha + 1))
    var = nb.integral_l(f, l_dbc, *nb.BAND)
    assert var == pytest.approx(hand, rel=1e-9, abs=0), f"65 MHz table point to point: {var:.6g} rad^2"
    one = nb.jitter_from_l(f, l_dbc, 65e6, *nb.BAND, sidebands=1) * 1e12
    two = nb.jitter_from_l(f, l_dbc, 65e6, *nb.BAND) * 1e12
    assert two == pytest.approx(math.sqrt(2) * one, rel=1e-12, abs=0)
    assert one == pytest.approx(math.sqrt(hand) / (2 * math.pi * 65e6) * 1e12, rel=1e-9, abs=0), \
        f"65 MHz table point to point: {one:.4f} ps"


# ---- (4) 6.02 N + 1.76 dB with zero DNL (section 2.4.2) ----

def test_ideal_quantiser():
    assert nb.snr_quantiser_db(10) == pytest.approx(61.96, abs=0.01), "10 bits: 61.96 dB"
    for n in range(4, 17):
        assert nb.snr_quantiser_db(n) == pytest.approx(6.02 * n + 1.76, abs=0.02)
        assert nb.snr_quantiser_db(n) == pytest.approx(20 * math.log10(2 ** n * math.sqrt(1.5)),
                                                       abs=1e-9)
        # equation 2.6 without jitter and internal noise is the quantiser alone
        assert nb.snr_adc_db(100e6, 0.0, n) == pytest.approx(nb.snr_quantiser_db(n), abs=1e-9)
    # a DNL of eps costs 20 log10(1 + eps)
    assert nb.snr_quantiser_db(10, 0.5) == pytest.approx(nb.snr_quantiser_db(10) - 20 * math.log10(1.5))


# ---- the integrator and the free-running forms ----

def test_integrator_exact_on_power_laws():
    f = np.geomspace(1e3, 1e8, 11)      # two points a decade; the band's edges between them
    for alpha in (0, -1, -2, -3):
        s = 1e-10 * (f / 1e6) ** alpha
        got = nb.integrate_psd(f, s, 12e3, 20e6)
        want = nb.power_law_integral(1e-10, 1e6, alpha, 12e3, 20e6)
        if alpha == -1:
            want_hand = 1e-10 * 1e6 * math.log(20e6 / 12e3)
        else:
            want_hand = 1e-10 * 1e6 / (alpha + 1) * ((20.0) ** (alpha + 1) - (0.012) ** (alpha + 1))
        assert want == pytest.approx(want_hand, rel=1e-12, abs=0)
        assert got == pytest.approx(want_hand, rel=1e-9, abs=0), f"power law f^{alpha}"


def test_ring_phase_noise_hajimiri_lee():
    nd = dict(gamma_rms=0.3, gamma_dc=0.05, q_max_c=1e-14, s_i_white=2e-23, s_i_flicker_1hz=2e-17)
    df = 1e6
    s = nb.ring_s_phi(np.array([df]), [nd])[0]
    white = 0.3 ** 2 * 2e-23 / (2 * 1e-28 * (2 * math.pi * df) ** 2)      # L = G^2 in^2 / (2 q^2 dw^2)
    c0 = 2 * 0.05
    flick = c0 ** 2 * 2e-23 * (2e-17 / 2e-23 / df) / (8 * 1e-28 * (2 * math.pi * df) ** 2)
    assert nb.s_phi_to_l(s) == pytest.approx(10 * math.log10(white + flick), abs=1e-9)
    # six equal nodes: six times one
    assert nb.ring_s_phi(np.array([df]), [nd] * 6)[0] == pytest.approx(6 * s, rel=1e-12, abs=0)
    # the 1/f^3 corner: f_1/f (G_dc / G_rms)^2, where the flicker part equals the white
    fc = 1e6 * (0.05 / 0.3) ** 2        # device corner 2e-17 / 2e-23 = 1 MHz
    only_w = dict(nd, s_i_flicker_1hz=0.0)
    assert nb.ring_s_phi(np.array([fc]), [nd])[0] == pytest.approx(
        2 * nb.ring_s_phi(np.array([fc]), [only_w])[0], rel=1e-12, abs=0)


def test_sensitivity_and_conventions():
    f = np.array([1e4, 1e6])
    s = nb.sensitivity_s_phi(f, np.array([1e-16, 1e-16]), 1e9)
    assert s == pytest.approx(1e18 * 1e-16 / f ** 2, rel=1e-12, abs=0)
    assert nb.l_to_s_phi(-100.0) == pytest.approx(2e-10, rel=1e-12, abs=0)
    assert nb.s_phi_to_l(2e-10) == pytest.approx(-100.0)


# ---- budget() on the hand-made case (tests/cases/noise_budget_hand.toml) ----

def _atan_band(a, b, fb):
    return math.atan(b / fb) - math.atan(a / fb)


def closed_forms(case, f_lo, f_hi):
    """Each source's variance (rad^2) over the band with T = 1 / (1 + j f / fb), by hand."""
    fb = case["loop"]["f_b_hz"]
    n = case["n_div"]
    w2 = (2 * math.pi) ** 2
    at = _atan_band(f_lo, f_hi, fb)

    def hp_white(a):        # integral of a / f^2 |1 - T|^2 = a / fb^2 / (1 + (f / fb)^2)
        return a / fb * at

    def hp_flicker(a):      # integral of a / f^3 |1 - T|^2 = a / fb^2 / (f (1 + (f / fb)^2))
        g = lambda f: math.log(f) - 0.5 * math.log(1 + (f / fb) ** 2)  # noqa: E731
        return a / fb ** 2 * (g(f_hi) - g(f_lo))

    def lp_white(b):        # integral of b |T|^2
        return b * fb * at

    var = {}
    rn = case["ring_nodes"][0]
    cnt = rn["count"]
    var["ring"] = hp_white(cnt * rn["gamma_rms"] ** 2 * rn["s_i_white"] / (rn["q_max_c"] ** 2 * w2)) \
        + hp_flicker(cnt * rn["gamma_dc"] ** 2 * rn["s_i_flicker_1hz"] / (rn["q_max_c"] ** 2 * w2))
    var["pump"] = lp_white(case["s_icp"]["white"] * (2 * math.pi / case["icp_a"]) ** 2 * n ** 2)
    var["ref"] = lp_white(case["s_phi_ref"]["white"] * n ** 2)
    # resistor: 4kTR K^2 / f^2 |D|^2 |1 - T|^2, |D|^2 = 1 / (a0^2 + (f / g)^2)
    a0 = 1 + case["c2_f"] / case["c1_f"]
    g = 1 / (2 * math.pi * case["r_ohm"] * case["c2_f"])
    c = a0 * g
    cr = 4 * KB * case["temp_k"] * case["r_ohm"] * case["kvco_hz_per_v"] ** 2

    def prim(u):
        return math.atan(u / fb) / fb - math.atan(u / c) / c
    var["filter_r"] = cr * g ** 2 / (c ** 2 - fb ** 2) * (prim(f_hi) - prim(f_lo))
    for name, s in case["sources"].items():
        k2 = s["k_hz_per_v"] ** 2
        var[name] = hp_white(k2 * s.get("white", 0.0)) + hp_flicker(k2 * s.get("flicker_1hz", 0.0))
    return var


def ps_of(var, f0):
    return math.sqrt(var) / (2 * math.pi * f0) * 1e12


def test_budget_hand_case():
    case = load(CASE)
    m, loop_h = nb.m_from_case(case)
    g = m["f_grid_hz"]
    # the case's reader: six nodes, PSDs as white + flicker / f
    assert len(m["ring_nodes"]) == 6
    assert m["sources"]["vbp"]["s_v"][0] == pytest.approx(1.6e-10 / g[0], rel=1e-12, abs=0)
    assert m["s_icp_a2hz"][-1] == pytest.approx(1.75e-23, rel=1e-12, abs=0)
    res = nb.budget(m, loop_h)
    want = closed_forms(case, 12e3, 20e6)
    assert set(res["by_source"]) == {"ring", "pump", "filter_r", "vbn", "vbp", "vring", "ref"}, \
        f"hand case, sources: {sorted(res['by_source'])}"
    for name, var in want.items():
        ps = res["by_source"][name]
        assert ps == pytest.approx(ps_of(var, 800e6), rel=1e-4, abs=0), \
            f"hand case, {name}: budget {ps:.5f} ps, closed form {ps_of(var, 800e6):.5f} ps"
    # every source carries at least 1 % of the variance, so one left out of the sum shows
    total = sum(want.values())
    assert min(want.values()) / total > 0.015
    tot_ps = ps_of(total, 800e6)
    assert res["jitter_ps"] == pytest.approx(tot_ps, rel=1e-4, abs=0), \
        f"hand case, total: budget {res['jitter_ps']:.5f} ps, closed form {tot_ps:.5f} ps"
    assert res["jitter_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in res["by_source"].values())),
                                             rel=1e-9, abs=0), "hand case, total: not the sum of squares"
    assert res["snr_db"] == pytest.approx(-20 * math.log10(2 * math.pi * 800e6 * tot_ps * 1e-12),
                                          abs=0.01)
    # L of the ring at 1 MHz on the grid: S_phi,free |1 - T|^2 / 2
    k = int(np.argmin(np.abs(g - 1e6)))
    f1 = g[k]
    rn = case["ring_nodes"][0]
    s_free = 6 * (rn["gamma_rms"] ** 2 * rn["s_i_white"]
                  + rn["gamma_dc"] ** 2 * rn["s_i_flicker_1hz"] / f1) \
        / (rn["q_max_c"] ** 2 * (2 * math.pi * f1) ** 2)
    hp = (f1 / 2e6) ** 2 / (1 + (f1 / 2e6) ** 2)
    assert res["l_dbc_hz"]["ring"][k] == pytest.approx(10 * math.log10(s_free * hp / 2), abs=1e-6)


def test_budget_band_is_12k_to_20m_by_default():
    case = load(CASE)
    m, loop_h = nb.m_from_case(case)
    a = nb.budget(m, loop_h)
    b = nb.budget(m, loop_h, 12e3, 20e6)
    assert a["jitter_ps"] == pytest.approx(b["jitter_ps"], rel=1e-12, abs=0)
    assert tuple(a["band_hz"]) == (12e3, 20e6)
    # a narrower band, by its own closed forms
    want = closed_forms(case, 100e3, 5e6)
    c = nb.budget(m, loop_h, 100e3, 5e6)
    assert c["jitter_ps"] == pytest.approx(ps_of(sum(want.values()), 800e6), rel=1e-4, abs=0), \
        "hand case, total over 100 kHz to 5 MHz"


def test_budget_loop_h_forms():
    # the project's loop: T from model/loop.py, N T, and loop_h = None (built from m) agree
    case = load(CASE)
    m, _ = nb.m_from_case(case)
    m["cwell_f"] = 0.95e-12
    m["well_poles"] = [(100e6, 1.0)]
    p = loop.Loop(icp=m["icp_a"], kvco=m["kvco_hz_per_v"], r=m["r_ohm"], c1=m["c1_f"], c2=m["c2_f"],
                  n=m["n_div"], cwell=0.95e-12, poles=((100e6, 1.0),))
    a = nb.budget(m, lambda f: loop.closed_loop(f, p))
    b = nb.budget(m, lambda f: m["n_div"] * loop.closed_loop(f, p))
    c = nb.budget(m, None)
    for r in (b, c):
        assert r["jitter_ps"] == pytest.approx(a["jitter_ps"], rel=1e-12, abs=0)
        for name in a["by_source"]:
            assert r["by_source"][name] == pytest.approx(a["by_source"][name], rel=1e-12, abs=0)
    assert 0 < a["jitter_ps"] < 100
    with pytest.raises(ValueError):
        nb.budget(m, lambda f: 3.0 * loop.closed_loop(f, p))


def test_write_json_round_trip(tmp_path):
    case = load(CASE)
    m, loop_h = nb.m_from_case(case)
    res = nb.budget(m, loop_h)
    path = tmp_path / "noise_budget.json"
    nb.write_json(res, path, meta={"run": "hand case"})
    back = nb.read_json(path)
    assert back["jitter_ps"] == pytest.approx(res["jitter_ps"], rel=1e-12, abs=0)
    assert back["meta"]["run"] == "hand case"
    assert np.allclose(back["l_dbc_hz"]["ring"], res["l_dbc_hz"]["ring"])
    assert np.allclose(back["f_grid_hz"], res["f_grid_hz"])
