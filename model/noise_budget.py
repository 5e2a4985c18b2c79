"""The noise budget of singlewell-ringpll: each source's closed-loop phase noise and integrated jitter.

Pure Python and numpy; no simulation. The figures it takes (dict m, below) come from the model
bench's noise runs; the equations are these (architecture, section 7, jitter budget; design
review DR3 and DR13).

Phase noise and jitter (the thesis "Timing jitter in A-D converters, and a swing-optimised
body-driven symmetric-load ring oscillator", sections 2.5.1 to 2.5.3 and appendix A):

  L(f)       single-sideband phase noise, dBc/Hz, at offset f from the carrier f0
  S_phi(f)   single-sided PSD of the phase, rad^2/Hz;  L = S_phi / 2  (small angle), so
  sigma_phi^2 = integral_{f_lo}^{f_hi} S_phi(f) df = 2 * integral L(f) df      (both sidebands)
  sigma_t    = sigma_phi / (2 pi f0)                                  (rms phase to time)
  band       f_lo = 12 kHz, f_hi = 20 MHz (the crystal makers' band, thesis section 2.5.3)

  The thesis equates phase variance with the power of ONE sideband, integral L df (its section
  2.5.1 reads the FM sidebands' power, beta^2/2, as that of both sidebands, then integrates a
  single-sideband plot): its 0.98 ps (section 2.5.3) and 4.55 ps (appendix A) are sqrt(2) below
  the convention used here. This budget uses sigma_phi^2 = 2 integral L df; integral_l() and
  jitter_from_l(..., sidebands=1) give the thesis's own figures for the pytest cases.

  Integrator: each piece of a PSD between two offsets is a power law h f^alpha (the thesis's
  equation 2.14), integrated exactly (alpha = -1 gives a logarithm). On a grid, alpha comes from
  each pair of neighbours; in the thesis's reading of a plot, from its regions (integrate_regions).

Clock-limited SNR and the ideal quantiser (thesis, sections 2.4.1, 2.4.2 and 2.4.4):

  SNR_clock  = -20 log10(2 pi f sigma_t)                                   (equation 2.1)
  SNR_q      = -20 log10(sqrt(2/3) (1 + eps) / 2^N) = 6.02 N + 1.76 dB at eps = 0  (2.3)
  SNR        = -20 log10(sqrt((2 pi f t_j)^2 + (2/3)((1 + eps)/2^N)^2 + (2 sqrt2 Vn / 2^N)^2)) (2.6)

The ring (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", the
impulse sensitivity function and its 1/f^2 and 1/f^3 regions; Hajimiri, Limotyrakis and Lee,
"Jitter and Phase Noise in Ring Oscillators", the sum over a ring's nodes). A charge dq injected at
a node moves the phase by Gamma(w0 t) dq / q_max; for a node's noise current of single-sided PSD
S_i = S_w + S_fl(1 Hz) / f, its phase noise, summed over the nodes k (independent sources), is

  S_phi,ring(f) = sum_k [Gamma_rms,k^2 S_w,k + Gamma_dc,k^2 S_fl,k(1 Hz) / f] / (q_max,k^2 (2 pi f)^2)

  (L = S_phi / 2 is their L = Gamma_rms^2 i_n^2/df / (2 q_max^2 dw^2) and, with c0 = 2 Gamma_dc,
  c0^2 i_n^2/df (w_1/f / dw) / (8 q_max^2 dw^2).) Gamma_rms and Gamma_dc are those of the effective
  ISF, Gamma(x) times the noise-modulating function alpha(x): the bench may fold alpha into
  gamma_rms and gamma_dc with S_w the peak PSD, or give Gamma alone with S_w weighted over the cycle
  by alpha^2; only the products enter. The phase noise's 1/f^3 corner is f_1/f (Gamma_dc/Gamma_rms)^2.

Sources entering through the ring's sensitivity (DR13: VBN, VBP, VRING), k = |df/dv| in Hz/V:

  S_phi(f) = k^2 S_v(f) / f^2        (a frequency deviation k v; phase = 2 pi integral of it)

The loop (model/loop.py): T(f) = G / (1 + G) = theta_fb / theta_ref, |T(0)| = 1; the output's
phase from the reference's is N T. Noise born in or at the oscillator (the ring, VBN, VBP, VRING,
the filter resistor) reaches the output through 1 / (1 + G) = 1 - T; noise at the detector (the
pump, the reference) through N T:

  ring, vbn, vbp, vring   S_out = S_phi,free |1 - T|^2
  pump                    S_out = S_icp (2 pi / Icp)^2 N^2 |T|^2     (detector gain Icp / 2 pi A/rad)
  filter resistor         S_out = 4 k T_K R |D|^2 |H_w|^2 (Kvco / f)^2 |1 - T|^2
                          D = (1/sC2t) / (R + 1/sC1 + 1/sC2t) = 1 / (1 + C2t/C1 + s R C2t),
                          C2t = C2 + Cwell; H_w the well path's poles (model/loop.py well_path)
  reference (optional)    S_out = S_phi,ref N^2 |T|^2

Each source's jitter is sigma_t of its S_out alone; the total adds the variances (uncorrelated).
budget() integrates on its own grid, POINTS_PER_DECADE over the band, with the transfers exact there
and the measured PSDs (on m's grid) taken as power laws between their points.

budget(m, loop_h, f_lo, f_hi) takes m (SI units, every PSD single-sided on m["f_grid_hz"]):
  f0_hz, f_grid_hz, ring_nodes [{gamma_rms, gamma_dc, q_max_c, s_i_white, s_i_flicker_1hz}],
  kvco_hz_per_v, sources {name: {s_v, k_hz_per_v}}, s_icp_a2hz, icp_a, r_ohm, c1_f, c2_f, n_div,
  f_ref_hz, temp_k; optional cwell_f (the well's capacitance, beside C2), well_poles
  [(f_hz, fraction), ...] (model/loop.py Loop.poles) and s_phi_ref_rad2hz (the reference's phase
  noise). loop_h: f -> T(f) as model/loop.py closed_loop gives it (|T(0)| = 1); a callable that
  returns N T (|H(0)| = N) is divided by N, recognised by its value at 1 Hz. loop_h = None builds
  T from m with model/loop.py.
"""
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

