#!/usr/bin/env python3
"""Wiring capacitance of pa_core's signal nets, from its extracted netlist, against the layout's targets."""

import argparse
import collections
import pathlib
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# net pairs of the two halves, and the most wiring each may carry, in fF
TARGETS = [
    ("M1 gate", ("xstage_gp", "xstage_gn"), 300.0),
    ("cascode source", ("xstage_xp", "xstage_xn"), 500.0),
    ("drain", ("DP", "DN"), 500.0),
]
GATE_TO_GATE = 30.0


class ParasiticsError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ParasiticsError(f"cannot read the capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(path):
    """(net, net, farads) of every capacitor line, the kit's cap_cmim devices left out."""
    found = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == "c":
            if len(words) < 4:
                raise ParasiticsError(f"cannot read the line {line!r}")
            found.append((words[1].lower(), words[2].lower(), value(words[3])))
    if not found:
        raise ParasiticsError(f"no capacitor in {path}")
    return found


def table(found):
    totals = collections.defaultdict(float)
    between = collections.defaultdict(float)
    for one, two, farads in found:
        totals[one] += farads
        totals[two] += farads
        between[frozenset((one, two))] += farads
    rows = []
    for name, (p, n), limit in TARGETS:
        for net in (p, n):
            if net.lower() not in totals:
                raise ParasiticsError(f"no wiring on the net {net}; is this pa_core's extraction?")
            rows.append((f"{name}, {net}", totals[net.lower()] * 1e15, limit))
    rows.append(("M1 gate to gate", between[frozenset(("xstage_gp", "xstage_gn"))] * 1e15, GATE_TO_GATE))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        rows = table(capacitors(args.netlist))
    except (ParasiticsError, OSError) as error:
        print(f"parasitics failed: {error}", file=sys.stderr)
        return 1
    print(f"{'net':32} {'fF':>8} {'target':>8}")
    for name, femto, limit in rows:
        print(f"{name:32} {femto:8.1f} {limit:8.0f}  {'met' if femto <= limit else 'missed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
