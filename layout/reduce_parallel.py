#!/usr/bin/env python3
"""Parallel MOS reduction of an extracted netlist, for simulation.

Magic writes every finger of a drawn transistor as a device of its own, so the drawn ring (about
3,300 fingers) simulates ten times slower than its schematic, whose segments carry m. Fingers that
share drain, gate, source and body and have the same geometry are one device with m = their count;
drain and source are taken either way round, their areas and perimeters with them. Every other
line (capacitors, resistors, subcircuit lines) is kept as it is, in its place.

    python3 layout/reduce_parallel.py build/extracted/ring.spice build/extracted/ring.reduced.spice
"""
import sys

MOS_NETS = 4


def is_mos(tokens):
    return (len(tokens) > MOS_NETS + 1 and tokens[0][0] in "Xx"
            and "fet" in tokens[MOS_NETS + 1] and "=" not in tokens[MOS_NETS + 1]
            and all("=" in t for t in tokens[MOS_NETS + 2:]))


def device_key(tokens):
    drain, gate, source, body = tokens[1:MOS_NETS + 1]
    model = tokens[MOS_NETS + 1]
    params = dict(t.split("=", 1) for t in tokens[MOS_NETS + 2:])
    count = float(params.pop("m", "1"))
    if drain > source:
        drain, source = source, drain
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
        params = {swap.get(k, k): v for k, v in params.items()}
    return (drain, gate, source, body, model, tuple(sorted(params.items()))), count


def reduce(lines):
    out, merged = [], {}
    for line in lines:
        tokens = line.split()
        if not is_mos(tokens):
            out.append(line)
            continue
        key, count = device_key(tokens)
        if key in merged:
            merged[key][1] += count
            continue
        merged[key] = [len(out), count, tokens[0]]
        out.append(None)
    for (drain, gate, source, body, model, params), (where, count, name) in merged.items():
        text = " ".join([name, drain, gate, source, body, model] + [f"{k}={v}" for k, v in params])
        if count != 1:
            text += f" m={count:g}"
        out[where] = text
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: reduce_parallel.py EXTRACTED.spice REDUCED.spice")
    with open(argv[1]) as f:
        lines = f.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{argv[1]}: continuation lines are not read here")
    out = reduce(lines)
    before = sum(1 for line in lines if is_mos(line.split()))
    after = sum(1 for line in out if is_mos(line.split()))
    with open(argv[2], "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"{argv[1]}: {before} MOS fingers, {after} devices after parallel reduction")


if __name__ == "__main__":
    main(sys.argv)