K_BOLTZMANN = 1.380649e-23     # J/K
F_LO, F_HI = 12e3, 20e6        # the integration band, Hz (thesis, section 2.5.3)
BAND = (F_LO, F_HI)
POINTS_PER_DECADE = 200        # the budget's own grid over the band


# ---- phase noise, phase and time ----

def l_to_s_phi(l_dbc_hz):
    """S_phi = 2 L: single-sided phase PSD (rad^2/Hz) from single-sideband L (dBc/Hz)."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0)


def s_phi_to_l(s_phi):
    """L = 10 log10(S_phi / 2) in dBc/Hz."""
    return 10.0 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2.0)


def phase_to_time(sigma_phi, f0):
    """sigma_t = sigma_phi / (2 pi f0): rms phase (rad) at the carrier f0 (Hz) to rms time (s)."""
    return sigma_phi / (2 * math.pi * f0)


def time_to_phase(sigma_t, f0):
    """sigma_phi = 2 pi f0 sigma_t."""
    return 2 * math.pi * f0 * sigma_t


# ---- the integrator: power laws h f^alpha (thesis, equation 2.14) ----

def power_law_integral(h, f_ref, alpha, f_a, f_b):
    """integral_{f_a}^{f_b} h (f / f_ref)^alpha df, exactly."""
    if f_b <= f_a:
        return 0.0
    if abs(alpha + 1.0) < 1e-9:
        return h * f_ref * math.log(f_b / f_a)
    return h * f_ref / (alpha + 1.0) * ((f_b / f_ref) ** (alpha + 1.0) - (f_a / f_ref) ** (alpha + 1.0))


def integrate_regions(regions, f_lo=F_LO, f_hi=F_HI):
    """The thesis's reading of a plot: regions (f_start, f_stop, h, f_ref, alpha), each the power law
    h (f / f_ref)^alpha, each clipped to the band [f_lo, f_hi] and integrated exactly; their sum."""
    total = 0.0
    for f_start, f_stop, h, f_ref, alpha in regions:
        a, b = np.clip([f_start, f_stop], f_lo, f_hi)
        total += power_law_integral(h, f_ref, alpha, float(a), float(b))
    return total


def integrate_psd(f, s, f_lo=F_LO, f_hi=F_HI):
    """integral_{f_lo}^{f_hi} s(f) df for s given at the increasing offsets f: between neighbours a
    power law through both points (exact for h f^alpha), the band's edges on the same power laws.
    Points of s <= 0 are taken as 1e-300 (a zero PSD)."""
    f = np.asarray(f, dtype=float)
    s = np.maximum(np.asarray(s, dtype=float), 1e-300)
    if f_lo < f[0] * (1 - 1e-12) or f_hi > f[-1] * (1 + 1e-12):
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz outside the grid {f[0]:g} to {f[-1]:g} Hz")
    fc = np.clip(f, f_lo, f_hi)
    lf, ls = np.log(f), np.log(s)
    alpha = np.diff(ls) / np.diff(lf)
    total = 0.0
    for k in range(len(f) - 1):
        a, b = fc[k], fc[k + 1]
        if b > a:
            total += power_law_integral(s[k], f[k], alpha[k], a, b)
    return total


def integral_l(f, l_dbc_hz, f_lo=F_LO, f_hi=F_HI):
    """integral of L (as a ratio, 1/Hz) over the band: the relative power of one sideband."""
    return integrate_psd(f, 10.0 ** (np.asarray(l_dbc_hz, dtype=float) / 10.0), f_lo, f_hi)


def jitter_from_s_phi(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """sigma_t = sqrt(integral S_phi df) / (2 pi f0), in seconds."""
    return phase_to_time(math.sqrt(integrate_psd(f, s_phi, f_lo, f_hi)), f0)


def jitter_from_l(f, l_dbc_hz, f0, f_lo=F_LO, f_hi=F_HI, sidebands=2):
    """sigma_t = sqrt(sidebands * integral L df) / (2 pi f0), in seconds. sidebands = 2 is this
    budget's convention (S_phi = 2 L); sidebands = 1 is the thesis's (section 2.5.3, appendix A)."""
    return phase_to_time(math.sqrt(sidebands * integral_l(f, l_dbc_hz, f_lo, f_hi)), f0)


# ---- SNR (thesis, sections 2.4.1, 2.4.2, 2.4.4) ----

def snr_clock_db(f, sigma_t):
    """The clock-limited SNR of a sampled full-scale sine at f: -20 log10(2 pi f sigma_t)."""
    return -20.0 * math.log10(2 * math.pi * f * sigma_t)


def jitter_for_snr(snr_db, f):
    """The rms jitter that limits the SNR at f to snr_db: 10^(-SNR/20) / (2 pi f)."""
    return 10.0 ** (-snr_db / 20.0) / (2 * math.pi * f)


def snr_quantiser_db(n_bits, dnl=0.0):
    """-20 log10(sqrt(2/3) (1 + eps) / 2^N): 6.02 N + 1.76 dB for an ideal converter (eps = 0)."""
    return -20.0 * math.log10(math.sqrt(2.0 / 3.0) * (1.0 + dnl) / 2.0 ** n_bits)


def snr_adc_db(f, sigma_t, n_bits, dnl=0.0, v_noise_lsb=0.0):
    """Equation 2.6: jitter, quantisation with DNL eps, and internal noise (rms, in LSB) together."""
    q = 2.0 ** n_bits
    ms = (2 * math.pi * f * sigma_t) ** 2 + (2.0 / 3.0) * ((1.0 + dnl) / q) ** 2 \
        + (2 * math.sqrt(2.0) * v_noise_lsb / q) ** 2
    return -10.0 * math.log10(ms)


# ---- free-running phase noise ----

def ring_s_phi(f, nodes):
    """S_phi of the free-running ring (rad^2/Hz): the impulse sensitivity summed over the nodes."""
    f = np.asarray(f, dtype=float)
    w2 = (2 * math.pi * f) ** 2
    s = np.zeros_like(f)
    for nd in nodes:
        q2 = nd["q_max_c"] ** 2
        s = s + (nd["gamma_rms"] ** 2 * nd["s_i_white"]
                 + nd["gamma_dc"] ** 2 * nd.get("s_i_flicker_1hz", 0.0) / f) / (q2 * w2)
    return s


def sensitivity_s_phi(f, s_v, k_hz_per_v):
    """S_phi = k^2 S_v / f^2: a voltage of PSD S_v (V^2/Hz) through a sensitivity k (Hz/V)."""
    f = np.asarray(f, dtype=float)
    return k_hz_per_v ** 2 * np.asarray(s_v, dtype=float) / f ** 2


def resistor_divider(f, r, c1, c2t):
    """D = 1 / (1 + C2t/C1 + s R C2t): the filter resistor's noise voltage to the well."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (1.0 + c2t / c1 + s * r * c2t)


