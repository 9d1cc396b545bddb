#!/usr/bin/env python3
"""Merge the fingers of a finger-level extraction of pa_core back into the schematic's devices.

Magic writes every drawn finger as a device of its own, which makes the
extracted core run 30 to 40 times slower than the schematic. Each schematic
device is rebuilt from its own fingers (widths and junction areas summed, its
finger count kept), and the copies of a device that share nets and sizes
become one instance with m, their junction areas the copies' mean. The kit's
sg13_hv model scales its gate resistance with m, so a cascode unit keeps its
own. Every extracted capacitor and resistor is kept as written.
"""

import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from pameas import netlist  # noqa: E402

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"cannot read the number {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def schematic_devices(path, top):
    """(model, d, g, s, b, l, ng, w) of every MOS copy in the schematic, nets named as the extraction names them."""
    subcircuits, _ = netlist.parse(path, roots=[path.parent])
    if top not in subcircuits:
        raise MergeError(f"no subcircuit {top} in {path}")
    found = []

    def walk(body, prefix, mapping):
        for words in body:
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            nets = [mapping.get(net, prefix + net) for net in positional[:-1]]
            if model in netlist.MOS:
                values = parameters(words)
                for _ in range(int(number(values.get("m", "1")))):
                    found.append((model, *nets[:4], number(values["l"]), int(values.get("ng", "1")),
                                  number(values["w"])))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                walk(inner, prefix + words[0] + "_", dict(zip(ports, nets)))

    ports, body = subcircuits[top]
    walk(body, "", {port: port for port in ports})
    return found


def merge(extracted, devices):
    lines = extracted.read_text().splitlines()
    groups = collections.defaultdict(list)
    kept = []
    spelled = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() in netlist.MOS:
            spelled.update({net.lower(): net for net in words[1:5]})
            values = parameters(words[6:])
            key = (words[5].lower(), words[2].lower(), words[4].lower(), round(number(values["l"]), 12),
                   frozenset((words[1].lower(), words[3].lower())))
            groups[key].append(values)
        else:
            kept.append(line)
    merged = []
    wanted = collections.defaultdict(list)
    for model, drain, gate, source, bulk, length, fingers, width in devices:
        key = (model, gate.lower(), bulk.lower(), round(length, 12), frozenset((drain.lower(), source.lower())))
        wanted[key].append((drain, source, fingers, width))
    for key, copies in wanted.items():
        pool = groups.pop(key, [])
        need = sum(fingers for _, _, fingers, _ in copies)
        if len(pool) != need:
            raise MergeError(f"{key[0]} on gate {key[1]}: {len(pool)} drawn fingers, {need} in the schematic")
        for drain, source, fingers, width in copies:
            taken, pool = pool[:fingers], pool[fingers:]
            total = sum(number(values["w"]) for values in taken)
            if abs(total - width) > 0.01 * width:
                raise MergeError(f"{key[0]} on gate {key[1]}: drawn width {total:.4g} against {width:.4g}")
            sums = {name: sum(number(values[name]) for values in taken) for name in ("as", "ad", "ps", "pd")}
            merged.append((key, drain, source, fingers, total, sums))
    if groups:
        key = next(iter(groups))
        raise MergeError(f"drawn {key[0]} on gate {key[1]} has no schematic device")
    start = next((k for k, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise MergeError("the extracted netlist has no .subckt line")
    return kept[:start + 1] + parallel(merged, spelled) + kept[start + 1:]


def parallel(devices, spelled):
    """One instance with m for the copies that share nets, sizes and finger count.

    A copy drawn with its drain and source the other way round joins too, its
    junction areas swapped to match, and the instance takes the copies' mean.
    """
    copies = collections.defaultdict(list)
    for key, drain, source, fingers, width, sums in devices:
        copies[(key, fingers, round(width, 12))].append((drain, source, sums))
    lines = []
    for (key, fingers, width), found in copies.items():
        drain, source, _ = found[0]
        areas = {name: 0.0 for name in ("as", "ad", "ps", "pd")}
        for this_drain, _, sums in found:
            flipped = this_drain.lower() != drain.lower()
            for name in areas:
                other = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name] if flipped else name
                areas[name] += sums[other] / len(found)
        nets = " ".join(spelled[net.lower()] for net in (drain, key[1], source, key[2]))
        lines.append(f"XM{len(lines)} {nets} {key[0]} w={width * 1e6:.6g}u l={key[3] * 1e6:.6g}u ng={fingers} "
                     f"as={areas['as'] * 1e12:.6g}p ad={areas['ad'] * 1e12:.6g}p ps={areas['ps'] * 1e6:.6g}u "
                     f"pd={areas['pd'] * 1e6:.6g}u m={len(found)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("--schematic", type=pathlib.Path, default=ROOT / "cells" / "pa_core.sp")
    parser.add_argument("--top", default="pa_core")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        lines = merge(args.extracted, schematic_devices(args.schematic, args.top))
    except (MergeError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* written by scripts/merge_fingers.py from {args.extracted.name}\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
