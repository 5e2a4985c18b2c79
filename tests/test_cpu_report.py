"""benches/lib/cpu_report.py: every bench's runs are counted, deck benches from run.log and
command benches from command.log, and a run without a cpu_s figure is named, not counted."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPORT = os.path.join(HERE, "..", "benches", "lib", "cpu_report.py")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def test_deck_and_command_benches(tmp_path):
    top = tmp_path / "ringpll"
    write(str(top / "spec" / "ring" / "tt_temp_27" / "run.log"), "f_low_mhz = 250\n\ncpu_s = 120.0\n")
    write(str(top / "spec" / "ring" / "ss_temp_27" / "run.log"), "cpu_s = 60.0\n")
    write(str(top / "spec" / "model" / "tt_temp_27" / "command.log"),
          "cpu_children_s = 299.0\ncpu_s = 300.0\n")
    write(str(top / "spec" / "loop" / "tt" / "command.log"), "loop: a run stopped\n")
    out = subprocess.run([sys.executable, REPORT, str(top), "10.0"], capture_output=True,
                         text=True, check=True).stdout
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith("  ")}
    assert "3.0  (2 runs, at most 2.0 a run)" in lines["ring"]
    assert "5.0  (1 runs, at most 5.0 a run)" in lines["model"]
    assert lines["benches"].split()[1] == "8.0"
    assert lines["the"].split()[2] == "2.0"
    assert "no cpu_s in spec/loop/tt/command.log: not counted" in out