def _interp_loglog(f_new, f, s):
    """s on f_new by power laws between the points of (f, s); zeros taken as 1e-300."""
    s = np.maximum(np.asarray(s, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(np.asarray(f, dtype=float)), np.log(s)))


def _loop_from_m(m):
    """The loop of model/loop.py at this corner's figures."""
    return loop.Loop(icp=m["icp_a"], kvco=m["kvco_hz_per_v"], r=m["r_ohm"], c1=m["c1_f"],
                     c2=m["c2_f"], n=int(m["n_div"]), cwell=m.get("cwell_f", 0.0),
                     poles=tuple(tuple(p) for p in m.get("well_poles", ())))


def _closed_loop_t(loop_h, n):
    """T(f) with |T(0)| = 1 from loop_h, which may give T or N T (read at 1 Hz)."""
    h1 = abs(complex(np.asarray(loop_h(np.array([1.0])), dtype=complex).ravel()[0]))
    if abs(h1 - 1.0) < 0.05:
        scale = 1.0
    elif abs(h1 / n - 1.0) < 0.05:
        scale = 1.0 / n
    else:
        raise ValueError(f"loop_h(1 Hz) = {h1:g}: neither 1 nor N = {n}")

    def t(f):
        f = np.asarray(f, dtype=float)
        h = np.asarray(loop_h(f), dtype=complex)
        if h.shape != f.shape:
            h = np.array([complex(loop_h(x)) for x in f])
        return h * scale
    return t


