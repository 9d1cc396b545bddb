#!/usr/bin/env python3
"""Where the supply power goes at the full-power P1dB: driver, stage and bias DC, drain RF power, network loss."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
from pameas import bench, pa, rawfile, spice, tones  # noqa: E402

# (instance, net on its far side from the supply or core, meter name)
METERS = [("xw_vdd", "vdd_driver", "driver"), ("xw_tap", "vdd_tap", "tap"),
          ("xr_dp", "core_dp", "dp"), ("xr_dn", "core_dn", "dn")]


def metered_top():
    """The top level's body with a 0 V meter in the driver supply, the transformer tap and each drain."""
    includes, body = bench.flat_top()
    for instance, net, name in METERS:
        pattern = rf"^({instance}\s(?:\S+\s)*?){net}(\s)"
        body, count = re.subn(pattern, rf"\1{net}_meter\2", body, count=1, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"no net {net} on {instance} in the top level")
        if name in ("dp", "dn"):
            body += f"\nvmeter_{name} {net} {net}_meter 0"
        else:
            body += f"\nvmeter_{name} {net}_meter {net} 0"
    return includes, body


def deck(context, source, stop):
    includes, body = metered_top()
    return f"""efficiency ff
{context.includes()}
{includes}
.option method=gear reltol=1e-4 rshunt=1e12
{context.supplies('ff').replace('vvddpa vddpa', 'vvddpa VDDPA').replace('vvdd vdd', 'vvdd VDD')}
{source}
rsp source_p sense_p {drive.SOURCE_OHM}
rsn source_n sense_n {drive.SOURCE_OHM}
vmp sense_p INP 0
vmn sense_n INN 0
rload OUT 0 {drive.LOAD_OHM}
* top level, flattened
{body.replace(' EN ', ' en ').replace(' MODE ', ' mode ').replace(' IREF ', ' iref ')}
.save v(OUT) v(INP) v(INN) i(vmp) i(vmn) v(VDDPA) i(vvddpa) v(VDD) i(vvdd) v(iref)
+ i(vmeter_driver) i(vmeter_tap) v(core_dp) v(core_dn) i(vmeter_dp) i(vmeter_dn)
.control
tran {drive.MAX_STEP / 4:.3e} {stop:.6e} 0 {drive.MAX_STEP:.3e}
write efficiency.raw
.endc
.end
"""


def split(plot, start):
    """DC powers and drain RF power over one window, in watts."""
    time = plot["time"]

    def fit(name):
        return tones.fit(time, plot[name], drive.FREQUENCY, start, drive.WINDOW)

    vddpa = fit("v(VDDPA)")[0]
    vdd = fit("v(VDD)")[0]
    total_vddpa = -vddpa * fit("i(vvddpa)")[0]
    total_vdd = -vdd * fit("i(vvdd)")[0]
    driver = vdd * fit("i(vmeter_driver)")[0]
    stage = vddpa * fit("i(vmeter_tap)")[0]
    iref = 50e-6 * fit("v(iref)")[0]
    drains = 0.0
    for side in ("dp", "dn"):
        _, v = fit(f"v(core_{side})")
        _, i = fit(f"i(vmeter_{side})")
        drains += tones.power(0.0, v, 0.0, i)
    return {"driver": driver, "stage": stage, "bias": total_vddpa - stage + total_vdd - driver + iref,
            "drains": drains}


def main():
    context = bench.context(__doc__)
    levels_dbm = [drive.FIRST_DBM + drive.STEP_DB * k for k in range(drive.LEVELS)]
    points, stop = drive.trapezoid(levels_dbm)
    try:
        context.run("efficiency", deck(context, drive.trapezoid_sources(points), stop))
        plot = rawfile.read_one(context.folder / "efficiency" / "efficiency.raw", "transient")
        wave = {name: (plot["time"], plot[name]) for name in
                ["v(OUT)", "v(INP)", "v(INN)", "i(vmp)", "i(vmn)", "v(VDDPA)", "v(VDD)", "v(iref)"]}
        wave["i_vddpa"] = (plot["time"], -plot["i(vvddpa)"])
        wave["i_vdd"] = (plot["time"], -plot["i(vvdd)"])
        wave["i_iref"] = (plot["time"], 50e-6 + 0 * plot["time"])
        length = drive.CYCLES_PER_LEVEL * drive.PERIOD
        starts = [index * length + drive.SETTLE for index in range(len(levels_dbm))]
        levels = [pa.measure_level(wave, drive.FREQUENCY, start, drive.WINDOW, drive.LOAD_OHM, "v(OUT)",
                                   [("v(INP)", "i(vmp)"), ("v(INN)", "i(vmn)")],
                                   [("v(VDDPA)", "i_vddpa"), ("v(VDD)", "i_vdd"), ("v(iref)", "i_iref")])
                  for start in starts]
        p1db, position = pa.p1db(levels)
        parts = [split(plot, start) for start in starts]
    except (spice.SimulationError, rawfile.RawFileError, pa.MeasureError, tones.WindowError, KeyError) as error:
        print(f"efficiency run failed: {error}", file=sys.stderr)
        return 1

    def at(values):
        return pa.at(position, values) * 1e3

    pout = at([level.pout for level in levels])
    pin = at([level.pin for level in levels])
    pdc = at([level.pdc for level in levels])
    drains = at([part["drains"] for part in parts])
    print(f"corner = {context.corner}")
    print(f"p1db_ff_dbm = {p1db:.3f}")
    print(f"gain_ff_db = {levels[0].gain_db:.3f}")
    print(f"pdc_driver_mw = {at([part['driver'] for part in parts]):.2f}")
    print(f"pdc_stage_mw = {at([part['stage'] for part in parts]):.2f}")
    print(f"pdc_bias_mw = {at([part['bias'] for part in parts]):.2f}")
    print(f"pdc_total_mw = {pdc:.2f}")
    print(f"p_drains_mw = {drains:.2f}")
    print(f"network_loss_mw = {drains - pout:.2f}")
    print(f"pout_mw = {pout:.2f}")
    print(f"pin_mw = {pin:.2f}")
    print(f"pae_pct = {100 * (pout - pin) / pdc:.2f}")
    print(f"stage_drain_efficiency_pct = {100 * drains / at([part['stage'] for part in parts]):.2f}")
    print(f"network_efficiency_pct = {100 * pout / drains:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
