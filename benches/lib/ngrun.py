"""Running ngspice for the project's command benches (benches/loop.py, spur.py, buffer.py and
model/bench.py): the signoff environment, one deck a run, its log beside it, and the figures it
prints as `name = number`.

A run fails (NgspiceError) on a non-zero exit or on any line of ERRORS in its output. A measure
that may fail is named by the caller (may_fail, a regular expression of measure names): its
failure line is taken out before the scan, it prints no figure, and the caller must find the
figure missing. A "Timestep too small" at or after t_needed is no error: the run went past every
window read (ngspice 45 sometimes stops so on a run's very last point)."""
import os
import re
import resource
import subprocess
import sys
import time


class NgspiceError(Exception):
    pass


ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                    r"Timestep too small|no such vector|no such command|Unable to open|cannot open|"
                    r"^Undefined parameter|^Too (few|many) parameters|interrupted due to error|"
                    r"no such variable",
                    re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)
RUNS = []              # (deck name, wall seconds) of every run, for a bench's own log


def env(name):
    """A variable that signoff sets for a bench's run."""
    value = os.environ.get(name)
    if value is None:
        raise NgspiceError(f"${name} is not set (run through signoff)")
    return value


def failed_measure(names):
    return re.compile(rf"^\s*(error: measure\s+({names})\b|\.?meas(ure)?\s+\w+\s+({names})\b.*failed!).*$",
                      re.I | re.M)


def run_deck(rundir, name, text, may_fail=None, t_needed=None):
    """Write rundir/name.sp, run it, write rundir/name.log; return (stdout, {figure: value})."""
    t0 = time.time()
    deck = os.path.join(rundir, name + ".sp")
    log = os.path.join(rundir, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True)
    out = res.stdout + res.stderr
    with open(log, "w") as f:
        f.write(out)
    RUNS.append((name, time.time() - t0))
    scan = failed_measure(may_fail).sub("", out) if may_fail else out
    code = res.returncode
    late = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", scan)
    if t_needed is not None and late and float(late.group(1)) >= t_needed * (1 - 1e-9):
        code = 0
        scan = re.sub(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|incomplete or empty netlist).*$",
                      "", scan)
        print(f"{name}: ngspice stopped at its last point ({late.group(1)} s); every window read "
              "lies before it", file=sys.stderr)
    bad = ERRORS.search(scan)
    if code != 0 or bad:
        raise NgspiceError(f"ngspice failed on {name}: {bad.group(0).strip() if bad else f'exit {code}'} "
                           f"(see {log})")
    return res.stdout, {m.group(1): float(m.group(2)) for m in FIGURE.finditer(res.stdout)}


def cpu_s():
    """CPU seconds of this bench's process and every run it waited for (the run-time budget is in
    CPU time: architecture, section 9)."""
    use = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in use)