def _out_s_phi(f, m, t, well):
    """Every source's closed-loop S_phi (rad^2/Hz) on the offsets f: {name: array}."""
    n = float(m["n_div"])
    hit = np.asarray(t(f), dtype=complex)
    hp = np.abs(1.0 - hit) ** 2          # to the output from the oscillator: 1 / (1 + G)
    lp = (n * np.abs(hit)) ** 2          # to the output from the detector: N T
    g = m["f_grid_hz"]
    out = {}
    out["ring"] = ring_s_phi(f, m["ring_nodes"]) * hp
    out["pump"] = _interp_loglog(f, g, m["s_icp_a2hz"]) * (2 * math.pi / m["icp_a"]) ** 2 * lp
    c2t = m["c2_f"] + m.get("cwell_f", 0.0)
    s_r = 4 * K_BOLTZMANN * m["temp_k"] * m["r_ohm"]
    d2 = np.abs(resistor_divider(f, m["r_ohm"], m["c1_f"], c2t)) ** 2
    hw2 = np.abs(well(f)) ** 2
    out["filter_r"] = sensitivity_s_phi(f, s_r * d2 * hw2, abs(m["kvco_hz_per_v"])) * hp
    for name, src in m["sources"].items():
        s_v = _interp_loglog(f, g, src["s_v"])
        out[name] = sensitivity_s_phi(f, s_v, abs(src["k_hz_per_v"])) * hp
    if "s_phi_ref_rad2hz" in m:
        out["ref"] = _interp_loglog(f, g, m["s_phi_ref_rad2hz"]) * lp
    return out


