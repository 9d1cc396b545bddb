"""Where a command bench runs: under signoff, or alone at a named corner."""

import argparse
import os
import pathlib

from . import spice

LEAF_CELLS = ["driver", "bias", "ctrl", "pa_core"]
TOP_FILES = ["cells/stepload_pa.sp"]


class Context:
    def __init__(self, corner, folder, header, netlist, params):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.params = params

    def includes(self, schematic=False):
        """Model, cell and top-level lines for a deck of this bench."""
        lines = [f".include {self.header}"] if self.header else [spice.header(self.corner)]
        if schematic or not self.netlist:
            lines += [f".include {spice.ROOT / 'cells' / (name + '.sp')}" for name in LEAF_CELLS]
        else:
            lines.append(f".include {self.netlist}")
        lines += [f".include {spice.ROOT / name}" for name in TOP_FILES]
        return "\n".join(lines) + "\n"

    def run(self, name, deck):
        return spice.run(deck, self.folder / name)

    def supplies(self, state):
        """Supplies, reference current and control pins of one load state, behind real source resistance."""
        mode = self.params["vdd"] if state == "bo" else 0.0
        return f"""vvddpa vddpa 0 {self.params['vdd']}
vvdd vdd 0 {self.params['vdd_core']}
iref 0 iref 50u
ven en_source 0 {self.params['vdd']}
ren en_source en 100
vmode mode_source 0 {mode}
rmode mode_source mode 100
"""


def context(description, argv=None):
    """Under signoff the SIGNOFF_ variables decide; alone, --corner and --dir do."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        return Context(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       {"vdd": float(os.environ["SIGNOFF_VDD"]),
                        "vdd_core": float(os.environ["SIGNOFF_VDD_CORE"])})
    if not args.dir:
        parser.error("--dir is needed outside signoff")
    entry = spice.corner(args.corner)
    return Context(args.corner, args.dir, None, None,
                   {"vdd": entry["vdd"], "vdd_core": entry["params"]["vdd_core"]})
