# stepload_pa

stepload_pa is a 2.4 GHz differential CMOS power amplifier in IHP SG13G2 for the
transmit path of a duty-cycled low-power radio. A resistor-loaded driver feeds a
cascode class-AB stage whose drains drive the primary of a lumped centre-tapped
transformer into 50 ohm. The MODE pin selects one of two load states. In the
full-power state (FF) a capacitor bank on the secondary sets a low drain load.
In the back-off state (BO) that bank is switched out and a bank across the
primary is switched in, so the drains see a higher load and swing closer to the
supply at 4 dB below FF P1dB (dynamic load modulation). BO also lowers the
driver and class-AB currents through the bias block.

```
 INP --+--[Cin]--+                 pa_core (drawn core)                                xfmr (lumped, k 0.8, Q 12)
     100 ohm    driver --[Cc]--+-- M1 (lv, CS) -- M3 (hv, CG) --+-- DP ==+  +----------------- OUT -- 50 ohm
 INN --+--[Cin]--+  (EN footer) |   Rb to VG_AB   gate caps, EN_B   |       |  | VDDPA   bank_secondary
                                |   rsil+cmim drain to gate         +  bank_primary (C, SW, C)   (C, SW, 8C)
                                +-- M2 ----------- M4 --------------+-- DN ==+
 IREF, EN, MODE -- bias -- VG_DRV, VG_AB, VG_CAS          EN, MODE -- ctrl -- EN_B, MODE_I, MODE_B (0 to VDDPA)
```

## Results

