#!/usr/bin/env python3
"""Rollett K and |Delta| of (differential input, output) in both states, and a common-mode kick."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from pameas import bench, rawfile, sparams, spice  # noqa: E402

START = 1e8
STOP = 1e10
PER_DECADE = 50
PORTS = ["vp", "vn", "vo"]
KICK_AMPS = 5e-3
KICK_START = 2e-9
KICK_LENGTH = 1e-9
CARRIER = 2.4e9
DECAY = 20e-9


def two_port_deck(context, state, schematic):
    runs = []
    for driven in PORTS:
        alters = "\n".join(f"alter @{port}[acmag] = {1 if port == driven else 0}" for port in PORTS)
        runs.append(f"{alters}\nac dec {PER_DECADE} {START:.3e} {STOP:.3e}\nwrite {driven}.raw i(vp) i(vn) i(vo)")
    body = "\n".join(runs)
    return f"""stability {state}
{context.includes(schematic)}
{context.supplies(state)}
.option rshunt=1e12
vp inp 0 dc 0 ac 0
vn inn 0 dc 0 ac 0
vo out 0 dc 0 ac 0
xdut inp inn out en mode iref vddpa vdd 0 stepload_pa
.control
{body}
.endc
.end
"""


def two_port(context, state, schematic):
    name = f"{state}_{'schematic' if schematic else 'signed'}"
    context.run(name, two_port_deck(context, state, schematic))
    columns = []
    frequency = None
    for driven in PORTS:
        plot = rawfile.read_one(context.folder / name / f"{driven}.raw", "ac")
        if frequency is None:
            frequency = plot["frequency"].real
        elif not np.allclose(frequency, plot["frequency"].real):
            raise rawfile.RawFileError("AC runs differ in frequency")
        columns.append(np.stack([-plot[f"i({port})"] for port in PORTS], axis=1))
    y3 = np.stack(columns, axis=2)
    s = sparams.mixed_mode(y3)
    k, delta = sparams.rollett(s)
    return frequency, k, delta, s


def kick_deck(context, state):
    includes, body = bench.flat_top()
    pulse = f"pulse(0 {KICK_AMPS} {KICK_START} 50p 50p {KICK_LENGTH} 1)"
    stop = KICK_START + KICK_LENGTH + DECAY + 1e-9
    return f"""common-mode kick {state}
{context.includes()}
{includes}
{context.supplies(state)}
.option method=gear reltol=1e-4 rshunt=1e12
rsp INP 0 50
rsn INN 0 50
rload OUT 0 50
{body}
ikick_p 0 dp {pulse}
ikick_n 0 dn {pulse}
.save v(dp) v(dn)
.control
tran 2p {stop:.4e} 0 5p
write kick.raw
.endc
.end
"""


def kick(context, state):
    context.run(f"kick_{state}", kick_deck(context, state))
    plot = rawfile.read_one(context.folder / f"kick_{state}" / "kick.raw", "transient")
    time = plot["time"]
    common = (plot["v(dp)"] + plot["v(dn)"]) / 2
    rest = common[(time > KICK_START - 1e-9) & (time < KICK_START)]
    if rest.size == 0:
        raise rawfile.RawFileError("no samples before the kick")
    deviation = np.abs(common - rest.mean())
    end = KICK_START + KICK_LENGTH
    early = deviation[(time >= end) & (time <= end + 1e-9)].max()
    late = deviation[(time >= end + DECAY - 1e-9) & (time <= end + DECAY)].max()
    return 20 * math.log10(early / max(late, 1e-12))


def main():
    context = bench.context(__doc__)
    figures = {}
    try:
        for state in ("ff", "bo"):
            for schematic in (False, True):
                frequency, k, delta, s = two_port(context, state, schematic)
                suffix = f"_{state}" + ("_schematic" if schematic else "")
                figures[f"k_min{suffix}"] = float(k.min())
                figures[f"delta_max{suffix}"] = float(delta.max())
                if not schematic:
                    figures[f"return_loss_{state}_db"] = sparams.return_loss(frequency, s, CARRIER)
            figures[f"cm_decay_{state}_db"] = kick(context, state)
    except (spice.SimulationError, rawfile.RawFileError, ValueError, KeyError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        return 1
    figures["k_min"] = min(figures["k_min_ff"], figures["k_min_bo"])
    figures["delta_max"] = max(figures["delta_max_ff"], figures["delta_max_bo"])
    figures["k_min_schematic"] = min(figures["k_min_ff_schematic"], figures["k_min_bo_schematic"])
    figures["delta_max_schematic"] = max(figures["delta_max_ff_schematic"], figures["delta_max_bo_schematic"])
    figures["cm_decay_db"] = min(figures["cm_decay_ff_db"], figures["cm_decay_bo_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
