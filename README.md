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
     200 ohm    driver --[Cc]--+-- M1 (lv, CS) -- M3 (hv, CG) --+-- DP ==+  +----------------- OUT -- 50 ohm
 INN --+--[Cin]--+  (EN footer) |   Rb to VG_AB   gate caps, EN_B   |       |  | VDDPA   bank_secondary
                                |   rsil+cmim drain to gate         +  bank_primary (C, SW, C)   (C, SW, 8C)
                                +-- M2 ----------- M4 --------------+-- DN ==+
 IREF, EN, MODE -- bias -- VG_DRV, VG_AB, VG_CAS          EN, MODE -- ctrl -- EN_B, MODE_I, MODE_B (0 to VDDPA)
```

## Results

The figures below come from the whole sign-off run
`signoff run signoff/stepload_pa.toml` of revision 04478a2 in CI, on a clean
clone, with the drawn core as its extracted netlist (capacitance only, one
instance a schematic device, with the drawn buses' resistance at its ports)
and the other blocks as schematics. The model rows come from the model bench
of that run, fitted at each corner to its own transistor levels on the same
netlist. Bold figures miss their limit and stand in `signoff/pending`.
`doc/datasheet.rst` gives every figure with its run.

The model's IMD3 is not a figure of the circuit: on the transistors, two-tone
IMD3 at tt and ss_hot falls below 25 dBc, lower than the model's. That comes
from two-tone runs of the whole amplifier with the extracted core, which no
bench of the project makes (datasheet, Model).

| Figure | Unit | Limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| Output P1dB, FF | dBm | at least 15 | 18.18 | **13.99** | 16.90 | 18.88 | 20.57 |
| PAE at FF P1dB | % | at least 22 | **21.4** | **11.7** | **19.8** | **21.2** | 27.4 |
| PAE gain of BO at 4 dB below FF P1dB | points | at least 2.5 | 4.57 | 3.30 | 5.75 | 2.77 | 3.13 |
| BO compression there (negative: expansion) | dB | at most 1 | -2.08 | -1.45 | -1.65 | -2.16 | -1.84 |
| FF over BO at the top drive level (project row) | dB | at least 0 | 0.28 | **-1.66** | **-0.34** | 0.57 | 1.19 |
| Small-signal gain, FF, pins to OUT | dB |  | 12.56 | 9.96 | 13.31 | 12.19 | 15.05 |
| Input return loss at 2.4 GHz, FF / BO | dB |  | 7.7 / 7.8 | 7.5 / 7.6 | 7.5 / 7.5 | 8.1 / 8.2 | 7.9 / 8.0 |
| Rollett K, 0.1 to 10 GHz, both states, extracted |  | above 1 | 48 | 68 | 44 | 52 | 36 |
| Largest abs(Delta), both states, extracted |  | below 1 | 0.69 | 0.68 | 0.71 | 0.68 | 0.70 |
| Rollett K, schematic with wire loads |  | above 1 | 94 | 146 | 82 | 105 | 61 |
| Largest abs(Delta), schematic with wire loads |  | below 1 | 0.69 | 0.67 | 0.70 | 0.67 | 0.70 |
| Class-AB gates within 5 mV after EN rises | ns | at most 300 | 144 | 236 | 189 | 116 | 120 |
| Cascode gates within 5 mV after EN rises | ns | at most 300 | 144 | 174 | 187 | 112 | 120 |
| Supply current, EN low (ff_hot only) | uA | at most 2 |  |  |  | 0.46 |  |
| EN falling to supply current of 2 uA or less | ns |  | 404 | 649 | 462 | 367 | 261 |
| Largest supply current after EN falls over the quiescent current (project row) |  | at most 1.01 | 1.002 | 1.001 | 1.001 | 1.003 | 1.006 |
| Quiescent power, 20 mismatch samples (tt only) | mW | at most 80 | 62.2 to 69.9 |  |  |  |  |
| Replica loop phase margin, worse state (project row) | deg | at least 45 | 92.3 | 93.8 | 94.2 | 86.0 | 89.6 |
| Replica loop gain margin, worse state (project row) | dB | at least 10 | 18.1 | 18.7 | 16.5 | 19.8 | 17.7 |
| Cascode gates within 5 mV after a 1 us supply ramp (project row) | ns | at most 300 | 49.3 | 56.9 | 43.6 | 39.7 | 35.2 |
| Common-mode kick decay over 20 ns (project row) | dB | at least 40 | 120 | 117 | 120 | 121 | 122 |
| Lowest bank switch node at the top drive level (project row) | V | at least -0.3 | -0.203 | -0.110 | -0.175 | -0.216 | -0.298 |
| Lowest bank switch node through MODE steps under drive (project row) | V | at least -0.3 | -0.196 | -0.114 | -0.179 | -0.204 | **-0.348** |
| Output within 0.5 dB after MODE to BO, and back to FF | ns |  | 96, over 300 | 146, over 300 | 151, 198 | 67, 154 | 81, 175 |
| Output against its settled value 10 ns after drive starts (project row) | dB | within 0.5 | 0.02 | 0.29 | 0.21 | 0.15 | 0.16 |
| Drive start to output within 0.5 dB | ns |  | 8.7 | 10.3 | 9.5 | 7.4 | 7.0 |
| Peak device voltage over rating at 16 dBm of drive (stretch) |  | at most 1 | **1.68** | **1.79** | **1.82** | **1.69** | **1.64** |
| Model PAE error at 4 dB below FF P1dB, FF | points | at most 2 | 0.37 | 0.16 | 0.39 | 0.38 | 0.89 |
| Model PAE error at 4 dB below FF P1dB, BO | points | at most 2 | 0.13 | 0.05 | 0.10 | 0.02 | 0.23 |
| PAE gain of BO from the model (project row) | points | at least 2.5 | 4.80 | 3.51 | 6.04 | 3.12 | 3.78 |
| IMD3 of the model (not the circuit's), FF, tones 6 dB below FF P1dB (stretch) | dBc | at least 25 | 29.4 | 30.8 | 32.2 | 27.6 | 29.9 |

"Over 300" means the output still drifted over the last 50 ns of the 300 ns
that the MODE-step bench holds each state. The pa_core sign-off of the same
CI run (`signoff run -j 1 signoff/pa_core.toml`) ends in SIGNOFF OPEN: DRC
clean, LVS matched, its layout fault caught, the core's gain from 30 ohm a
side into the transformer 5.71, 3.80 and 7.47 dB in FF and 6.86, 6.09 and
7.38 dB in BO at tt, ss_hot and ff_cold (rows at least 3.5 and 5 dB), and its
area row (202,662 um2 against 120,000) pending. PAE at the FF P1dB misses at
four corners; at ss_hot it is out of reach on the specified transformer and
supplies (`doc/design_notes.rst`, PAE at the full-power P1dB).

![Drive sweep at tt](doc/drive_tt.png)

![PAE in back-off at tt](doc/backoff_tt.png)

![Wake-up at tt](doc/wake_tt.png)

The plots are drawn by `scripts/plot_curves.py` (`make plots`, which needs
matplotlib) from the whole sign-off run of revision 04478a2 at tt on the
extracted core: the drive sweep, the wake-up and the model's PAE in back-off.

The drive bench's two method checks (`make drive-checks`, schematic, tt) are
recorded in `doc/design_notes.rst`: a sweep level against the same level held
for 200 ns, and the trapezoid drive against a sine. They ran on revision
7dfbaf5, before the drawn cores.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | differential 2.4 GHz drive from 100 ohm, 200 ohm terminated on chip (return loss 7.5 to 8.2 dB), AC coupled |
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
| FF | 0 | off | on | 31.4 ohm, 14.4 mS capacitive | 10 mA a side at rest (class AB), 9.6 mA a side |
| BO | VDDPA | on | off | 51.8 ohm, 1.7 mS inductive | 0.8 and 0.75 of FF |

The drain load is the parallel resistance and susceptance of the core, the
transformer (1.36 nH a winding), the OUT bank and the 50 ohm load across the
drains at 2.4 GHz, from AC runs at tt on the extracted second core with the
stage biased, revision 88524c2 (design notes, load of the full-power state). The currents come
from the bias block's replica ratios.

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

The figures below come from the pa_core sign-off run of revision 04478a2 in CI
(`signoff run -j 1 signoff/pa_core.toml`), the wiring capacitance from
`make parasitics` and the path resistances that the script wrote.

| Figure | Value |
|---|---|
| Area | 202,662 um2, 401.2 by 505.1 um (the row allows 120,000, see the pending list) |
| DRC, kit's KLayout deck | 0 errors, 340 s on one thread |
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
| `make efficiency` | the supply power split element by element at the FF P1dB and at the BO back-off point, tt and ss_hot, extracted (two runs of two threads side by side, about 8 minutes) | design notes, datasheet |
| `make load-states` | both load states with the bias held at FF's currents, tt and ss_hot, extracted (about 20 minutes) | datasheet |
| `make parasitics` | the wiring capacitance of pa_core's gate, cascode source and drain nets from the extracted netlist | design notes |
| `make rating-drive` | the largest drive that keeps every device within its rating, every corner, extracted | datasheet |
| `make crossings` | every bench at the crossings of the specification's ranges | design notes |
| `make plots` | the README's and datasheet's plots from the last whole sign-off run | doc/*.png |

In CI at revision 554970e, `.ci/run` took 35 minutes on 8 cores on a clean
clone with an empty HOME, with nothing else running: the pa_core run about
12 minutes (its spec check 630 s), the stepload_pa run 19 minutes for its rows
(1116 s) and 5 minutes for its three planted faults. CPU time was not
measured. Revision 04478a2 changes only the model bench's own sweep; its CI
run shared the machine with `make rating-drive` and took longer. The extracted
core's netlist holds one instance a schematic device, so its benches run at
about 1.4 times the schematic's cost (design notes). At revision 0cd6b0b, with
every unit an instance of its own, it took 100 minutes.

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
