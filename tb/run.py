#!/usr/bin/env python3
"""Bench `logic`: pll_ctrl with the real-number model of pll_analog, in Icarus.

Compiles tb/tb_pll.sv with rtl/ and model/ once, runs every test (one simulation each, a few at a
time), and prints each test's checks and figures, then `failures = N`: the failed checks, plus one
for every run that did not end on its TEST line. Two more checks: Verilator's lint of rtl/ (every
warning, -Wall), and the d_cosim path: the Verilated pll_ctrl_cosim built by ngspice's vlnggen and
run in tb/cosim_demo.sp against a stand-in oscillator (band 30, icp 31 and LOCK expected). A check
that cannot run (no iverilog, verilator or ngspice, a compile error) exits non-zero and prints no
`failures` line.

    python3 tb/run.py [TEST ...]        (from the project's root; the default is every test)

Output goes to $SIGNOFF_DIR when signoff runs it, else to build/tb/.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb")
SOURCES = ["rtl/pll_count.sv", "rtl/pll_ctrl.sv", "model/pll_analog_model.sv", "tb/tb_pll.sv"]
JOBS = 3

# (name, +test, model plusargs)
TESTS = [
    ("cold8", "cold8", []),
    ("cold10", "cold10", []),
    ("cold12", "cold12", []),
    ("cold14", "cold14", []),
    ("cold16", "cold16", []),
    # the trim at the ends of the ring's measured |Kvco|/f (0.48 to 0.89 per volt at tt)
    ("cold8_k048", "cold8", ["+kappa=0.48", "+ring_phase0=0.81"]),
    ("cold16_k048", "cold16", ["+kappa=0.48", "+ring_phase0=0.11"]),
    ("cold8_k09", "cold8", ["+kappa=0.9", "+ring_phase0=0.55"]),
    ("cold16_k09", "cold16", ["+kappa=0.9", "+ring_phase0=0.93"]),
    # a slower corner: every band 0.8x, bias and regulator at the end of their budgets
    ("cold8_slow", "cold8", ["+f_scale=0.8", "+f0_mhz=300", "+ldo_t_us=2.0", "+bias_t_us=1.4",
                             "+cp_mismatch_pct=5", "+well_leak_na=100"]),
    ("dr7", "dr7", []),
    ("dr8", "dr8", []),
    ("dr19_slip", "dr19_slip", []),
    ("dr19_wander", "dr19_wander", []),
    ("lock_consec", "lock_consec", []),
    ("nocal_slow", "nocal_slow", ["+f_scale=0.3"]),
    ("nocal_dead", "nocal_dead", ["+f_scale=0"]),
    # 7 uA into WELL: a static error of about 1.45 ns at Icp R = 10 mV a code, outside the lock
    # window: never locks
    ("nolock", "nolock", ["+well_leak_na=7000"]),
    ("regs", "regs", []),
    ("reset", "reset", []),
]


def die(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(2)


RTL = ["rtl/pll_count.sv", "rtl/pll_ctrl.sv"]
COSIM = RTL + ["rtl/pll_ctrl_cosim.sv"]


def lint():
    """Verilator lint, every warning: returns the number of failures (0 or 1)."""
    fails = 0
    for top, files in (("pll_ctrl", RTL), ("pll_ctrl_cosim", COSIM)):
        res = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", "--top-module", top]
                             + [os.path.join(ROOT, f) for f in files], capture_output=True, text=True)
        ok = res.returncode == 0 and "%Warning" not in res.stderr and "%Error" not in res.stderr
        print(f"lint: {'PASS' if ok else 'FAIL'} lint_{top}: verilator -Wall")
        if not ok:
            print(res.stderr[-2000:])
            fails += 1
    return fails


def cosim():
    """Build the d_cosim library with vlnggen and run the demo deck; returns (failures, text)."""
    d = os.path.join(OUT, "cosim")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    res = subprocess.run(["ngspice", "vlnggen"] + [os.path.join(ROOT, f) for f in COSIM],
                         cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "vlnggen.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    so = os.path.join(d, ".so")
    if not os.path.exists(so):
        die(f"vlnggen did not build the d_cosim library (see {d}/vlnggen.log)")
    lib = os.path.join(d, "pll_ctrl_cosim.so")
    os.rename(so, lib)
    with open(os.path.join(ROOT, "tb", "cosim_demo.sp")) as f:
        deck = f.read().replace("@COSIM_SO@", lib)
    with open(os.path.join(d, "cosim_demo.sp"), "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", "cosim_demo.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "cosim_demo.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    fig = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", res.stdout, re.M)}
    want = {"band_final": 30, "icp_final": 18, "pre_final": 3}
    fails = 0
    lines = []
    for k, v in want.items():
        ok = k in fig and abs(fig[k] - v) < 0.01
        fails += not ok
        lines.append(f"cosim: {'PASS' if ok else 'FAIL'} cosim_{k}: {fig.get(k, 'missing')} (want {v})")
    ok = fig.get("t_lock", -1) > fig.get("t_rel", 1e9) > 0
    fails += not ok
    lines.append(f"cosim: {'PASS' if ok else 'FAIL'} cosim_lock: release, then LOCK, through d_cosim")
    for k in ("t_rel", "t_lock"):
        if k in fig:
            lines.append(f"cosim_{k}_us = {fig[k] * 1e6:.3f}")
    return fails, "\n".join(lines)


def run_one(vvp, name, test, args):
    log = os.path.join(OUT, f"{name}.log")
    t0 = time.time()
    res = subprocess.run(["vvp", "-n", vvp, f"+test={test}", "+model_quiet"] + args,
                         cwd=OUT, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(res.stdout + res.stderr)
    return name, res.stdout, time.time() - t0


def main():
    for tool in ("iverilog", "vvp", "verilator", "ngspice"):
        if shutil.which(tool) is None:
            die(f"{tool} not found")
    os.makedirs(OUT, exist_ok=True)
    vvp = os.path.join(OUT, "tb_pll.vvp")
    res = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES],
                         capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(vvp):
        die("compile failed:\n" + res.stdout + res.stderr)
    pick = sys.argv[1:]
    tests = [t for t in TESTS if not pick or t[0] in pick]
    if not tests:
        die(f"no such test: {pick}")
    failures = 0
    full = not pick
    if full:
        failures += lint()
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        cos = ex.submit(cosim) if full else None
        results = list(ex.map(lambda t: run_one(vvp, *t), tests))
        if cos is not None:
            f, text = cos.result()
            failures += f
            print(text)
    for (name, test, _), (_, out, secs) in zip(tests, results):
        m = re.search(r"^TEST \S+ failures = (\d+)", out, re.M)
        checks = re.findall(r"^CHECK (\S+) (PASS|FAIL) (.*)$", out, re.M)
        for c, verdict, what in checks:
            print(f"{name}: {verdict} {c}: {what}")
        # a variant of a test (its name longer than its +test) names its figures with its suffix
        suffix = name[len(test):] if name != test and name.startswith(test) else ""
        for fig, val in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, re.M):
            print(f"{fig}{suffix} = {val}")
        if m is None:
            failures += 1
            print(f"{name}: FAIL the run did not finish (see {os.path.join(OUT, name + '.log')})")
        else:
            failures += int(m.group(1))
        print(f"{name}: {secs:.1f} s")
    print(f"failures = {failures}")
    use = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in use):.1f}")


if __name__ == "__main__":
    main()
