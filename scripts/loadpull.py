#!/usr/bin/env python3
"""Load-pull map of the drawn core in both load states, the network model that gives each state's load and
efficiency for one set of windings and banks, and the chip's figures that follow from the two."""

import argparse
import csv
import itertools
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
from pameas import bench, pa, rawfile, spice, tones  # noqa: E402

OMEGA = 2 * math.pi * drive.FREQUENCY
BACKOFF_DB = 4.0
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
STATES = ["ff", "bo"]

# the specification's windings
COUPLING = 0.8
QUALITY = 12.0

# choke in place of the transformer
# each half's common-mode inductance is the primary's leakage La (1 - Kpp), which the second harmonic sees in the
# transformer; coupled at 0.999 the pair leaves 680 nH from dp to dn, whose -0.1 mS is taken off the map's B
CHOKE_LEAKAGE = 0.17e-9
CHOKE_COUPLING = 0.999
CHOKE_HALF = CHOKE_LEAKAGE / (1 - CHOKE_COUPLING)
CHOKE_OHM = 0.8545
CHOKE_SUSCEPTANCE = -1 / (OMEGA * 2 * CHOKE_HALF * (1 + CHOKE_COUPLING))

MAP_COLUMNS = ["source_dbm", "pin_mw", "pport_mw", "pdc_mw", "pdc_vddpa_mw", "pdc_vdd_mw", "pdc_iref_mw"]


class MapError(ValueError):
    pass


# load-pull deck

def load_lines(conductance, susceptance):
    """Ideal G and B across dp and dn, the choke's own susceptance taken off B."""
    if conductance <= 0:
        raise MapError(f"conductance {conductance:.4g} S is not positive")
    lines = [f"rmap dp dn {1 / conductance:.6g}"]
    element = susceptance - CHOKE_SUSCEPTANCE
    if element > 1e-7:
        lines.append(f"cmap dp dn {element / OMEGA:.6e}")
    elif element < -1e-7:
        lines.append(f"lmap dp dn {-1 / (OMEGA * element):.6e}")
    return "\n".join(lines)


def choke_lines():
    return f"""lchp dp chp {CHOKE_HALF:.6e}
rchp chp vdd_tap {CHOKE_OHM}
lchn vdd_tap chn {CHOKE_HALF:.6e}
rchn chn dn {CHOKE_OHM}
kch lchp lchn {CHOKE_COUPLING}"""


