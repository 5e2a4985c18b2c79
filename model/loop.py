"""The loop equations of singlewell-ringpll: a type-2, third-order charge-pump loop.

Written as the equations read (architecture, section 4; design review DR3 to DR5):

  detector and pump   i_cp   = Icp / (2 pi) * theta_e                    A per rad of error
  filter (to VRING)   Z(s)   = (R + 1/(s C1)) || 1/(s C2t),  C2t = C2 + Cwell   (DR4)
                             = (1 + s R C1) / (s (C1 + C2t) (1 + s R C1 C2t / (C1 + C2t)))
  the well's path     H(s)   = prod_k [(1 - a_k) + a_k / (1 + s / (2 pi f_k))]   (DR5)
                               the replica bias and the swing loop: pole f_k carrying the
                               fraction a_k of the well's gain (a_k = 1: a whole pole)
  oscillator          theta_out = 2 pi |Kvco| H(s) v_well / s                  rad
  divider             theta_fb  = theta_out / N
  sampling            exp(-s Tref / 2): the detector samples once a reference cycle

  open loop   G(s) = Icp |Kvco| Z(s) H(s) exp(-s Tref/2) / (N s)
  crossover   |G(j 2 pi fc)| = 1;  fc ~ Icp R |Kvco| / (2 pi N) where Z ~ R
  margin      PM = 180 deg + arg G(j 2 pi fc)
  closed loop T(s) = G / (1 + G) = theta_fb / theta_ref  (theta_out / theta_ref = N T)
  bandwidth   the lowest f at which |T| falls to 1/sqrt(2)
  phase step  theta_e(s) = Delta / (s (1 + G(s)))

Kvco is negative in this design (a higher well lowers the frequency), and the pump's UP pulls the
well down, so the loop is negative feedback with the magnitudes above: every function takes |Kvco|.

Units: A, Hz/V, ohm, F, s, Hz; phases in degrees where named _deg.

The phase-step response, for the model's own figures and for the comparison with the transistor
loop (row model_agreement), is read the same way from both (step_metrics):
  peak       the largest error of the sign opposite to the step (the feedback phase's overshoot
             past the reference), as a fraction of the step
  t_peak     its time after the step
  t_settle   the last time |error| >= 10 % of the step (10 %-settling)
The error starts at the whole step (nothing has moved yet), so its largest magnitude on the
step's own side is the step itself and says nothing of the loop; the overshoot does.
"""
from dataclasses import dataclass, field, replace
import math

import numpy as np

F_REF = 50e6
T_REF = 1.0 / F_REF


@dataclass(frozen=True)
class Loop:
    """One loop: pump current, oscillator gain, filter, ratio and the well path's poles."""
    icp: float                      # pump current, A
    kvco: float                     # oscillator gain at the lock point, Hz/V (sign ignored)
    r: float                        # filter resistor, ohm
    c1: float                       # series capacitor, F
    c2: float                       # shunt capacitor (C1/20 in this design), F
    n: int                          # divide ratio
    cwell: float = 0.0              # the well's own capacitance, in parallel with C2, F (DR4)
    delay: float = T_REF / 2        # sampling delay, s (Tref/2)
    poles: tuple = field(default_factory=tuple)  # ((f_hz, fraction), ...) in the well's path

    @property
    def c2t(self):
        return self.c2 + self.cwell

    @property
    def fz(self):
        """The filter's zero, Hz."""
        return 1.0 / (2 * math.pi * self.r * self.c1)

    @property
    def fp(self):
        """The filter's pole (C2 and the well in series with C1 through R), Hz."""
        return (self.c1 + self.c2t) / (2 * math.pi * self.r * self.c1 * self.c2t)

    @property
    def fc_approx(self):
        """fc = Icp R |Kvco| / (2 pi N): the crossover where the filter looks like R."""
        return self.icp * self.r * abs(self.kvco) / (2 * math.pi * self.n)

    def with_fc(self, fc):
        """The same loop with the pump current that puts the exact crossover at fc."""
        g1 = abs(open_loop(fc, replace(self, icp=1.0)))
        return replace(self, icp=1.0 / g1)


def filter_impedance(s, p):
    """Z(s) from WELL to VRING: R + 1/(s C1) in parallel with 1/(s C2t)."""
    zs = p.r + 1.0 / (s * p.c1)
    return zs / (1.0 + s * p.c2t * zs)


