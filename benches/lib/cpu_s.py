"""Prints the CPU time of the ngspice run that calls it (`shell python3 .../cpu_s.py` as a deck's
last control line), as the figure cpu_s, for the run-time budget that CI prints."""
import os


def stat(pid):
    with open(f"/proc/{pid}/stat") as f:
        return f.read().rsplit(")", 1)[1].split()


def comm(pid):
    with open(f"/proc/{pid}/comm") as f:
        return f.read().strip()


pid = os.getppid()
# the shell that ngspice starts may stand between
while pid > 1 and comm(pid) != "ngspice":
    pid = int(stat(pid)[1])
if pid > 1:
    fields = stat(pid)
    seconds = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    print(f"\ncpu_s = {seconds:.1f}")