def top_without_transformer():
    """The flattened top level with its transformer instance taken out."""
    includes, body = bench.flat_top()
    body, count = re.subn(r"^xxfmr\s+dp\s+dn\s+vdd_tap\s+OUT\s+GND\s+xfmr\s*$", "", body, flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError("the top level has no transformer instance xxfmr dp dn vdd_tap OUT GND")
    body = body.replace(" EN ", " en ").replace(" MODE ", " mode ").replace(" IREF ", " iref ")
    return includes, body


def map_deck(context, state, conductance, susceptance, source, stop):
    includes, body = top_without_transformer()
    return f"""load-pull {state} g={conductance:.5g} b={susceptance:.5g}
{context.includes()}
{includes}
.option method=gear reltol=1e-4 rshunt=1e12
{context.supplies(state)}
{source}
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p INP 0
vmn sense_n INN 0
* OUT keeps a load so the secondary bank keeps its bias
rload OUT 0 {drive.LOAD_OHM}
{choke_lines()}
{load_lines(conductance, susceptance)}
* top level, flattened
{body}
.save v(dp) v(dn) v(out) v(inp) v(inn) i(vmp) i(vmn) v(vddpa) i(vvddpa) v(vdd) i(vvdd) v(iref)
.control
tran {drive.MAX_STEP / 4:.3e} {stop:.6e} 0 {drive.MAX_STEP:.3e}
write map.raw
.endc
.end
"""


def admittance_deck(context, state, with_transformer):
    """The undriven chip at its operating point, 1 A across dp and dn: the core's own admittance behind the
    choke, or with the transformer in place the whole load that the drains see."""
    includes, body = top_without_transformer()
    network = "xxfmr dp dn vdd_tap OUT GND xfmr" if with_transformer else choke_lines()
    return f"""admittance {state} {'transformer' if with_transformer else 'choke'}
{context.includes()}
{includes}
.option method=gear reltol=1e-4 rshunt=1e12
{context.supplies(state)}
vsp source_p 0 0
vsn source_n 0 0
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p INP 0
vmn sense_n INN 0
rload OUT 0 {drive.LOAD_OHM}
{network}
idrive dn dp dc 0 ac 1
* top level, flattened
{body}
.save v(dp) v(dn) v(out)
.control
ac lin 1 {drive.FREQUENCY:.6e} {drive.FREQUENCY:.6e}
write admittance.raw
.endc
.end
"""


def measure_admittance(context, state, with_transformer):
    """Admittance from dp to dn at 2.4 GHz, in S."""
    name = f"admittance_{state}_{'transformer' if with_transformer else 'choke'}"
    context.run(name, admittance_deck(context, state, with_transformer))
    plot = rawfile.read_one(context.folder / name / "admittance.raw", "ac")
    return 1 / complex(plot["v(dp)"][0] - plot["v(dn)"][0])


def ladder():
    return [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]


def port_levels(plot, conductance):
    """Each level as drive.measure gives it, with the carrier across the ports into G as its output."""
    wave = drive.waveforms(plot)
    wave["v(out)"] = (plot["time"], plot["v(dp)"] - plot["v(dn)"])
    rows = []
    for index, source in enumerate(ladder()):
        level = drive.measure(wave, drive.level_start(index) + drive.SETTLE)
        rows.append({"source_dbm": source, "pin_mw": level.pin * 1e3,
                     "pport_mw": level.pout * drive.LOAD_OHM * conductance * 1e3, "pdc_mw": level.pdc * 1e3,
                     "pdc_vddpa_mw": level.supplies[0] * 1e3, "pdc_vdd_mw": level.supplies[1] * 1e3,
                     "pdc_iref_mw": level.supplies[2] * 1e3})
    return rows


def point_name(state, conductance, susceptance):
    return f"{state}_g{conductance * 1e3:.2f}_b{susceptance * 1e3:+.2f}"


def write_levels(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=MAP_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.5f}" for key in MAP_COLUMNS})


def read_levels(path):
    """A point's level table; a missing, short or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MapError(f"no level table {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != MAP_COLUMNS:
            raise MapError(f"{path} has columns {reader.fieldnames}, not {MAP_COLUMNS}")
        try:
            rows = [{key: float(row[key]) for key in MAP_COLUMNS} for row in reader]
        except (TypeError, ValueError) as error:
            raise MapError(f"{path}: {error}") from error
    if len(rows) != drive.LEVELS:
        raise MapError(f"{path} holds {len(rows)} levels, not {drive.LEVELS}")
    for row in rows:
        if not all(math.isfinite(value) for value in row.values()) or min(row["pin_mw"], row["pport_mw"],
                                                                         row["pdc_mw"]) <= 0:
            raise MapError(f"{path} has a level with a power that is not positive and finite")
    return rows


def run_point(context, state, conductance, susceptance, resume=False):
    """One drive sweep at one load; its level table goes to the run folder."""
    name = point_name(state, conductance, susceptance)
    table = context.folder / f"{name}.csv"
    if resume and table.is_file():
        return read_levels(table)
    points, stop = drive.trapezoid(ladder())
    context.run(name, map_deck(context, state, conductance, susceptance, drive.trapezoid_sources(points), stop))
    plot = rawfile.read_one(context.folder / name / "map.raw", "transient")
    rows = port_levels(plot, conductance)
    write_levels(table, rows)
    (context.folder / name / "map.raw").unlink()
    return rows


# network model

# cap_cmim at typ: area and edge terms of the kit's model, pF per um2 and per um of edge
PLATE_AREA_PF = 1.5e-3
PLATE_EDGE_PF = 40e-6
PLATE_MAX_PF = 7.5


def plate_pf(side_um, plates=1):
    """Capacitance at typ of square cap_cmim plates."""
    return plates * (PLATE_AREA_PF * side_um ** 2 + PLATE_EDGE_PF * 4 * side_um)


def plate_side(capacitance_pf, plates=1):
    """Side of each of a number of square plates that together give the capacitance at typ, on a 10 nm grid."""
    each = capacitance_pf / plates
    if each <= 0:
        raise MapError(f"capacitance {capacitance_pf} pF is not positive")
    side = (-4 * PLATE_EDGE_PF + math.sqrt((4 * PLATE_EDGE_PF) ** 2 + 4 * PLATE_AREA_PF * each)) / (2 * PLATE_AREA_PF)
    return round(side, 2)


class Network:
    """Windings and bank capacitors of one network; capacitances at typ."""

    def __init__(self, primary_nh, secondary_nh, xcout_pf, ground_pf, bank_primary_pf):
        self.primary_nh = primary_nh
        self.secondary_nh = secondary_nh
        self.xcout_pf = xcout_pf
        self.ground_pf = ground_pf
        self.bank_primary_pf = bank_primary_pf

    def key(self):
        return (round(self.primary_nh, 3), round(self.secondary_nh, 3), round(self.xcout_pf, 3),
                round(self.ground_pf, 3))

    def __repr__(self):
        return (f"Network(primary {self.primary_nh:.2f} nH, secondary {self.secondary_nh:.2f} nH, XCout "
                f"{self.xcout_pf:.2f} pF, ground side {self.ground_pf:.2f} pF, bank_primary {self.bank_primary_pf:.2f} pF)")


# the ground-side capacitor stays at the drawn ratio to XCout, so the off switch's junctions keep their bias
GROUND_RATIO = plate_pf(70.0, 4) / plate_pf(48.3)
DRAWN = Network(1.36, 1.36, plate_pf(48.3), plate_pf(70.0, 4), plate_pf(39.1))


def half_coupling():
    """The primary's half-to-half coupling Kpp of cells/xfmr.sp."""
    text = (ROOT / "cells" / "xfmr.sp").read_text()
    match = re.search(r"^Kpp\s+Lpa\s+Lpb\s+([\d.]+)\s*$", text, re.M | re.I)
    if not match:
        raise MapError("cells/xfmr.sp has no Kpp Lpa Lpb line")
    return float(match.group(1))


def transformer(name, primary_nh, secondary_nh):
    """cells/xfmr.sp's structure for other windings, with the specification's k and Q."""
    kpp = half_coupling()
    half = primary_nh / (2 * (1 + kpp))
    primary_ohm = OMEGA * primary_nh * 1e-9 / QUALITY
    secondary_ohm = OMEGA * secondary_nh * 1e-9 / QUALITY
    mutual = COUPLING * math.sqrt(primary_nh * secondary_nh)
    kps = mutual / 2 / math.sqrt(half * secondary_nh)
    return f""".subckt {name} DP DN VDDPA OUT GND
Lpa DP np1 {half:.6g}n
Rpa np1 VDDPA {primary_ohm / 2:.6g}
Lpb VDDPA np2 {half:.6g}n
Rpb np2 DN {primary_ohm / 2:.6g}
Ls OUT ns {secondary_nh:.6g}n
Rs ns GND {secondary_ohm:.6g}
Kpp Lpa Lpb {kpp}
Kpa Lpa Ls {kps:.6g}
Kpb Lpb Ls {kps:.6g}
.ends {name}
"""


def committed_transformer(name):
    text = (ROOT / "cells" / "xfmr.sp").read_text()
    text, count = re.subn(r"^\.subckt\s+xfmr\b", f".subckt {name}", text, flags=re.M | re.I)
    text, ends = re.subn(r"^\.ends\s+xfmr\b", f".ends {name}", text, flags=re.M | re.I)
    if count != 1 or ends != 1:
        raise MapError("cells/xfmr.sp has no single xfmr subcircuit")
    return text


def resized(cell, name, sizes, extra=""):
    """A bank cell renamed, with each listed capacitor's plates resized ({instance: (side_um, plates)}) and extra
    lines added."""
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    text, count = re.subn(rf"^\.subckt\s+{cell}\b", f".subckt {name}", text, flags=re.M | re.I)
    text, ends = re.subn(rf"^\.ends\s+{cell}\b", f"{extra}\n.ends {name}", text, flags=re.M | re.I)
    if count != 1 or ends != 1:
        raise MapError(f"cells/{cell}.sp has no single {cell} subcircuit")
    for instance, (side, plates) in sizes.items():
        pattern = rf"^({instance}\s+\S+\s+\S+\s+cap_cmim)\s+w=\S+\s+l=\S+(\s+m=\d+)?"
        text, found = re.subn(pattern, rf"\1 w={side}u l={side}u m={plates}", text, flags=re.M | re.I)
        if found != 1:
            raise MapError(f"no capacitor {instance} in cells/{cell}.sp")
    return text


SECONDARY_NETS = {"out": "OUT", "xsecondary_sa": "SA", "xsecondary_sb": "SB", "xsecondary_gate": "GATE",
                  "mode_i": "MODE_I", "mode_b": "MODE_B"}


def secondary_wiring(core):
    """The drawn wiring capacitance on bank_secondary's nets, from the flat extracted core, in the bank's own net
    names; its coupling to any other net is taken to ground."""
    lines = []
    for line in pathlib.Path(core).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        first, second = words[1].lower(), words[2].lower()
        if not any(net.startswith("xsecondary_") or net == "out" for net in (first, second)):
            continue
        ends = [SECONDARY_NETS.get(net, "VSS") for net in (first, second)]
        if ends[0] != ends[1]:
            lines.append(f"{words[0]}_wiring {ends[0]} {ends[1]} {words[3]}")
    if not any("SA" in line.split()[1:3] for line in lines):
        raise MapError(f"no wiring on bank_secondary's switch node in {core}; the model needs the flat extracted core")
    return "\n".join(lines)


def secondary_sizes(network):
    plates = max(1, math.ceil(network.ground_pf / PLATE_MAX_PF))
    return {"XCout": (plate_side(network.xcout_pf), 1), "XCgnd": (plate_side(network.ground_pf, plates), plates)}


def network_deck(corner, state, networks, bank_primary_pf, wiring, committed=False):
    """One AC deck of many networks side by side, each behind its own control block, and bank_primary at each
    capacitance with its switch in the state; every network is driven by 1 A across its ports."""
    entry = spice.corner(corner)
    vdd = entry["vdd"]
    mode = vdd if state == "bo" else 0.0
    cells, body, saves = [], [], []
    for index, network in enumerate(networks):
        if committed:
            cells.append(committed_transformer(f"xfmr_{index}"))
            cells.append(resized("bank_secondary", f"secondary_{index}", {}, wiring))
        else:
            cells.append(transformer(f"xfmr_{index}", network.primary_nh, network.secondary_nh))
            cells.append(resized("bank_secondary", f"secondary_{index}", secondary_sizes(network), wiring))
        body.append(f"""xctrl_{index} en mode en_b_{index} mode_i_{index} mode_b_{index} vddpa 0 ctrl
xload_{index} 0 0 mode_i_{index} mode_b_{index} 0 bank_primary
xsecondary_{index} out_{index} mode_i_{index} mode_b_{index} 0 secondary_{index}
xxfmr_{index} dp_{index} dn_{index} vddpa out_{index} 0 xfmr_{index}
rload_{index} out_{index} 0 {drive.LOAD_OHM}
idrive_{index} dn_{index} dp_{index} dc 0 ac 1""")
        saves += [f"v(dp_{index})", f"v(dn_{index})", f"v(out_{index})"]
    for index, capacitance in enumerate(bank_primary_pf):
        side = plate_side(capacitance)
        cells.append(resized("bank_primary", f"primary_{index}", {"XCp": (side, 1), "XCn": (side, 1)}))
        body.append(f"""xctrl_p{index} en mode en_b_p{index} mode_i_p{index} mode_b_p{index} vddpa 0 ctrl
xprimary_{index} pp_{index} pn_{index} mode_i_p{index} mode_b_p{index} 0 primary_{index}
rpp_{index} pp_{index} 0 1e9
rpn_{index} pn_{index} 0 1e9
iprimary_{index} pn_{index} pp_{index} dc 0 ac 1""")
        saves += [f"v(pp_{index})", f"v(pn_{index})"]
    lines = [" ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    return f"""network model {corner} {state}
{spice.header(corner)}.include {ROOT / 'cells' / 'ctrl.sp'}
.include {ROOT / 'cells' / 'bank_primary.sp'}
{''.join(cells)}
vvddpa vddpa 0 {vdd}
ven en 0 {vdd}
vmode mode 0 {mode}
{chr(10).join(body)}
.save {chr(10).join('+ ' + line if k else line for k, line in enumerate(lines))}
.control
ac lin 1 {drive.FREQUENCY:.6e} {drive.FREQUENCY:.6e}
write network.raw
.endc
.end
"""


def network_figures(plot, count, bank_primary_count):
    """(G, B, efficiency) of each network at its ports, and the admittance of each bank_primary."""
    loads = []
    for index in range(count):
        voltage = complex(plot[f"v(dp_{index})"][0] - plot[f"v(dn_{index})"][0])
        out = complex(plot[f"v(out_{index})"][0])
        admittance = 1 / voltage
        port = 0.5 * voltage.real
        if port <= 0:
            raise MapError(f"network {index} takes no power at its ports")
        loads.append((admittance.real, admittance.imag, 0.5 * abs(out) ** 2 / drive.LOAD_OHM / port))
    banks = [1 / complex(plot[f"v(pp_{index})"][0] - plot[f"v(pn_{index})"][0]) for index in range(bank_primary_count)]
    return loads, banks


def run_networks(folder, corner, state, networks, bank_primary_pf, wiring, committed=False, name=None):
    name = name or f"network_{corner}_{state}"
    spice.run(network_deck(corner, state, networks, bank_primary_pf, wiring, committed), pathlib.Path(folder) / name)
    plot = rawfile.read_one(pathlib.Path(folder) / name / "network.raw", "ac")
    return network_figures(plot, len(networks), len(bank_primary_pf))


# parameter range of the network: the windings, XCout (the ground-side capacitor follows it) and bank_primary
PRIMARY_NH = [1.04 + 0.08 * k for k in range(11)]
SECONDARY_NH = [1.04 + 0.16 * k for k in range(8)]
XCOUT_PF = [2.0 + 0.2 * k for k in range(13)]
BANK_PRIMARY_PF = [1.5 + 0.25 * k for k in range(9)]
NETWORKS_A_DECK = 200


def network_range():
    return [Network(primary, secondary, xcout, xcout * GROUND_RATIO, DRAWN.bank_primary_pf)
            for primary, secondary, xcout in itertools.product(PRIMARY_NH, SECONDARY_NH, XCOUT_PF)]


def model_networks(folder, corners, wiring, workers=4):
    """Each network's (G, B, efficiency) at its ports in both states at every corner, and bank_primary's admittance
    at each capacitance: ({(corner, state): {key: load}}, {(corner, state): {pF: admittance}})."""
    networks = [DRAWN] + network_range()
    chunks = [networks[k:k + NETWORKS_A_DECK] for k in range(0, len(networks), NETWORKS_A_DECK)]
    capacitances = [DRAWN.bank_primary_pf] + BANK_PRIMARY_PF
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for corner, state in itertools.product(corners, STATES):
            for index, chunk in enumerate(chunks):
                jobs[(corner, state, index)] = pool.submit(
                    run_networks, folder, corner, state, chunk, capacitances if index == 0 else [], wiring,
                    name=f"network_{corner}_{state}_{index}")
        loads, banks = {}, {}
        for (corner, state, index), job in jobs.items():
            found, admittances = job.result()
            table = loads.setdefault((corner, state), {})
            for network, load in zip(chunks[index], found):
                table[network.key()] = load
            if index == 0:
                banks[(corner, state)] = dict(zip(capacitances, admittances))
    return loads, banks


def write_networks(path, loads, banks):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "state", "primary_nh", "secondary_nh", "xcout_pf", "ground_pf", "g_ms", "b_ms",
                         "efficiency_pct"])
        for (corner, state), table in loads.items():
            for key, (conductance, susceptance, efficiency) in table.items():
                writer.writerow([corner, state, *key, f"{conductance * 1e3:.4f}", f"{susceptance * 1e3:.4f}",
                                 f"{efficiency * 100:.3f}"])
    with open(path.with_name(path.stem + "_bank_primary.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "state", "bank_primary_pf", "g_ms", "b_ms"])
        for (corner, state), table in banks.items():
            for capacitance, admittance in table.items():
                writer.writerow([corner, state, f"{capacitance:.4f}", f"{admittance.real * 1e3:.4f}",
                                 f"{admittance.imag * 1e3:.4f}"])


# chip figures from the map

INTERPOLATED_IN_DB = ("pin_mw", "pport_mw")


class StateMap:
    """The level tables of one state at one corner over a grid of G and B, in S."""

    def __init__(self, conductances, susceptances, tables):
        self.conductances = np.array(sorted(conductances), dtype=float)
        self.susceptances = np.array(sorted(susceptances), dtype=float)
        if len(self.conductances) < 2 or len(self.susceptances) < 2:
            raise MapError("a map needs two or more values of G and of B")
        self.values = {}
        for column in MAP_COLUMNS[1:]:
            grid = np.empty((len(self.conductances), len(self.susceptances), drive.LEVELS))
            for i, conductance in enumerate(self.conductances):
                for j, susceptance in enumerate(self.susceptances):
                    rows = tables.get((conductance, susceptance))
                    if rows is None:
                        raise MapError(f"no level table at G {conductance * 1e3:.2f} mS, B {susceptance * 1e3:.2f} mS")
                    values = np.array([row[column] for row in rows])
                    grid[i, j] = 10 * np.log10(values) if column in INTERPOLATED_IN_DB else values
            self.values[column] = grid

    def covers(self, conductance, susceptance):
        return (self.conductances[0] <= conductance <= self.conductances[-1]
                and self.susceptances[0] <= susceptance <= self.susceptances[-1])

    def at(self, conductance, susceptance):
        """Level table at a load inside the grid, bilinear between its four nearest points."""
        if not self.covers(conductance, susceptance):
            raise MapError(f"G {conductance * 1e3:.2f} mS, B {susceptance * 1e3:.2f} mS lies outside the map")

        def cell(axis, value):
            k = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
            return k, (value - axis[k]) / (axis[k + 1] - axis[k])

        i, u = cell(self.conductances, conductance)
        j, v = cell(self.susceptances, susceptance)
        rows = [{"source_dbm": source} for source in ladder()]
        for column, grid in self.values.items():
            values = ((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
                      + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])
            if column in INTERPOLATED_IN_DB:
                values = 10 ** (values / 10)
            for row, value in zip(rows, values):
                row[column] = float(value)
        return rows


def chip_levels(rows, efficiency):
    """Levels at the chip's output: the network passes efficiency of the ports' carrier power to the load."""
    if not 0 < efficiency <= 1:
        raise MapError(f"network efficiency {efficiency} lies outside (0, 1]")
    return [pa.Level(efficiency * row["pport_mw"] * 1e-3, row["pin_mw"] * 1e-3, row["pdc_mw"] * 1e-3)
            for row in rows]


def chip_figures(full_rows, full_efficiency, backed_rows, backed_efficiency, backoff_db=BACKOFF_DB):
    """The drive bench's figures of one network from each state's port levels and network efficiency."""
    full = chip_levels(full_rows, full_efficiency)
    backed = chip_levels(backed_rows, backed_efficiency)
    figures = pa.backoff(full, backed, backoff_db)
    figures["ff_over_bo_top_db"] = full[-1].pout_dbm - backed[-1].pout_dbm
    figures["gain_ff_db"] = full[0].gain_db
    figures["port_p1db_ff_dbm"] = figures["p1db_ff_dbm"] - 10 * math.log10(full_efficiency)
    return figures


def full_power_figures(rows, efficiency):
    """P1dB and PAE at it of the full-power state alone."""
    levels = chip_levels(rows, efficiency)
    p1db, position = pa.p1db(levels)
    return {"p1db_ff_dbm": p1db, "pae_p1db_ff_pct": pa.at(position, [level.pae_pct for level in levels]),
            "port_p1db_ff_dbm": p1db - 10 * math.log10(efficiency)}


# grids of the map, S
# tt and ss_hot span the loads of the network range around today's network and FF tuned out
GRIDS = {
    "tt": {"ff": ([16e-3, 21e-3, 26e-3, 31e-3, 36e-3], [-36e-3, -27e-3, -18e-3, -9e-3]),
           "bo": ([13e-3, 15.5e-3, 18e-3, 20.5e-3, 23e-3], [-48e-3, -40e-3, -32e-3, -24e-3])},
}
GRIDS["ss_hot"] = GRIDS["tt"]
# the other corners span only the loads that the trade between PAE at P1dB and the main figure left at tt and ss_hot
GRIDS["ss_cold"] = {"ff": ([16.5e-3, 22e-3, 27.5e-3], [-29e-3, -18.5e-3, -8e-3]),
                    "bo": ([12.5e-3, 15.5e-3, 18.5e-3], [-43e-3, -37.5e-3, -32e-3])}
GRIDS["ff_hot"] = {"ff": ([15e-3, 19.5e-3, 24e-3], [-33e-3, -23.5e-3, -14e-3]),
                   "bo": ([12.5e-3, 15.5e-3, 18.5e-3], [-43e-3, -37.5e-3, -32e-3])}
GRIDS["ff_cold"] = GRIDS["ff_hot"]


def corner_context(corner, folder, core):
    entry = spice.corner(corner)
    return bench.Context(corner, pathlib.Path(folder) / corner, None, None,
                         {"vdd": entry["vdd"], "vdd_core": entry["params"]["vdd_core"]}, pathlib.Path(core).resolve())


def grid_points(corner):
    if corner not in GRIDS:
        raise MapError(f"no map grid for corner {corner}")
    return [(state, conductance, susceptance) for state in STATES
            for conductance, susceptance in itertools.product(*GRIDS[corner][state])]


def run_map(folder, core, corners, workers, resume=False):
    """Every grid point of the corners, at most workers ngspice runs at once."""
    jobs = []
    with ThreadPoolExecutor(workers) as pool:
        for corner in corners:
            context = corner_context(corner, folder, core)
            for state, conductance, susceptance in grid_points(corner):
                jobs.append(pool.submit(run_point, context, state, conductance, susceptance, resume))
        failures = []
        for job in jobs:
            try:
                job.result()
            except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, tones.WindowError, MapError,
                    KeyError) as error:
                failures.append(str(error))
    return failures


def load_map(folder, corner):
    """Each state's StateMap of a corner from the level tables in the run folder; a missing table raises."""
    maps = {}
    for state in STATES:
        conductances, susceptances = GRIDS[corner][state]
        tables = {}
        for conductance, susceptance in itertools.product(conductances, susceptances):
            path = pathlib.Path(folder) / corner / f"{point_name(state, conductance, susceptance)}.csv"
            tables[(conductance, susceptance)] = read_levels(path)
        maps[state] = StateMap(conductances, susceptances, tables)
    return maps


# the model against the loads measured with the core

def check_model(folder, core, corner="tt"):
    """Today's network (committed cells) from the model plus the core's own admittance behind the choke, against
    the whole load with the transformer in place, both from AC runs at the operating point: {state: (model, core,
    with transformer)} in S."""
    context = corner_context(corner, folder, core)
    wiring = secondary_wiring(core)
    found = {}
    for state in STATES:
        loads, _ = run_networks(pathlib.Path(folder) / corner, corner, state, [DRAWN], [], wiring, committed=True,
                                name=f"network_committed_{state}")
        conductance, susceptance, efficiency = loads[0]
        found[state] = (complex(conductance, susceptance), efficiency, measure_admittance(context, state, False),
                        measure_admittance(context, state, True))
    return found


# parameter sets

class Load:
    def __init__(self, conductance, susceptance, efficiency):
        self.conductance = conductance
        self.susceptance = susceptance
        self.efficiency = efficiency


def read_networks(folder):
    """(loads, banks) as model_networks gives them, from the run folder's tables."""
    path = pathlib.Path(folder) / "networks.csv"
    banks_path = pathlib.Path(folder) / "networks_bank_primary.csv"
    for needed in (path, banks_path):
        if not needed.is_file():
            raise MapError(f"no network table {needed}; run the network step first")
    loads, banks = {}, {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = tuple(float(row[name]) for name in ("primary_nh", "secondary_nh", "xcout_pf", "ground_pf"))
            loads.setdefault((row["corner"], row["state"]), {})[key] = (
                float(row["g_ms"]) * 1e-3, float(row["b_ms"]) * 1e-3, float(row["efficiency_pct"]) / 100)
    with open(banks_path, newline="") as handle:
        for row in csv.DictReader(handle):
            banks.setdefault((row["corner"], row["state"]), {})[round(float(row["bank_primary_pf"]), 4)] = complex(
                float(row["g_ms"]) * 1e-3, float(row["b_ms"]) * 1e-3)
    return loads, banks


def state_load(network_load, banks, bank_primary_pf):
    """A state's load at the ports with bank_primary at another capacitance than drawn.

    bank_primary lies inside the drawn core, so the map already holds it as drawn; the change of its admittance
    (the kit's switch in the state, schematic bank) is added, and its conductance counts as a loss ahead of the
    network.
    """
    conductance, susceptance, efficiency = network_load
    drawn = banks[round(DRAWN.bank_primary_pf, 4)]
    change = banks[round(bank_primary_pf, 4)] - drawn
    total = conductance + change.real
    if total <= 0:
        raise MapError("the bank change leaves no conductance at the ports")
    return Load(total, susceptance + change.imag, efficiency * conductance / total)


def parameter_sets(loads, banks, corners):
    """Every network of the range with every bank_primary capacitance: [(Network, {(corner, state): Load})]."""
    found = []
    keys = sorted(loads[(corners[0], "ff")])
    for key, bank_primary_pf in itertools.product(keys, [DRAWN.bank_primary_pf] + BANK_PRIMARY_PF):
        network = Network(*key, bank_primary_pf)
        found.append((network, {(corner, state): state_load(loads[(corner, state)][key],
                                                            banks[(corner, state)], bank_primary_pf)
                                for corner in corners for state in STATES}))
    return found


def predict(maps, state_loads, corner):
    """The chip's figures at one corner, or None where a state's load lies outside its map."""
    full, backed = state_loads[(corner, "ff")], state_loads[(corner, "bo")]
    if not (maps["ff"].covers(full.conductance, full.susceptance)
            and maps["bo"].covers(backed.conductance, backed.susceptance)):
        return None
    try:
        return chip_figures(maps["ff"].at(full.conductance, full.susceptance), full.efficiency,
                            maps["bo"].at(backed.conductance, backed.susceptance), backed.efficiency)
    except pa.MeasureError:
        return None


# rows of the choice: (name, figure, sign, limit, aim at each corner)
ROWS = [
    ("pae_p1db_ff", "pae_p1db_ff_pct", 1, 22.0, {"tt": 22.5, "ss_cold": 22.5, "ff_hot": 22.5, "ff_cold": 22.5}),
    ("pae_gain_bo", "pae_gain_bo_pts", 1, 2.5, {corner: 3.0 for corner in CORNERS}),
    ("p1db_ff", "p1db_ff_dbm", 1, 15.0, {}),
    ("comp_bo", "comp_bo_db", -1, 1.0, {}),
    ("ff_over_bo_top", "ff_over_bo_top_db", 1, 0.0, {}),
]


def margins(figures_by_corner, against="aim"):
    """{(row, corner): margin}, positive where met, against each row's aim where it has one, else its limit."""
    found = {}
    for corner, figures in figures_by_corner.items():
        for name, figure, sign, limit, aims in ROWS:
            target = aims.get(corner, limit) if against == "aim" else limit
            found[(name, corner)] = sign * (figures[figure] - target)
    return found


def least_margin(found, excluded=()):
    """(margin, (row, corner)) of the smallest margin outside the excluded rows."""
    kept = {key: value for key, value in found.items() if key not in excluded}
    if not kept:
        raise MapError("no row left to judge")
    key = min(kept, key=lambda name: kept[name])
    return kept[key], key


def ms(value):
    return f"{value * 1e3:.2f}"


def describe(network):
    return (f"primary {network.primary_nh:.2f} nH, secondary {network.secondary_nh:.2f} nH, XCout "
            f"{network.xcout_pf:.2f} pF, ground side {network.ground_pf:.2f} pF, bank_primary {network.bank_primary_pf:.2f} pF")


def print_loads(network, state_loads, corner):
    for state in STATES:
        load = state_loads[(corner, state)]
        print(f"  {corner} {state}: G {ms(load.conductance)} mS, B {ms(load.susceptance)} mS, "
              f"network efficiency {load.efficiency * 100:.1f}%")


def print_figures(corner, figures):
    print(f"  {corner}: P1dB {figures['p1db_ff_dbm']:.2f} dBm (ports {figures['port_p1db_ff_dbm']:.2f}), PAE at it "
          f"{figures['pae_p1db_ff_pct']:.2f}%, main figure {figures['pae_gain_bo_pts']:.2f} points, comp_bo "
          f"{figures['comp_bo_db']:.2f} dB, FF over BO at the top {figures['ff_over_bo_top_db']:.2f} dB")


def network_step(folder, core, corners, workers):
    found = check_model(folder, core)
    print("today's network at tt, AC at 2.4 GHz, mS:")
    for state, (model, efficiency, own, whole) in found.items():
        total = model + own
        print(f"  {state}: network {ms(model.real)} {ms(model.imag):>7} (efficiency {efficiency * 100:.1f}%), core "
              f"{ms(own.real)} {ms(own.imag):>7}, sum {ms(total.real)} {ms(total.imag):>7}, with the transformer "
              f"{ms(whole.real)} {ms(whole.imag):>7}")
    loads, banks = model_networks(folder, corners, secondary_wiring(core), workers)
    write_networks(folder / "networks.csv", loads, banks)
    print(f"network model: {len(loads[(corners[0], 'ff')])} networks, {len(banks[(corners[0], 'ff')])} bank_primary "
          f"values, {len(corners)} corners, in {folder / 'networks.csv'}")


def evaluate(folder, corners):
    """Figures of every parameter set at every mapped corner: [(Network, loads, {corner: figures})]."""
    loads, banks = read_networks(folder)
    sets = parameter_sets(loads, banks, corners)
    maps = {corner: load_map(folder, corner) for corner in corners}
    results = []
    for network, state_loads in sets:
        figures = {corner: predict(maps[corner], state_loads, corner) for corner in corners}
        results.append((network, state_loads, figures))
    return results, maps


def bounds(sets, full_map, corner):
    """FF alone at one corner, over every set whose FF load the map covers: the set with the largest P1dB at the
    load and the one with the largest PAE at P1dB, each as (figures, Network, Load), and the count covered."""
    best_p1db = best_pae = None
    covered = 0
    for network, state_loads in sets:
        load = state_loads[(corner, "ff")]
        if not full_map.covers(load.conductance, load.susceptance):
            continue
        try:
            figures = full_power_figures(full_map.at(load.conductance, load.susceptance), load.efficiency)
        except pa.MeasureError:
            continue
        covered += 1
        if best_p1db is None or figures["p1db_ff_dbm"] > best_p1db[0]["p1db_ff_dbm"]:
            best_p1db = (figures, network, load)
        if best_pae is None or figures["pae_p1db_ff_pct"] > best_pae[0]["pae_p1db_ff_pct"]:
            best_pae = (figures, network, load)
    return best_p1db, best_pae, covered


def unreachable(complete, corners):
    """Rows that no set of the range meets at a corner, against their limits: they are left out of the choice."""
    found = set()
    for name, figure, sign, limit, _ in ROWS:
        for corner in corners:
            best = max(sign * (figures[corner][figure] - limit) for _, _, figures in complete)
            if best < 0:
                found.add((name, corner))
    return found


def trade(complete, corners, corner="ss_hot"):
    """Sets on the front between the least main figure over the corners and PAE at P1dB at one corner."""
    if corner not in corners:
        return []
    entries = sorted(((min(figures[name]["pae_gain_bo_pts"] for name in corners), figures[corner]["pae_p1db_ff_pct"],
                       network, figures) for network, _, figures in complete), key=lambda entry: (-entry[0], -entry[1]))
    front, best = [], -math.inf
    for entry in entries:
        if entry[1] > best:
            best = entry[1]
            front.append(entry)
    return front


def write_choice(path, ranked, corners):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        figures_named = [figure for _, figure, *_ in ROWS]
        writer.writerow(["primary_nh", "secondary_nh", "xcout_pf", "ground_pf", "bank_primary_pf", "least_margin",
                         "least_row"] + [f"{corner}_{figure}" for corner in corners for figure in figures_named])
        for least, row, network, _, figures in ranked:
            writer.writerow([*network.key(), round(network.bank_primary_pf, 4), f"{least:.3f}", f"{row[0]} {row[1]}"]
                            + [f"{figures[corner][figure]:.3f}" for corner in corners for figure in figures_named])


def choose_step(folder, corners, count):
    results, maps = evaluate(folder, corners)
    drawn = [result for result in results
             if result[0].key() == DRAWN.key() and abs(result[0].bank_primary_pf - DRAWN.bank_primary_pf) < 1e-4]
    if len(drawn) != 1:
        raise MapError("today's network is not in the network table")
    network, state_loads, figures = drawn[0]
    print("today's network from the map:")
    for corner in corners:
        print_loads(network, state_loads, corner)
        if figures[corner] is None:
            print(f"  {corner}: a load lies outside the map")
        else:
            print_figures(corner, figures[corner])

    if "ss_hot" in corners:
        sets = [(network, state_loads) for network, state_loads, _ in results]
        best_p1db, best_pae, covered = bounds(sets, maps["ss_hot"]["ff"], "ss_hot")
        print(f"ss_hot bounds over the {covered} of {len(sets)} sets whose FF load the map covers:")
        for label, (found, network, load) in (("largest P1dB", best_p1db), ("largest PAE at P1dB", best_pae)):
            print(f"  {label}: P1dB {found['p1db_ff_dbm']:.2f} dBm (ports {found['port_p1db_ff_dbm']:.2f}, "
                  f"efficiency {load.efficiency * 100:.1f}%), PAE {found['pae_p1db_ff_pct']:.2f}% at G "
                  f"{ms(load.conductance)} mS, B {ms(load.susceptance)} mS; {describe(network)}")

    complete = [result for result in results if all(result[2][corner] is not None for corner in corners)]
    if not complete:
        raise MapError("no set has both loads inside the maps at every corner")
    excluded = unreachable(complete, corners)
    ranked = []
    for network, state_loads, figures in complete:
        least, row = least_margin(margins(figures), excluded)
        ranked.append((least, row, network, state_loads, figures))
    ranked.sort(key=lambda entry: -entry[0])
    write_choice(folder / "choice.csv", ranked, corners)
    print(f"{len(complete)} of {len(results)} sets have both loads inside the maps at {', '.join(corners)}")
    for name, corner in sorted(excluded):
        print(f"  left out of the choice, met by no set: {name} at {corner}")
    print("trade between the least main figure over the corners and PAE at P1dB at ss_hot (sets that no other set "
          "betters in both):")
    for main, pae, network, figures in trade(complete, corners):
        print(f"  main figure {main:.2f} points, ss_hot PAE {pae:.2f}%, least PAE at the other corners "
              f"{min(figures[corner]['pae_p1db_ff_pct'] for corner in corners if corner != 'ss_hot'):.2f}%, ss_hot "
              f"P1dB {figures['ss_hot']['p1db_ff_dbm']:.2f} dBm: {describe(network)}")
    for least, row, network, state_loads, figures in ranked[:count]:
        print(f"least margin {least:.2f} ({row[0]} at {row[1]}): {describe(network)}")
        for corner in corners:
            print_loads(network, state_loads, corner)
            print_figures(corner, figures[corner])
    return ranked


def chosen_set(folder):
    """The first set of the run folder's choice table."""
    path = pathlib.Path(folder) / "choice.csv"
    if not path.is_file():
        raise MapError(f"no choice table {path}; run the choose step first")
    with open(path, newline="") as handle:
        first = next(csv.DictReader(handle), None)
    if first is None:
        raise MapError(f"{path} holds no set")
    return tuple(float(first[name]) for name in ("primary_nh", "secondary_nh", "xcout_pf", "ground_pf")), \
        float(first["bank_primary_pf"])


def verify_step(folder, core, corners, workers):
    """The chosen set's figures from drive sweeps exactly at its loads, against the map's interpolation."""
    key, bank_primary_pf = chosen_set(folder)
    loads, banks = read_networks(folder)
    sets = parameter_sets(loads, banks, CORNERS)
    network, state_loads = next((network, found) for network, found in sets
                                if network.key() == key and abs(network.bank_primary_pf - bank_primary_pf) < 1e-4)
    print(f"chosen set: {describe(network)}")
    with ThreadPoolExecutor(workers) as pool:
        jobs = {(corner, state): pool.submit(run_point, corner_context(corner, pathlib.Path(folder) / "verify", core),
                                             state, state_loads[(corner, state)].conductance,
                                             state_loads[(corner, state)].susceptance)
                for corner in corners for state in STATES}
        exact = {name: job.result() for name, job in jobs.items()}
    for corner in corners:
        full, backed = state_loads[(corner, "ff")], state_loads[(corner, "bo")]
        print_figures(f"{corner} at the loads", chip_figures(exact[(corner, "ff")], full.efficiency,
                                                             exact[(corner, "bo")], backed.efficiency))
        found = predict(load_map(folder, corner), state_loads, corner)
        if found is None:
            print(f"  {corner}: a load lies outside the map")
        else:
            print_figures(f"{corner} from the map", found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["network", "map", "choose", "verify", "all"])
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "loadpull"))
    parser.add_argument("--core", default=str(ROOT / "build" / "layout" / "pa_core_merged.spice"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    parser.add_argument("--resume", action="store_true", help="keep level tables already in the run folder")
    parser.add_argument("--best", type=int, default=5, help="sets to print")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.step in ("network", "all"):
            network_step(folder, args.core, CORNERS, args.jobs)
        if args.step in ("map", "all"):
            failures = run_map(folder, args.core, corners, args.jobs, args.resume)
            for failure in failures:
                print(f"map point failed: {failure}", file=sys.stderr)
            if failures:
                return 1
        if args.step in ("choose", "all"):
            choose_step(folder, corners, args.best)
        if args.step == "verify":
            verify_step(folder, args.core, corners, args.jobs)
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, tones.WindowError, MapError,
            KeyError) as error:
        print(f"load-pull failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