def well_path(s, p):
    """H(s) = prod_k [(1 - a_k) + a_k / (1 + s / (2 pi f_k))]."""
    h = np.ones_like(s)
    for f_k, a_k in p.poles:
        h = h * ((1.0 - a_k) + a_k / (1.0 + s / (2 * math.pi * f_k)))
    return h


def open_loop(f, p):
    """G(j 2 pi f): reference phase in, feedback phase out, loop cut after the divider."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return p.icp * abs(p.kvco) * filter_impedance(s, p) * well_path(s, p) \
        * np.exp(-s * p.delay) / (p.n * s)


def open_loop_phase_deg(f, p):
    """arg G(j 2 pi f) in degrees, summed factor by factor (no wrapping at -180)."""
    f = np.asarray(f, dtype=float)
    w = 2 * math.pi * f
    tz = p.r * p.c1
    tp = p.r * p.c1 * p.c2t / (p.c1 + p.c2t)
    ph = -math.pi + np.arctan(w * tz) - np.arctan(w * tp) - w * p.delay
    s = 1j * w
    for f_k, a_k in p.poles:
        ph = ph + np.angle((1.0 - a_k) + a_k / (1.0 + s / (2 * math.pi * f_k)))
    return np.degrees(ph)


def _bisect_log(fun, lo, hi, iters=100):
    """The root of fun on [lo, hi] (fun(lo) > 0 > fun(hi)), bisecting on a log scale."""
    flo = fun(lo)
    for _ in range(iters):
        mid = math.sqrt(lo * hi)
        if (fun(mid) > 0) == (flo > 0):
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-12:
            break
    return math.sqrt(lo * hi)


def crossover(p):
    """fc: |G(j 2 pi fc)| = 1. |G| falls monotonically in a type-2 loop of this form."""
    f0 = p.fc_approx
    lo, hi = f0 / 1e3, f0 * 1e3
    fun = lambda f: abs(open_loop(f, p)) - 1.0  # noqa: E731
    if not (fun(lo) > 0 > fun(hi)):
        raise ValueError("no crossover within 1e-3 to 1e3 times Icp R |Kvco| / (2 pi N)")
    return _bisect_log(fun, lo, hi)


def phase_margin_deg(p, fc=None):
    """PM = 180 + arg G at the crossover, in degrees."""
    fc = crossover(p) if fc is None else fc
    return 180.0 + float(open_loop_phase_deg(fc, p))


def closed_loop(f, p):
    """T(j 2 pi f) = G / (1 + G): feedback phase over reference phase (output phase / N)."""
    g = open_loop(f, p)
    return g / (1.0 + g)


def bandwidth_3db(p):
    """The closed-loop -3 dB bandwidth: the lowest f at which |T| falls to 1/sqrt(2)."""
    fc = crossover(p)
    grid = np.geomspace(fc / 100, fc * 100, 4001)
    mag = np.abs(closed_loop(grid, p))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point within fc/100 to 100 fc")
    k = below[0]
    fun = lambda f: abs(closed_loop(f, p)) - 1 / math.sqrt(2)  # noqa: E731
    return _bisect_log(fun, grid[k - 1], grid[k])


def peaking_db(p):
    """The closed loop's largest gain over its DC gain, dB."""
    fc = crossover(p)
    grid = np.geomspace(fc / 100, fc * 100, 4001)
    return 20 * math.log10(float(np.max(np.abs(closed_loop(grid, p)))))


# ---- the response to a reference phase step, in time ----

def _expm(m):
    """Matrix exponential by scaling and squaring of a 20-term Taylor series (small matrices)."""
    norm = np.max(np.sum(np.abs(m), axis=1))
    k = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    a = m / (2 ** k)
    out = np.eye(len(m))
    term = np.eye(len(m))
    for j in range(1, 21):
        term = term @ a / j
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def state_space(p):
    """x' = A x + B u with x = [v_well, v_c1, p_1 .. p_k, theta_fb] and u = Icp/(2 pi) * the
    delayed error (the pump's current). The well path's chain: y_0 = v_well,
    y_k = (1 - a_k) y_(k-1) + a_k p_k, p_k' = 2 pi f_k (y_(k-1) - p_k); theta_fb' = 2 pi |Kvco| y/N."""
    npole = len(p.poles)
    ns = 3 + npole
    iv, i1, ith = 0, 1, ns - 1
    a = np.zeros((ns, ns))
    b = np.zeros(ns)
    # filter: C2t v' = i - (v - v1)/R ; C1 v1' = (v - v1)/R
    a[iv, iv] = -1 / (p.r * p.c2t)
    a[iv, i1] = 1 / (p.r * p.c2t)
    b[iv] = 1 / p.c2t
    a[i1, iv] = 1 / (p.r * p.c1)
    a[i1, i1] = -1 / (p.r * p.c1)
    y = np.zeros(ns)
    y[iv] = 1.0
    for k, (f_k, a_k) in enumerate(p.poles):
        ip = 2 + k
        w = 2 * math.pi * f_k
        a[ip] += w * y
        a[ip, ip] -= w
        y = (1 - a_k) * y
        y[ip] += a_k
    a[ith] = 2 * math.pi * abs(p.kvco) / p.n * y
    return a, b


