#!/usr/bin/env python3
"""Command bench `buffer`: the output duty cycle of the ring and buffer at 800 MHz, untrimmed, one
fixed-seed mismatch sample a run (the row duty_cycle gives samples = 30; signoff sets each run's
seed and the kit's mismatch models in $SIGNOFF_HEADER).

The circuit: the ring, its replica bias with the swing loop, and buf_d2s (spice/vco.spice) on an
ideal 1.40 V rail, WELL at the middle of its span (VRING - 0.025 V), CLK loaded as in the loop
(100 fF of CLK_OUT and the TSPC div2, whose Q carries the counter's clock input, 5 fF). The ring
starts from a kick (`.ic` on A1/A1N), and its swing settles by about 45 ns. The slow state is the
buffer's AC-coupled self-bias (72 fF, 400 kOhm), which the kick leaves about 0.57 V off and which
decays with a time constant of 10 to 14 ns; the duty follows it. From T_SETTLE = 140 ns the duty
reads the 200 ns figure within 0.006 % in every sample studied, under the bench's resolution of
about 0.01 % (doc/failures.md, duty samples).

  1. the transient's operating point (its time 0): the self-bias points of the buffer's two
     AC-coupled first stages; they differ by the sample's mismatch (buf_bias_offset_mv), which
     shows that the samples differ.
  2. one run of the band that runs nearest 800 MHz at this corner without mismatch (BAND_800), to
     T_SETTLE and 12.5 periods more: the frequency it ran at and the duty, the summed high times
     of CLK at VDD/2 over 10 whole periods after T_SETTLE, over their length, at 50 trap steps a
     cycle. The duty over the first and the last 5 periods and the mean voltage across the P
     side's feedback resistor (zero when settled) show what is still settling.

A ngspice limitation: `.if` cannot choose between two instance lines of a subcircuit (the instance
is checked against the subcircuit before `.if` is read), so the deck is written here and NBITS is
the one line that sets the number of band bits.

Prints figures as `name = number`; exits non-zero if a simulation or the duty measure fails.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402

ROOT = os.getcwd()
NBITS = 6              # band bits B0..B(NBITS-1) of spice/vco.spice: the one line to change
F_TARGET = 800e6
T_SETTLE = 140e-9      # duty runs: time before the measured periods (see the module's notes)
T_STEP = 25e-12        # 50 trap steps a cycle at 800 MHz
# study mode, outside CI: BUFFER_STUDY_STOP=300e-9 runs on to that window start and prints the duty
# over 10 periods from every 10 ns between 60 ns and it (duty_from_NNNns_pct), for the settling
STUDY_STOP = float(os.environ.get("BUFFER_STUDY_STOP", "0"))
STUDY_STEP = 10e-9


try:
    HEADER, NETLIST, RUNDIR, CORNER, VDD = (ngrun.env(f"SIGNOFF_{k}") for k in
                                            ("HEADER", "NETLIST", "DIR", "CORNER", "VDD"))
except ngrun.NgspiceError as e:
    sys.exit(f"buffer: {e}")
VHALF = float(VDD) / 2     # CLK's threshold
SEED = os.environ.get("SIGNOFF_SEED", "")
TOP = 2 ** NBITS - 1


def circuit(title):
    bsrc = "\n".join(f"VB{k} B{k} 0 {{vdd*(floor(bb/{2 ** k})-2*floor(bb/{2 ** (k + 1)}))}}"
                     for k in range(NBITS))
    bnodes = " ".join(f"B{k}" for k in range(NBITS))
    return f"""* buffer bench, {title}: corner {CORNER}, mismatch sample {SEED or 'none'}
.include {HEADER}
.include {NETLIST}
* KLU as the solver, as in the ring bench (same figures, less time)
.options klu
.include {ROOT}/spice/vco.spice
.param bb={TOP}
VDD VDD 0 {{vdd}}
VR VRING 0 1.40
* the middle of the well span, VRING - 0.20 .. VRING + 0.15 V
VW WELL 0 1.375
* bench bias: the 10 uA reference diode that the regulator cell makes in the product
IREF VDD NB {{iref}}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {{vdd}}
{bsrc}
XVCO VDD VDD VDD 0 VRING VRING VRING WELL NB EN {bnodes} CLK vco
CL CLK 0 100f
XD2 VDD 0 CLK Q QB div2_tspc
CQ Q 0 5f
* the ring's differential output, whose crossings give the frequency
BDIF DIF 0 V=v(xvco.outp)-v(xvco.outn)
* the buffer's P-side first stage, input minus output: its feedback resistor's voltage
BAPBP APBP 0 V=v(xvco.xbuf.ap)-v(xvco.xbuf.bp)
* kick: start the ring away from its balanced point
.ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7
"""


# rising CLK edges 1..11 after tm and the falling edge after each of the first ten
EDGES = """let rs = vector(11)*0 - 1
let fs = vector(10)*0 - 1
let k = 1
while k <= 11
  let r = -1
  meas tran r when v(clk)=$vhalf rise=$&k td=$&tm
  let rs[k-1] = r
  if k <= 10
    let f = -1
    meas tran f when v(clk)=$vhalf fall=1 td=$&r
    let fs[k-1] = f
  end
  let k = k + 1
end
"""


def long_run(f_guess, t_settle=T_SETTLE):
    """The long run of the band in bb: early and settled frequency, and the duty over 10 periods
    after t_settle (12.5 periods at 0.97 f_guess are run)."""
    t_stop = max(t_settle, STUDY_STOP) + 12.5 / (0.97 * f_guess)
    return f"""tran {T_STEP:.4g} {t_stop:.6g} 0 {T_STEP:.4g}
