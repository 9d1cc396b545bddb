#!/usr/bin/env python3
"""Where the supply power goes, at the full-power P1dB and at the back-off state's point 4 dB below it:
driver, stage and bias DC, the cascode drains, and each element of the network on to the load."""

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

BACKOFF_DB = 4.0

# (instance, net on its far side from the supply or core, meter name)
METERS = [("xw_vdd", "vdd_driver", "driver"), ("xw_tap", "vdd_tap", "tap"),
          ("xr_dp", "core_dp", "dp"), ("xr_dn", "core_dn", "dn"),
          ("xxfmr", "dp", "xdp"), ("xxfmr", "dn", "xdn")]

# meters inside the flat extracted core: (group, net, which device lines of that net it cuts)
CORE_METERS = [
    ("cascode", "dp", lambda words: words[1] == "dp" and "nmos" in " ".join(words)),
    ("cascode", "dn", lambda words: words[1] == "dn" and "nmos" in " ".join(words)),
    ("primary", "dp", lambda words: "cap_cmim" in words),
    ("primary", "dn", lambda words: "cap_cmim" in words),
    ("stabiliser", "dp", lambda words: "rsil" in words),
    ("stabiliser", "dn", lambda words: "rsil" in words),
    ("secondary", "out", lambda words: not words[0].startswith("c")),
    ("primary_switch", "xprimary_sp", lambda words: words[1] == "xprimary_sp" and "nmos" in " ".join(words)),
    ("secondary_switch", "xsecondary_sa", lambda words: words[1] == "xsecondary_sa" and "nmos" in " ".join(words)),
]
SWITCH_SOURCES = {"primary_switch": "xprimary_sn", "secondary_switch": "xsecondary_sb"}
PORTS = {"dp": "core_dp", "dn": "core_dn", "out": "out"}


def metered_top():
    """The top level's body with 0 V meters in the driver supply, the transformer tap and each drain path."""
    includes, body = bench.flat_top()
    for instance, net, name in METERS:
        pattern = rf"^({instance}\s(?:\S+\s)*?){net}(\s)"
        body, count = re.subn(pattern, rf"\1{net}_meter\2", body, count=1, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"no net {net} on {instance} in the top level")
        if name in ("dp", "dn", "xdp", "xdn"):
            body += f"\nvmeter_{name} {net} {net}_meter 0"
        else:
            body += f"\nvmeter_{name} {net}_meter {net} 0"
    return includes, body


def metered_core(path):
    """The flat extracted core with a 0 V meter in front of each element group, and the meters' names."""
    lines = pathlib.Path(path).read_text(errors="replace").replace("\n+", " ").splitlines()
    meters = []
    for group, net, chooses in CORE_METERS:
        inner = f"{net}_{group}"
        cut = 0
        for index, line in enumerate(lines):
            words = line.lower().split()
            if not words or words[0].startswith((".", "*")) or net not in words[1:]:
                continue
            if not chooses(words):
                continue
            lines[index] = " ".join(inner if word == net else original
                                    for word, original in zip(words, line.split()))
            cut += 1
        if cut == 0:
            raise spice.SimulationError(f"no {group} device on net {net} in {path}; the split needs the flat extracted core")
        meters.append((group, net, f"vm_{group}_{net}", inner))
    ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[ends:ends] = [f"{name} {net} {inner} 0" for _, net, name, inner in meters]
    return "\n".join(lines) + "\n", meters


def windings():
    """Series resistors of the transformer model: (name, first node, second node, ohms)."""
    text = (ROOT / "cells" / "xfmr.sp").read_text()
    found = [(m.group(1).lower(), m.group(2).lower(), m.group(3).lower(), float(m.group(4)))
             for m in re.finditer(r"^(R\w+)\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", text, re.M)]
    if len(found) != 3:
        raise spice.SimulationError(f"expected three winding resistors in cells/xfmr.sp, found {len(found)}")
    return found


def node(name):
    """Saved vector of a net of the flattened top level or of the transformer inside it."""
    if name in ("vddpa", "gnd"):
        return {"vddpa": "v(vdd_tap)", "gnd": None}[name]
    if name == "dp" or name == "dn":
        return f"v({name}_meter)"
    return f"v(xxfmr.{name})"


def voltage(net):
    """Saved vector of a net of the core: its ports carry the top level's names."""
    return f"v({PORTS[net]})" if net in PORTS else f"v(xcore.{net})"