def step_response(p, t_end=None, steps_per_delay=50, dt=None):
    """The phase error after a unit reference phase step at t = 0: (t, e), e(0) = 1.

    Exact zero-order-hold discretisation of the filter, poles and oscillator; the sampling delay
    as a whole number of steps. The pump sees e(t - delay); before the step the error is 0."""
    fc = crossover(p)
    if t_end is None:
        t_end = max(12.0 / fc, 8 * p.r * p.c1 + 4.0 / fc)
    if dt is None:
        dt = p.delay / steps_per_delay if p.delay > 0 else 1.0 / (fc * 4000)
    nd = int(round(p.delay / dt))
    nsteps = int(math.ceil(t_end / dt))
    a, b = state_space(p)
    ns = len(b)
    aug = np.zeros((ns + 1, ns + 1))
    aug[:ns, :ns] = a * dt
    aug[:ns, ns] = b * dt
    ead = _expm(aug)
    ad, bd = ead[:ns, :ns], ead[:ns, ns] * p.icp / (2 * math.pi)
    # plain Python arithmetic on lists is faster than numpy for these small matrices
    adl = ad.tolist()
    bdl = bd.tolist()
    x = [0.0] * ns
    e = np.empty(nsteps + 1)
    e[0] = 1.0
    rng = range(ns)
    for k in range(nsteps):
        u = e[k - nd] if k >= nd else 0.0
        x = [sum(adl[i][j] * x[j] for j in rng) + bdl[i] * u for i in rng]
        e[k + 1] = 1.0 - x[-1]
    t = np.arange(nsteps + 1) * dt
    return t, e


def pulse_step_response(p, n_cycles=60):
    """The phase error after a unit reference phase step, once a reference cycle: (t, e), e(0) = 1.

    The charge pump as it acts: at each reference edge the detector's pulse, as long as the edge
    error, puts the charge Icp * Tref * e_k / (2 pi) into the filter (a pulse of a few hundred ps,
    far shorter than the filter's R C2t), and for the rest of the cycle the filter, the well's path
    and the oscillator run free:

        x_k+ = x_k + B Icp Tref e_k / (2 pi),   x_(k+1) = exp(A Tref) x_k+,   e_k = 1 - theta_fb,k

    Here p.icp is the detector and pump's gain near lock, the charge a second of edge error (the
    loop bench measures it), and there is no Tref/2: the pulse comes at the edge that it measures.
    The continuous model's exp(-s Tref/2) is kept for the frequency-domain rows, where it errs on
    the safe side."""
    ead, kick = _pulse_map(p)
    x = np.zeros(len(kick))
    e = np.empty(n_cycles)
    for k in range(n_cycles):
        e[k] = 1.0 - x[-1]
        x = ead @ (x + kick * e[k])
    return np.arange(n_cycles) * T_REF, e


def _pulse_map(p):
    """The pulse model's two parts (pulse_step_response): the free run over one reference cycle,
    exp(A Tref), and the filter's state change for one radian of edge error, B Icp Tref / (2 pi)."""
    a, b = state_space(p)
    return _expm(a * T_REF), b * p.icp * T_REF / (2 * math.pi)


def pulse_slow_pole(p):
    """The slowest mode of the loop as the pulse model runs it free (no step): the per-cycle map

        x_(k+1) = exp(A Tref) (I - B Icp Tref c / (2 pi)) x_k,   c x = theta_fb,

    has the loop's closed-loop poles as its eigenvalues; the largest real one, z, is the tail that
    the filter's zero leaves (the charge still moving from C2t into C1, tau about R C1). A loop that
    locked on that tail carries it into whatever follows: its error decays as a + c z^k."""
    ead, kick = _pulse_map(p)
    c = np.zeros(len(kick))
    c[-1] = 1.0
    z = np.linalg.eigvals(ead @ (np.eye(len(kick)) - np.outer(kick, c)))
    real = [float(v.real) for v in z if abs(v.imag) < 1e-9 and 0 < v.real < 1]
    if not real:
        raise ValueError("the loop has no real, stable slow mode")
    return max(real)