The figures below come from the whole sign-off run
`signoff run signoff/stepload_pa.toml` of revision 3cabf86 in CI, on a clean
clone, with the drawn core as its extracted netlist (capacitance only, with the
drawn buses' resistance at its ports) and the other blocks as schematics. The
cells and layout of the current revision are those of that run. The model
rows come from the model bench of revision 7423c65 at each corner on the same
extracted netlist (`python3 benches/model.py --corner CORNER --core
build/layout/pa_core_merged.spice`). The disable timing and the largest drive
within the ratings come from `benches/disable.sp` and `scripts/rating_drive.py`
of revision 8b8f3d4 on the same netlist (run D of the datasheet), and the
current burst after EN falls from the disable deck of revision f253c7c (run F). Bold figures
miss their limit and stand in `signoff/pending`. `doc/datasheet.rst` gives
every figure with its run.

| Figure | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| Output P1dB, FF | dBm | at least 15 | 16.98 | **12.40** | 15.44 | 17.99 | 20.06 |
| PAE at FF P1dB | % | at least 22 | **14.1** | **5.5** | **12.8** | **14.6** | 22.6 |
| PAE gain of BO at 4 dB below FF P1dB | points | at least 2.5 | 4.08 | 2.61 | 4.75 | 2.83 | 3.78 |
| BO compression there (negative: expansion) | dB | at most 1 | -2.43 | -1.46 | -2.14 | -2.56 | -2.65 |
| FF over BO at the top drive level (project row) | dB | at least 0 | **-0.62** | **-2.61** | **-1.49** | **-0.06** | 0.73 |
| Rollett K, 0.1 to 10 GHz, both states, extracted |  | above 1 | 106 | 150 | 93 | 122 | 82 |
| Largest abs(Delta), both states, extracted |  | below 1 | 0.63 | 0.62 | 0.65 | 0.61 | 0.64 |
| Rollett K, schematic with wire loads |  | above 1 | 172 | 250 | 146 | 195 | 111 |
| Largest abs(Delta), schematic with wire loads |  | below 1 | 0.62 | 0.61 | 0.64 | 0.60 | 0.63 |
| Class-AB gates within 5 mV after EN rises | ns | at most 300 | 154 | 185 | 200 | 127 | 128 |
| Cascode gates within 5 mV after EN rises | ns | at most 300 | 151 | 182 | 195 | 116 | 125 |
| Supply current, EN low (ff_hot only) | uA | at most 2 |  |  |  | 0.73 |  |
| EN falling to supply current of 2 uA or less (datasheet) | ns |  | 397 |  |  | 361 |  |
| Peak supply current after EN falls, FF (datasheet run F) | mA |  | 183.6 |  |  | 172.1 |  |
| Quiescent power, 20 mismatch samples (tt only) | mW | at most 80 | 59.7 to 66.5 |  |  |  |  |
| Replica loop phase margin, worse state (project row) | deg | at least 45 | 73.9 | 73.9 | 84.2 | 64.9 | 73.1 |
| Replica loop gain margin, worse state (project row) | dB | at least 10 | 17.7 | 18.4 | 15.8 | 19.2 | 16.9 |
| Cascode gates within 5 mV after a 1 us supply ramp (project row) | ns | at most 300 | 51.8 | 64.0 | 50.0 | 42.2 | 37.3 |
| Common-mode kick decay over 20 ns (project row) | dB | at least 40 | 113 | 107 | 113 | 115 | 115 |
| Lowest bank switch node at the top drive level (project row) | V | at least -0.3 | -0.115 | -0.077 | -0.087 | -0.147 | -0.178 |
| Peak device voltage over rating at 16 dBm of drive (stretch) |  | at most 1 | **1.36** | **1.44** | **1.48** | **1.39** | **1.35** |
| Largest drive with every device within its rating (datasheet) | dBm |  | 12 | 11 | 11 | 11 | 11 |
| Model PAE error at 4 dB below FF P1dB, FF | points | at most 2 | 0.04 | 0.00 | 0.07 | 0.00 | 0.24 |
| Model PAE error at 4 dB below FF P1dB, BO | points | at most 2 | 0.05 | 0.04 | 0.07 | 0.01 | 0.10 |
| PAE gain of BO from the model (project row) | points | at least 2.5 | 4.17 | 2.66 | 4.90 | 2.85 | 4.13 |
| IMD3 from the model, FF, tones 6 dB below FF P1dB (stretch) | dBc | at least 25 | **23.8** | 25.2 | 26.4 | **22.6** | **23.8** |

The class-AB gates settle within 5 mV by the end of the supply ramp at every
corner, and both gate lines end within 1 uV of copies enabled on steady
supplies. The drawn core's wiring capacitance on M1's gate nets costs about
4 dB of gain against the schematic, which is why PAE at P1dB is far below the
schematic's 24.7% at tt (revision 7dfbaf5); the design notes give the analysis and the pending
list the next layout change. `signoff run -j 1 signoff/pa_core.toml` ends in
SIGNOFF OPEN: DRC clean, LVS matched, and its area row (213,220 um2 against
120,000) pending.

![Drive sweep at tt](doc/drive_tt.png)

![PAE in back-off at tt](doc/backoff_tt.png)

![Wake-up at tt](doc/wake_tt.png)

The plots are drawn by `scripts/plot_curves.py` (`make plots`, which needs
matplotlib): the drive sweep and the wake-up from the whole sign-off run of
revision 3cabf86 at tt on the extracted core, and PAE in back-off from the
model bench of revision 7423c65 at tt.

The drive bench's two method checks (`make drive-checks`, schematic, tt) are
recorded in `doc/design_notes.rst`: a sweep level against the same level held
for 200 ns, and the trapezoid drive against a sine.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | differential 2.4 GHz drive, 100 ohm terminated on chip, AC coupled |
| OUT | output | transformer secondary, single-ended into 50 ohm |
| EN | input | enable, 0 to VDDPA; low cuts every branch and pulls the gate lines to GND |
| MODE | input | load state, 0 to VDDPA; low is FF, high is BO |
| IREF | input | 50 uA reference current, sunk to GND whether EN is high or low |
| VDDPA | supply | 1.62 to 1.98 V, transformer centre tap, bias and control |
| VDD | supply | 1.08 to 1.32 V, driver |
| GND | ground | |

## Load states

| State | MODE | bank_primary | bank_secondary | Drain load at 2.4 GHz | Driver, class-AB current |
|---|---|---|---|---|---|
| FF | 0 | off | on | 32.1 ohm | 10 mA a side at rest (class AB), 9.6 mA a side |
| BO | VDDPA | on | off | 53.3 ohm | 0.8 and 0.75 of FF |

The drain load is the parallel resistance of what the transformer (1.19 nH a
winding), the OUT bank and the 50 ohm load present across the drains at
2.4 GHz, from the model bench's two AC runs at tt on the extracted core
(revision 7423c65). The currents come from the bias block's replica ratios.

## Drawn core

pa_core is drawn by `layout/draw_core.py` (`make layout`). The script reads
every device size from `cells/power_stage.sp`, `cells/bank_primary.sp` and
`cells/bank_secondary.sp`, draws each device with the kit's PCells and places
and wires them with gdstk into `build/layout/pa_core.gds`, so the layout
follows the schematic when sizes change. `signoff run -j 1
signoff/pa_core.toml` checks its DRC, LVS and extraction and runs its own
bench (the core's gain in both states), and `signoff/stepload_pa.toml`
simulates the core from its extracted netlist (capacitance only).

![pa_core layout](doc/layout.png)

Each half of the power stage is one block on its own side of the centre line,
mirrored about it: ten rows, each with a 40-finger M1 at the inner end and an
80-finger M3 beside it. Pairs of rows share a gate strap, and the cascode
source halves of neighbouring rows face each other across a substrate tie, so
M1's gate comb is short and no other net runs over a cascode source strap.
M1's sources rise to a TopMetal1 sheet a side, joined across the centre line
by TopMetal2 strips, and M3's drains rise to TopMetal2 strips into a drain
trunk at each side that runs up to DP and DN at the top edge. The input and
cascode gate caps lie below the stage, with the cross-gate and class-AB caps
along the bottom edge over the bias wires, and the channel between them holds
Rb, the stabiliser and the cascode gate's feed. bank_primary's switch sits on
the centre line above the stage between its two caps, bank_secondary above
it, and bank_secondary's four ground-side caps at the sides. A TopMetal1 ring
carries VSS.

The figures below come from the pa_core sign-off run of revision @REV@ in CI
(`signoff run -j 1 signoff/pa_core.toml`), the wiring capacitance from
`make parasitics` and the path resistances that the script wrote.

| Figure | Value |
|---|---|
| Area | 202,646 um2, 401.2 by 505.1 um (the row allows 120,000, see the pending list) |
| DRC, kit's KLayout deck | 0 errors, @DRC_S@ s on one thread |
| LVS | match |
| Wiring on each M1 gate net | 203 fF (target 300), 9.9 fF gate to gate (target 30) |
| Wiring on each cascode source node | 1014 fF (target 500) |
| Wiring on each drain | 789 fF (target 500) |
| Drain path, DP and DN | 0.109 ohm each |
| Source path | 0.042 ohm |
| Ground path | 0.015 ohm |

Only capacitance is extracted, so the script also writes the path resistances
of the drawn buses to `cells/pa_core_paths.sp`, and the top level puts them in
series at the core's DP, DN and VSS ports. Each is the resistance of the
drawn stripes, cuts, strips and trunks (the kit's sheet and cut resistances)
with a third of each uniformly fed run, so it dissipates about what the
distributed bus does. The script prints each bus's rating against the 130 mA
peak a side. The cascode's and M1's Metal1 stripes are above their rating at
the peak and within it for the average current (design notes, second drawn
core).

Magic extracts every finger as its own device. `make extract` therefore runs
`signoff extract` and `scripts/merge_fingers.py`, which rebuilds each
schematic device from its drawn fingers, joins its copies into one instance
with `m` and keeps every extracted capacitor, and signoff simulates that
netlist after matching it against the schematic.

## Use

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with NumPy, pytest, gdstk, the klayout module and matplotlib, GNU
make, and `signoff`, the sign-off command installed on the machine. Only the
last line `SIGNOFF PASS` of `signoff run` means signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Install the Python packages:

    make setup

Run the measurement tests (this installs NumPy and pytest itself, so it works
before or after `make setup`):

    make test

Build, test and sign off as CI does (this installs make and the Python
packages first):

    bash .ci/run

`make all` writes the gm/ID tables to `build/gmid/`, compiles the model
(`make model`), draws pa_core (`make layout`) and extracts it with its fingers
and copies merged (`make extract`). One bench at one corner runs with
`signoff sim signoff/stepload_pa.toml drive --corner tt`.

Longer jobs run outside CI, and their results are kept in the docs:

| Target | Runs | Results in |
|---|---|---|
| `make drive-checks` | the drive bench's method checks at tt, schematic | design notes |
| `make efficiency` | the supply power split at the FF P1dB, tt and ss_hot, schematic and extracted (four runs side by side, about 21 minutes on 8 cores) | design notes |
| `make load-states` | both load states with the bias held at FF's currents, tt and ss_hot, extracted (about 20 minutes) | datasheet |
| `make parasitics` | the wiring capacitance of pa_core's gate, cascode source and drain nets from the extracted netlist | design notes |
| `make rating-drive` | the largest drive that keeps every device within its rating, every corner, extracted | datasheet |
| `make crossings` | every bench at the crossings of the specification's ranges | design notes |
| `make plots` | the README's and datasheet's plots from the last whole sign-off run | doc/*.png |

In CI at revision 0cd6b0b, `.ci/run` took 100 minutes on 8 cores. The
stepload_pa run took 62 minutes for its rows, mostly in the drive bench and
the model bench on the extracted core (two single-threaded ngspice runs a
bench and corner, 17 to 30 minutes each under load), and 32 minutes for its two
planted faults, because the mode-line fault runs the model bench again at every
corner. The pa_core run took about 6 minutes.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one block a file: driver, power_stage, bank_primary, bank_secondary, pa_core, bias, ctrl, xfmr, wire_loads, stepload_pa; pa_core_paths.sp is written by the layout script |
| layout/ | the drawing script of pa_core and the script of its picture (`make layout-picture`) |
| model/ | the Verilog-A model of the whole amplifier |
| benches/ | ngspice decks (wake, power-up, sleep, quiescent, stress, disable, MODE step, the core's gain) and command benches (drive, stability, replica loop gain, model) |
| scripts/ | gm/ID sweep, the model's fit, drive method checks, efficiency split, load-state sweep, rating-limited drive, crossings, plots, the finger merge of the extraction, its wiring capacitance, and the measurement package `pameas` |
| tests/ | measurement tests, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and plots |

## References

The technique follows two documents, both in Korean, cited here in translation:
"Variable Matching Circuit Design for Dynamic Load Modulation of a CMOS Power
Amplifier" (sections 2-1 to 2-4 for the switched-capacitor transformer load) and
"Dual Mode Power Amplifier for WiBro and Wireless LAN Using Drain Bias
Switching" (section II-1 for the PAE definition).