def deck(context, state, source, stop, core_text, meters):
    includes, body = metered_top()
    core_file = context.folder / f"core_{state}.spice"
    core_file.parent.mkdir(parents=True, exist_ok=True)
    core_file.write_text(core_text)
    top = context.includes().replace(str(context.core), str(core_file))
    saves = ["v(out)", "v(inp)", "v(inn)", "i(vmp)", "i(vmn)", "v(vddpa)", "i(vvddpa)", "v(vdd)", "i(vvdd)",
             "v(iref)", "i(vmeter_driver)", "i(vmeter_tap)", "v(core_dp)", "v(core_dn)", "i(vmeter_dp)",
             "i(vmeter_dn)", "v(dp_meter)", "v(dn_meter)", "i(vmeter_xdp)", "i(vmeter_xdn)", "v(vdd_tap)"]
    for _, first, second, _ in windings():
        saves += [vector for vector in (node(first), node(second)) if vector]
    for _, net, name, _ in meters:
        saves += [voltage(net), f"i(v.xcore.{name})"]
    saves += [voltage(net) for net in SWITCH_SOURCES.values()]
    saves = sorted(set(saves))
    lines = [" ".join(saves[k:k + 6]) for k in range(0, len(saves), 6)]
    save_text = ".save " + "\n+ ".join(lines)
    return f"""efficiency {state}
{top}
{includes}
.option method=gear reltol=1e-4 rshunt=1e12
{context.supplies(state).replace('vvddpa vddpa', 'vvddpa VDDPA').replace('vvdd vdd', 'vvdd VDD')}
{source}
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p INP 0
vmn sense_n INN 0
rload OUT 0 {drive.LOAD_OHM}
* top level, flattened
{body.replace(' EN ', ' en ').replace(' MODE ', ' mode ').replace(' IREF ', ' iref ')}
{save_text}
.control
tran {drive.MAX_STEP / 4:.3e} {stop:.6e} 0 {drive.MAX_STEP:.3e}
write efficiency.raw
.endc
.end
"""


def split(plot, start, meters):
    """Powers over one window, in watts: DC of each supply branch, and the mean power into each element."""
    time = plot["time"]

    def fit(name):
        return tones.fit(time, plot[name], drive.FREQUENCY, start, drive.WINDOW)

    def into(voltage, current, sign=1.0, fundamental=False):
        dc_v, v = fit(voltage)
        dc_i, i = fit(current)
        if fundamental:
            return sign * tones.power(0.0, v[:1], 0.0, i[:1])
        return sign * tones.power(dc_v, v, dc_i, i)

    def ac(voltage, current, sign=1.0):
        _, v = fit(voltage)
        _, i = fit(current)
        return sign * tones.power(0.0, v, 0.0, i)

    vddpa = fit("v(vddpa)")[0]
    vdd = fit("v(vdd)")[0]
    parts = {
        "driver": vdd * fit("i(vmeter_driver)")[0],
        "stage": vddpa * fit("i(vmeter_tap)")[0],
        "iref": 50e-6 * fit("v(iref)")[0],
    }
    parts["bias"] = (-vddpa * fit("i(vvddpa)")[0] - parts["stage"] - vdd * fit("i(vvdd)")[0] - parts["driver"]
                     + parts["iref"])
    parts["ports"] = ac("v(core_dp)", "i(vmeter_dp)") + ac("v(core_dn)", "i(vmeter_dn)")
    parts["ports_fundamental"] = (into("v(core_dp)", "i(vmeter_dp)", fundamental=True)
                                  + into("v(core_dn)", "i(vmeter_dn)", fundamental=True))
    parts["xfmr_in"] = ac("v(dp_meter)", "i(vmeter_xdp)") + ac("v(dn_meter)", "i(vmeter_xdn)")
    parts["drain_paths"] = parts["ports"] - parts["xfmr_in"]
    for name, first, second, ohms in windings():
        a = plot[node(first)] if node(first) else 0 * time
        b = plot[node(second)] if node(second) else 0 * time
        dc, phasors = tones.fit(time, a - b, drive.FREQUENCY, start, drive.WINDOW)
        parts[f"winding_{name}"] = 0.5 * float(np.sum(np.abs(phasors) ** 2)) / ohms
        parts[f"winding_{name}_dc"] = dc ** 2 / ohms
    dc_out, out = fit("v(out)")
    parts["load_fundamental"] = 0.5 * abs(out[0]) ** 2 / drive.LOAD_OHM
    parts["load_harmonics"] = 0.5 * float(np.sum(np.abs(out[1:]) ** 2)) / drive.LOAD_OHM
    groups = {}
    for group, net, name, _ in meters:
        current = f"i(v.xcore.{name})"
        sign = -1.0 if group == "cascode" else 1.0
        groups[group] = groups.get(group, 0.0) + ac(voltage(net), current, sign)
        if group in SWITCH_SOURCES:
            groups[group] -= ac(voltage(SWITCH_SOURCES[group]), current)
    parts.update(groups)
    parts["secondary_feeds"] = parts["secondary"] - parts["secondary_switch"]
    parts["primary_feeds"] = parts["primary"] - parts["primary_switch"]
    return parts