def step_metrics(t, e, step=1.0):
    """Peak, time to peak and 10 %-settling of a phase-step error record (see the module's text).

    t: times after the step; e: the error (reference phase - feedback phase, any unit) at those
    times, e.g. the per-cycle edge errors of a transistor run; step: the step in the same unit.
    The peak is located by a parabola through the three samples around the extreme, the settling
    time by linear interpolation, so that a record sampled once a reference cycle reads as a
    continuous one does. Returns {'peak', 't_peak', 't_settle'} with peak as a fraction of step.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(e, dtype=float) / step
    if len(t) < 3 or len(t) != len(x):
        raise ValueError("a step record needs three or more samples, as many times as errors")
    # the overshoot: the most negative normalised error after the first zero crossing
    cross = np.nonzero(x <= 0)[0]
    if len(cross) == 0:
        raise ValueError("the error never crosses zero: no overshoot in the record")
    k = cross[0] + int(np.argmin(x[cross[0]:]))
    peak, t_peak = -x[k], t[k]
    if 0 < k < len(x) - 1:
        t0, t1, t2 = t[k - 1], t[k], t[k + 1]
        y0, y1, y2 = x[k - 1], x[k], x[k + 1]
        den = (t0 - t1) * (t0 - t2) * (t1 - t2)
        ca = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / den
        cb = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / den
        if ca > 0:
            tv = -cb / (2 * ca)
            if t0 <= tv <= t2:
                cc = y1 - ca * t1 * t1 - cb * t1
                t_peak, peak = tv, -(ca * tv * tv + cb * tv + cc)
    # 10 %-settling: the last time |e| >= 0.1 of the step
    out = np.nonzero(np.abs(x) >= 0.1)[0]
    if len(out) == 0:
        t_settle = t[0]
    else:
        j = out[-1]
        if j == len(x) - 1:
            raise ValueError("the error is still outside 10 % of the step at the record's end")
        y0, y1 = abs(x[j]), abs(x[j + 1])
        t_settle = t[j] + (y0 - 0.1) / (y0 - y1) * (t[j + 1] - t[j])
    return {"peak": float(peak), "t_peak": float(t_peak), "t_settle": float(t_settle)}


def step_error_pct(model, transistors):
    """The row model_agreement's figure: the worst relative error, in %, of peak, time to peak
    and 10 %-settling of the model's step metrics against the transistor loop's."""
    return max(abs(model[k] - transistors[k]) / abs(transistors[k]) * 100
               for k in ("peak", "t_peak", "t_settle"))


def sampled(t, e, t_ref=T_REF, t0=0.0):
    """The continuous record (t, e) read once a reference cycle from t0, as the transistor loop's
    per-cycle edge errors are."""
    tk = np.arange(t0, t[-1], t_ref)
    return tk, np.interp(tk, t, e)


def summary(p):
    """Every figure of one loop as a dict: fc, PM, bandwidth, peaking, step metrics."""
    fc = crossover(p)
    t, e = step_response(p)
    m = step_metrics(t, e)
    return {"fc_hz": fc, "pm_deg": phase_margin_deg(p, fc), "bw_hz": bandwidth_3db(p),
            "peaking_db": peaking_db(p), "fz_hz": p.fz, "fp_hz": p.fp,
            "step_peak": m["peak"], "step_t_peak_s": m["t_peak"],
            "step_t_settle_s": m["t_settle"]}


if __name__ == "__main__":
    # the as-built loop at tt (architecture, section 3): R 3.3 kOhm, C1 203 pF, C2 10.2 pF,
    # kappa 0.57 per volt at 812 MHz, icp 36 (72 uA), N = 16, Cwell 0.95 pF, a 100 MHz replica pole
    lp = Loop(icp=72e-6, kvco=-0.57 * 812e6, r=3.3e3, c1=203e-12, c2=10.2e-12, n=16,
              cwell=0.95e-12, poles=((100e6, 1.0),))
    for key, val in summary(lp).items():
        print(f"{key} = {val:.6g}")
