"""Edge timing of ngspice waveforms: rising crossings and the reference-to-feedback phase error.

phase_error_max_ps follows the specification's definition: the worst |reference edge - feedback
edge| over the last 40 reference cycles of the run.
"""
import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file (time, v1, time, v2, ...) as {name: array}."""
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns, found {raw.shape}")
    out = {"t": raw[:, 0]}
    for k, name in enumerate(names):
        out[name] = raw[:, 2 * k + 1]
    return out


def rising_edges(t, v, threshold):
    """Times where v rises through threshold, linearly interpolated between samples."""
    above = v >= threshold
    k = np.nonzero(~above[:-1] & above[1:])[0]
    frac = (threshold - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the signed time to the nearest feedback edge (fb - ref)."""
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise ValueError("no reference or feedback edges")
    idx = np.searchsorted(fb_edges, ref_edges)
    lo = np.clip(idx - 1, 0, len(fb_edges) - 1)
    hi = np.clip(idx, 0, len(fb_edges) - 1)
    d_lo = fb_edges[lo] - ref_edges
    d_hi = fb_edges[hi] - ref_edges
    return np.where(np.abs(d_lo) < np.abs(d_hi), d_lo, d_hi)


def phase_error_max_ps(t, ref, fb, threshold, cycles=40, t_end=None):
    """Worst |REF edge - FB edge| over the last `cycles` reference edges, in ps.

    Only reference edges with a whole period of run left after them are used, so the last edge's
    feedback partner is always inside the run."""
    t_end = t[-1] if t_end is None else t_end
    r = rising_edges(t, ref, threshold)
    f = rising_edges(t, fb, threshold)
    if len(r) < 2:
        raise ValueError("fewer than two reference edges")
    period = np.median(np.diff(r))
    r = r[r <= t_end - 0.5 * period]
    if len(r) < cycles:
        raise ValueError(f"only {len(r)} reference edges, {cycles} needed")
    err = phase_errors(r[-cycles:], f)
    return float(np.max(np.abs(err)) * 1e12), err
