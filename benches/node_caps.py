#!/usr/bin/env python3
"""Command bench `node_caps`: the extracted wiring capacitance of each of the ring's stage nodes,
read from the capacitors of the ring's subcircuit in $SIGNOFF_NETLIST (Magic's extraction, "c"
parasitics). A capacitor between two stage nodes counts on both. The spread is the largest node
against the smallest.

Prints figures as `name = number`; exits non-zero if the ring or a stage node is missing.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402

STAGE_NODES = ["A1", "A1N", "A2", "A2N", "OUTP", "OUTN"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$")


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        sys.exit(f"node_caps: unread capacitor value {text}")
    number, suffix = float(match.group(1)), match.group(2)
    if suffix.startswith("meg"):
        return number * 1e6
    return number * SCALE.get(suffix[:1], 1.0)


def ring_lines(path):
    inside, lines = False, []
    for line in open(path):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "ring":
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    sys.exit(f"node_caps: no subcircuit ring in {path}")


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("node_caps: $SIGNOFF_NETLIST is not set (run through signoff)")
    caps = {node: 0.0 for node in STAGE_NODES}
    seen = set()
    for words in ring_lines(netlist):
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        value = farads(words[3])
        for net in {words[1].upper(), words[2].upper()}:
            seen.add(net)
            if net in caps:
                caps[net] += value
    missing = [node for node in STAGE_NODES if node not in seen]
    if missing:
        sys.exit(f"node_caps: no capacitor on {', '.join(missing)} in the ring of {netlist}")
    for node in STAGE_NODES:
        print(f"node_cap_{node.lower()}_ff = {caps[node] * 1e15:.2f}")
    largest, smallest = max(caps.values()), min(caps.values())
    print(f"node_cap_max_ff = {largest * 1e15:.2f}")
    print(f"node_cap_spread_pct = {(largest / smallest - 1) * 100:.2f}")
    print(f"cpu_s = {ngrun.cpu_s():.1f}")


if __name__ == "__main__":
    main()
