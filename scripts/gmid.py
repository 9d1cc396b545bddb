#!/usr/bin/env python3
"""gm/ID tables of the kit's MOS flavours at tt and 27 C, written to build/gmid/."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from pameas import rawfile, spice  # noqa: E402

WIDTH = 10e-6
FINGERS = 2

# flavour, polarity, lengths, drain-source bias, largest gate-source
FLAVOURS = [
    ("sg13_lv_nmos", 1, [0.13e-6], 0.6, 1.2),
    ("sg13_lv_pmos", -1, [0.13e-6, 0.5e-6], 0.6, 1.2),
    ("sg13_hv_nmos", 1, [0.45e-6, 0.6e-6], 0.9, 1.8),
    ("sg13_hv_pmos", -1, [0.45e-6], 0.9, 1.8),
]
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def deck(flavour, polarity, length, vds, vgs_max):
    device = f"@n.x1.n{flavour}"
    saves = " ".join(f"{device}[{name}]" for name in QUANTITIES)
    return f"""gm/id sweep {flavour} {length * 1e6:.2f} um
vd d 0 {polarity * vds}
vg g 0 0
x1 d g 0 0 {flavour} w={WIDTH} l={length} ng={FINGERS}
.save {saves}
.control
dc vg 0 {polarity * vgs_max} {polarity * 0.01}
write sweep.raw
.endc
.end
"""


def table(flavour, polarity, length, vds, vgs_max, folder):
    name = f"{flavour}_l{length * 1e9:.0f}n"
    spice.run(spice.with_header(deck(flavour, polarity, length, vds, vgs_max), "tt"), folder / name)
    plot = rawfile.read_one(folder / name / "sweep.raw")
    device = f"@n.x1.n{flavour}"
    vgs = abs(plot["v(v-sweep)"])
    values = {quantity: abs(plot[f"{device}[{quantity}]"]) for quantity in QUANTITIES if quantity != "ids"}
    values["ids"] = abs(plot[f"i({device}[ids])"])
    rows = ["vgs_v,id_ua_per_um,gm_over_id,gm_over_gds,ft_ghz"]
    for k, gate in enumerate(vgs):
        current = values["ids"][k]
        if current < 1e-12 * WIDTH * 1e6:
            continue
        gm = values["gm"][k]
        capacitance = values["cgg"][k] + values["cgsol"][k] + values["cgdol"][k]
        ft = gm / (2 * math.pi * capacitance) / 1e9 if capacitance > 0 else float("nan")
        gain = gm / values["gds"][k] if values["gds"][k] > 0 else float("inf")
        rows.append(f"{gate:.3f},{current / (WIDTH * 1e6) * 1e6:.4g},{gm / current:.4g},{gain:.4g},{ft:.4g}")
    path = folder / f"{name}.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "gmid"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    try:
        for flavour, polarity, lengths, vds, vgs_max in FLAVOURS:
            for length in lengths:
                print(table(flavour, polarity, length, vds, vgs_max, folder))
    except (spice.SimulationError, rawfile.RawFileError, KeyError) as error:
        print(f"gm/ID sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