def budget(m, loop_h, f_lo=F_LO, f_hi=F_HI):
    """The jitter budget at m's carrier: total and by source (see the module's text).

    Returns {"jitter_ps", "snr_db" (the clock-limited SNR at f0), "by_source": {name: ps},
    "l_dbc_hz": {name: L(f) of that source's closed-loop noise on f_grid_hz}, "l_total_dbc_hz",
    "f_grid_hz", "f0_hz", "band_hz", "sigma_phi_rad"}."""
    g = np.asarray(m["f_grid_hz"], dtype=float)
    f0 = float(m["f0_hz"])
    n = int(m["n_div"])
    lp = _loop_from_m(m)
    t = _closed_loop_t(loop_h, n) if loop_h is not None else (lambda f: loop.closed_loop(f, lp))
    well = (lambda f: loop.well_path(2j * math.pi * np.asarray(f, dtype=float), lp))
    if f_lo < g[0] * (1 - 1e-12) or f_hi > g[-1] * (1 + 1e-12):
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz outside the grid {g[0]:g} to {g[-1]:g} Hz")
    npts = max(2, int(math.ceil(math.log10(f_hi / f_lo) * POINTS_PER_DECADE)) + 1)
    fine = np.geomspace(f_lo, f_hi, npts)
    on_fine = _out_s_phi(fine, m, t, well)
    on_grid = _out_s_phi(g, m, t, well)
    var = {name: integrate_psd(fine, s, f_lo, f_hi) for name, s in on_fine.items()}
    by_source = {name: phase_to_time(math.sqrt(v), f0) * 1e12 for name, v in var.items()}
    sigma_phi = math.sqrt(sum(var.values()))     # uncorrelated sources: variances add
    sigma_t = phase_to_time(sigma_phi, f0)
    total_grid = sum(on_grid.values())
    return {"jitter_ps": sigma_t * 1e12,
            "snr_db": snr_clock_db(f0, sigma_t) if sigma_t > 0 else float("inf"),
            "by_source": by_source,
            "l_dbc_hz": {name: s_phi_to_l(s) for name, s in on_grid.items()},
            "l_total_dbc_hz": s_phi_to_l(total_grid),
            "f_grid_hz": g, "f0_hz": f0, "band_hz": (f_lo, f_hi), "sigma_phi_rad": sigma_phi}


# ---- the budget's JSON (noise_budget.json in a run folder, read by doc/plots/phase_noise.py) ----

def write_json(result, path, meta=None):
    """budget()'s result as JSON (arrays as lists), with meta (e.g. corner, run) beside it."""
    def plain(x):
        if isinstance(x, dict):
            return {k: plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [plain(v) for v in x]
        if isinstance(x, np.ndarray):
            return [float(v) for v in x]
        if isinstance(x, (np.floating, np.integer)):
            return float(x)
        return x
    doc = plain(result)
    if meta:
        doc["meta"] = plain(meta)
    with open(path, "w") as fh:
        json.dump(doc, fh, indent=1)
        fh.write("\n")


def read_json(path):
    """write_json's file back, with f_grid_hz and the L arrays as numpy arrays."""
    with open(path) as fh:
        doc = json.load(fh)
    doc["f_grid_hz"] = np.asarray(doc["f_grid_hz"])
    doc["l_dbc_hz"] = {k: np.asarray(v) for k, v in doc["l_dbc_hz"].items()}
    doc["l_total_dbc_hz"] = np.asarray(doc["l_total_dbc_hz"])
    return doc


# ---- a hand-made case (tests/cases/*.toml): every PSD as a white level and a 1/f part ----

def m_from_case(case):
    """m for budget() from a hand-made case: grid, ring nodes, and every PSD as S(f) = white +
    flicker_1hz / f on the grid (keys as in m, with s_v, s_icp and s_phi_ref given as
    {white, flicker_1hz}). Returns (m, loop_h) with loop_h the case's first-order T =
    1 / (1 + j f / f_b) when it names f_b_hz, else None (model/loop.py's loop from m)."""
    gr = case["grid"]
    decades = math.log10(gr["f_stop_hz"] / gr["f_start_hz"])
    g = np.geomspace(gr["f_start_hz"], gr["f_stop_hz"], int(round(decades * gr["per_decade"])) + 1)

    def psd(d):
        return d.get("white", 0.0) + d.get("flicker_1hz", 0.0) / g

    m = {k: case[k] for k in ("f0_hz", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f",
                              "n_div", "f_ref_hz", "temp_k")}
    for k in ("cwell_f", "well_poles"):
        if k in case:
            m[k] = case[k]
    m["f_grid_hz"] = g
    m["ring_nodes"] = [{k: v for k, v in nd.items() if k != "count"}
                       for nd in case["ring_nodes"] for _ in range(int(nd.get("count", 1)))]
    m["sources"] = {name: {"s_v": psd(s), "k_hz_per_v": s["k_hz_per_v"]}
                    for name, s in case["sources"].items()}
    m["s_icp_a2hz"] = psd(case["s_icp"])
    if "s_phi_ref" in case:
        m["s_phi_ref_rad2hz"] = psd(case["s_phi_ref"])
    loop_h = None
    if "f_b_hz" in case.get("loop", {}):
        fb = case["loop"]["f_b_hz"]
        loop_h = (lambda f: 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / fb))
    return m, loop_h