let offm = (v(xvco.xbuf.ap)[0] - v(xvco.xbuf.an)[0])*1000
echo "buf_bias_offset_mv = $&offm"
set vhalf = {VHALF:.6g}
let tm = {t_settle:.6g}
let tper = -1
meas tran tper trig v(dif) val=0 rise=3 targ v(dif) val=0 rise=6
if tper > 0
  let fe = 3/tper
  echo "f_early_hz = $&fe"
end
* rising CLK edges 1..11 after tm, the falling edge after each of the first ten
{EDGES}if rs[0] > 0 and rs[10] > rs[0] and fs[9] > rs[9] and fs[9] < rs[10]
  let duty = 100*mean(fs - rs[0,9])*10/(rs[10] - rs[0])
  let d1 = 100*mean(fs[0,4] - rs[0,4])*5/(rs[5] - rs[0])
  let d2 = 100*mean(fs[5,9] - rs[5,9])*5/(rs[10] - rs[5])
  let fclk = 10/(rs[10] - rs[0])
  echo "duty_pct = $&duty"
  echo "duty_first5_pct = $&d1"
  echo "duty_last5_pct = $&d2"
  echo "f_settled_hz = $&fclk"
  let tw0 = rs[0]
  let tw1 = rs[10]
  meas tran apbp avg v(apbp) from=$&tw0 to=$&tw1
  let apbp_mv = apbp*1000
  echo "buf_bias_error_mv = $&apbp_mv"
else
  echo "duty: CLK edges not found"
end
"""


def study_windows():
    """Study mode: the duty over 10 periods from each window start, as the bench's own figure."""
    text = ""
    n_starts = int(round((STUDY_STOP - 60e-9) / STUDY_STEP)) + 1
    for start in (60e-9 + i * STUDY_STEP for i in range(n_starts)):
        text += f"""let tm = {start:.6g}
{EDGES}if rs[0] > 0 and rs[10] > rs[0] and fs[9] > rs[9] and fs[9] < rs[10]
  let dw = 100*mean(fs - rs[0,9])*10/(rs[10] - rs[0])
  echo "duty_from_{start * 1e9:03.0f}ns_pct = $&dw"
end
"""
    return text


def duty_control(f_guess):
    return f""".control
set num_threads=1
option method=trap
* only the vectors read are kept (memory)
save v(clk) v(dif) v(apbp) v(xvco.xbuf.ap) v(xvco.xbuf.an)
{long_run(f_guess)}{study_windows() if STUDY_STOP else ""}.endc
.end
"""


def run(name, text):
    """Write and run one deck (benches/lib/ngrun.py); return ({figure: value}, its log). A band
    trial too slow for 6 crossings fails its tper: that figure is missing."""
    try:
        _, figures = ngrun.run_deck(RUNDIR, name, text, may_fail="tper")
    except ngrun.NgspiceError as e:
        sys.exit(f"buffer: {e}")
    return {k.lower(): v for k, v in figures.items()}, os.path.join(RUNDIR, name + ".log")


# the band nearest 800 MHz without mismatch at the middle of the well span, at each corner's
# temperature, from runs of this deck with MC_MM_SWITCH = 0 (doc/failures.md, sign-off run time,
# fourth revision; again for the loads at L = 0.38, R8: tt 798.9, ss 801.6, ff 798.9 MHz)
BAND_800 = {"tt": 37, "ss": 58, "ff": 24}


def main():
    if CORNER not in BAND_800:
        sys.exit(f"buffer: no band for corner {CORNER}")
    band = BAND_800[CORNER]
    text = circuit(f"band {band}").replace(f".param bb={TOP}", f".param bb={band}")
    fin, log = run(f"band{band}_duty", text + duty_control(0.95 * F_TARGET))
    if "buf_bias_offset_mv" not in fin:
        sys.exit(f"buffer: the buffer's bias offset was not measured (see {log})")
    print(f"buf_bias_offset_mv = {fin['buf_bias_offset_mv']:.4f}")
    n_trials, runs = 0, {band: (fin, log)}
    fin = dict(fin, band=band)
    need = ["band", "duty_pct", "duty_first5_pct", "duty_last5_pct", "f_settled_hz", "buf_bias_error_mv"]
    missing = [k for k in need if k not in fin]
    if missing:
        sys.exit(f"buffer: not measured: {missing} (see {log})")
    print(f"band = {int(fin['band'])}")
    print(f"band_trials = {n_trials}")
    print(f"band_long_runs = {len(runs)}")
    print(f"f_clk_mhz = {fin['f_settled_hz'] / 1e6:.3f}")
    print(f"duty_pct = {fin['duty_pct']:.4f}")
    print(f"duty_first5_pct = {fin['duty_first5_pct']:.4f}")
    print(f"duty_last5_pct = {fin['duty_last5_pct']:.4f}")
    print(f"duty_settling_pct = {fin['duty_last5_pct'] - fin['duty_first5_pct']:.4f}")
    print(f"buf_bias_error_mv = {fin['buf_bias_error_mv']:.3f}")
    for key in sorted(k for k in fin if k.startswith("duty_from_")):
        print(f"{key} = {fin[key]:.4f}")
    print(f"cpu_s = {ngrun.cpu_s():.1f}")


if __name__ == "__main__":
    main()