def run_state(context, state, levels_dbm, core_text, meters):
    points, stop = drive.trapezoid(levels_dbm)
    name = f"efficiency_{state}"
    context.run(name, deck(context, state, drive.trapezoid_sources(points), stop, core_text, meters))
    plot = rawfile.read_one(context.folder / name / "efficiency.raw", "transient")
    wave = {key: (plot["time"], plot[key]) for key in
            ["v(out)", "v(inp)", "v(inn)", "i(vmp)", "i(vmn)", "v(vddpa)", "v(vdd)", "v(iref)"]}
    wave["i_vddpa"] = (plot["time"], -plot["i(vvddpa)"])
    wave["i_vdd"] = (plot["time"], -plot["i(vvdd)"])
    wave["i_iref"] = (plot["time"], 50e-6 + 0 * plot["time"])
    starts = [drive.level_start(index) + drive.SETTLE for index in range(len(levels_dbm))]
    levels = [pa.measure_level(wave, drive.FREQUENCY, start, drive.WINDOW, drive.LOAD_OHM, "v(out)",
                               [("v(inp)", "i(vmp)"), ("v(inn)", "i(vmn)")],
                               [("v(vddpa)", "i_vddpa"), ("v(vdd)", "i_vdd"), ("v(iref)", "i_iref")])
              for start in starts]
    return levels, [split(plot, start, meters) for start in starts]


ROWS = [
    ("pdc_total", None), ("pdc_driver", "driver"), ("pdc_stage", "stage"), ("pdc_bias", "bias"),
    ("p_cascode_drains", "cascode"), ("p_stabiliser", "stabiliser"), ("p_bank_primary", "primary"),
    ("p_bank_primary_switch", "primary_switch"), ("p_ports", "ports"), ("p_ports_fundamental", "ports_fundamental"),
    ("p_drain_paths", "drain_paths"), ("p_winding_rpa", "winding_rpa"), ("p_winding_rpb", "winding_rpb"),
    ("p_winding_rs", "winding_rs"), ("p_bank_secondary", "secondary"), ("p_bank_secondary_switch", "secondary_switch"),
    ("p_bank_secondary_feeds", "secondary_feeds"), ("p_load_harmonics", "load_harmonics"),
    ("p_load_fundamental", "load_fundamental"), ("p_winding_dc", None),
]


def report(tag, levels, parts, position):
    def at(values):
        return pa.at(position, values) * 1e3

    figures = {key: at([part[name] for part in parts]) for key, name in ROWS if name}
    figures["pdc_total"] = at([level.pdc for level in levels])
    figures["p_winding_dc"] = at([sum(v for k, v in part.items() if k.endswith("_dc")) for part in parts])
    pout = at([level.pout for level in levels])
    pin = at([level.pin for level in levels])
    print(f"{tag}_pout_dbm = {10 * np.log10(pout):.3f}")
    for key, _ in ROWS:
        print(f"{tag}_{key}_mw = {figures[key]:.2f}")
    print(f"{tag}_pin_mw = {pin:.2f}")
    print(f"{tag}_pae_pct = {100 * (pout - pin) / figures['pdc_total']:.2f}")
    print(f"{tag}_stage_drain_efficiency_pct = {100 * figures['p_ports_fundamental'] / figures['pdc_stage']:.2f}")
    print(f"{tag}_network_efficiency_pct = {100 * pout / figures['p_ports_fundamental']:.2f}")
    print(f"{tag}_network_from_cascode_pct = {100 * pout / figures['p_cascode_drains']:.2f}")
    return figures


def main():
    context = bench.context(__doc__)
    if not context.core:
        print("efficiency: the element split needs --core with the flat extracted core", file=sys.stderr)
        return 1
    levels_dbm = [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]
    try:
        core_text, meters = metered_core(context.core)
        with ThreadPoolExecutor(2) as pool:
            runs = {state: pool.submit(run_state, context, state, levels_dbm, core_text, meters) for state in ("ff", "bo")}
            full, full_parts = runs["ff"].result()
            backed, backed_parts = runs["bo"].result()
        p1db, position = pa.p1db(full)
        backoff = pa.at_output(backed, p1db - BACKOFF_DB)
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, tones.WindowError, KeyError) as error:
        print(f"efficiency run failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {context.corner}")
    print(f"p1db_ff_dbm = {p1db:.3f}")
    print(f"gain_ff_db = {full[0].gain_db:.3f}")
    report("ff_p1db", full, full_parts, position)
    report("bo_backoff", backed, backed_parts, backoff)
    return 0


if __name__ == "__main__":
    sys.exit(main())
