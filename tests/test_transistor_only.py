"""Every leaf cell and every hand-written level above them is transistors: no behavioural source.

Allowed in a leaf: kit devices (X... sky130_fd_pr__*), calls of subcircuits that the leaf's own netlist
defines (the ring's three delay_cell stages), capacitors marked as wire-load estimates, and nothing
else. Allowed in the levels above: subcircuit calls and 0 V sources that split the supply
current for the power figure.
"""
import glob
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
# every leaf the sign-off simulates: the [library] cells of the configuration
with open(os.path.join(os.path.dirname(__file__), "..", "signoff", "ringpll.toml"), "rb") as _f:
    CELLS = tomllib.load(_f)["library"]["cells"]
LEVELS = ["vco", "pll_analog"]


def logical_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [ln.strip() for ln in lines if ln.strip() and not ln.strip().startswith("*")]


def elements(path):
    return [ln for ln in logical_lines(path) if not ln.startswith(".")]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_is_transistors(cell):
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    assert os.path.exists(path), f"no netlist of {cell}: run `make netlists`"
    own = {ln.split()[1].lower() for ln in logical_lines(path) if ln.lower().startswith(".subckt")}
    for ln in elements(path):
        kind = ln[0].lower()
        if kind == "x":
            called = [w for w in ln.split()[1:] if "=" not in w][-1].lower()
            assert re.search(r"\bsky130_fd_pr__\w+", ln) or (called in own and called != cell), \
                f"{cell}: not a kit device nor a subcircuit of its own netlist: {ln}"
        elif kind == "c":
            pass  # wire-load estimates, marked in the schematic
        else:
            pytest.fail(f"{cell}: element that is not a kit device: {ln}")


@pytest.mark.parametrize("level", LEVELS)
def test_level_calls_cells_only(level):
    path = os.path.join(ROOT, "spice", f"{level}.spice")
    for ln in elements(path):
        kind = ln[0].lower()
        if kind == "x":
            continue
        if kind == "v":
            # a 0 V source that measures a block's supply current
            assert re.match(r"^\S+\s+\S+\s+\S+\s+0\s*$", ln), f"{level}: not a 0 V ammeter: {ln}"
            continue
        if kind == "c":
            continue  # wire-load estimates
        pytest.fail(f"{level}: element that is not a subcircuit call: {ln}")


def test_the_transistor_levels_hold_every_cell():
    text = "".join(open(p).read() for p in glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    for cell in CELLS:
        assert re.search(rf"\b{cell}\b", text), f"{cell} is not used above the leaves"
