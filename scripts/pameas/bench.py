"""Where a command bench runs: under signoff, or alone at a named corner."""

import argparse
import os
import pathlib
import re

from . import spice

LEAF_CELLS = ["driver", "bias", "ctrl", "pa_core"]
TOP_FILES = ["cells/stepload_pa.sp"]


class Context:
    def __init__(self, corner, folder, header, netlist, params, core=None):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.params = params
        self.core = core

    def includes(self, schematic=False):
        """Model, cell and top-level lines for a deck of this bench."""
        lines = [f".include {self.header}"] if self.header else [spice.header(self.corner)]
        if schematic or not self.netlist:
            for name in LEAF_CELLS:
                path = spice.ROOT / "cells" / (name + ".sp")
                if name == "pa_core" and self.core and not schematic:
                    path = self.core
                lines.append(f".include {path}")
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
    parser.add_argument("--core", help="outside signoff: a netlist of pa_core (the extracted one) in place of cells/pa_core.sp")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        return Context(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                       os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       {"vdd": float(os.environ["SIGNOFF_VDD"]),
                        "vdd_core": float(os.environ["SIGNOFF_VDD_CORE"])})
    if not args.dir:
        parser.error("--dir is needed outside signoff")
    core = None
    if args.core:
        core = pathlib.Path(args.core).resolve()
        if not core.is_file():
            parser.error(f"no netlist {args.core}")
    entry = spice.corner(args.corner)
    return Context(args.corner, args.dir, None, None,
                   {"vdd": entry["vdd"], "vdd_core": entry["params"]["vdd_core"]}, core)


def flat_top():
    """(includes, body) of the top level, so a deck can reach its inner nets by their own names."""
    text = (spice.ROOT / "cells" / "stepload_pa.sp").read_text()
    match = re.search(r"^\.subckt\s+stepload_pa\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise spice.SimulationError("cells/stepload_pa.sp has no stepload_pa subcircuit")
    ports = match.group(1).split()
    expected = ["INP", "INN", "OUT", "EN", "MODE", "IREF", "VDDPA", "VDD", "GND"]
    if [port.upper() for port in ports] != expected:
        raise spice.SimulationError(f"stepload_pa ports {ports} are not {expected}")
    before = text[:match.start()]
    return before.replace(".include ", f".include {spice.ROOT / 'cells'}/"), match.group(2)


def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0)
