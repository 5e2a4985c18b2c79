"""layout/reduce_parallel.py: fingers that share every net and geometry become one device with m,
and the reduced netlist simulates as the extracted one."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import reduce_parallel  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "reduce_parallel.spice")
CORNER = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")


def test_fingers_merge():
    out = reduce_parallel.reduce(open(CASE).read().splitlines())
    devices = [line for line in out if reduce_parallel.is_mos(line.split())]
    assert len(devices) == 3
    assert devices[0].startswith("X0 d1 g1 s VSS") and devices[0].endswith(" m=4")
    assert not any(" m=" in line for line in devices[1:])
    assert "C0 d1 VSS 1.2e-15" in out and out[-1] == ".ends"


def drain_currents(netlist, tmp_path):
    header = "\n".join(f".include {CORNER}/continuous/{name}.spice" for name in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"))
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* parallel reduction against the extracted fingers
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{header}
.include {CORNER}/corners/tt.spice
.include {netlist}
X1 d1 d2 g1 g2 0 0 pair
V1 d1 0 1.2
V2 d2 0 0.9
VG1 g1 0 1.0
VG2 g2 0 0.8
.control
op
print -i(v1)
print -i(v2)
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"-i\((v\d)\) = ([-+0-9.eE]+)", res.stdout))
    assert set(found) == {"v1", "v2"}, res.stdout + res.stderr
    return [float(found["v1"]), float(found["v2"])]


def test_same_currents(tmp_path):
    if not os.path.isdir(CORNER):
        pytest.fail(f"no kit at {CORNER}")
    reduced = tmp_path / "reduced.spice"
    reduce_parallel.main(["reduce_parallel.py", CASE, str(reduced)])
    before = drain_currents(CASE, tmp_path)
    after = drain_currents(str(reduced), tmp_path)
    assert before[0] > 1e-5
    assert after == pytest.approx(before, rel=1e-9)
