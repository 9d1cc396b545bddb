stepload_pa datasheet
=====================

stepload_pa is a 2.4 GHz differential CMOS power amplifier in IHP SG13G2 for
the transmit path of a duty-cycled low-power radio. A resistor-loaded class-AB
driver feeds a cascode class-AB stage (sg13_lv common source, sg13_hv common
gate), whose drains drive the primary of a lumped centre-tapped transformer
into a 50 ohm load. The MODE pin selects one of two load states. In the
full-power state (FF) a capacitor bank on the secondary sets a low drain load.
In the back-off state (BO) that bank is switched out and a bank across the
primary is switched in, so the drains see a higher load and swing closer to
the supply below full power (dynamic load modulation). BO also lowers the
driver and class-AB bias currents. A replica bias sets the class-AB and
cascode gate voltages from a 50 uA reference current and charges the gate
lines through a gated path when EN rises.

::

   INP --+--[Cin]--+                 pa_core (drawn core)                                xfmr (lumped, k 0.8, Q 12)
       100 ohm    driver --[Cc]--+-- M1 (lv, CS) -- M3 (hv, CG) --+-- DP ==+  +----------------- OUT -- 50 ohm
   INN --+--[Cin]--+  (EN footer) |   Rb to VG_AB   gate caps, EN_B   |       |  | VDDPA   bank_secondary
                                  |   rsil+cmim drain to gate         +  bank_primary (C, SW, C)   (C, SW, 8C)
                                  +-- M2 ----------- M4 --------------+-- DN ==+
   IREF, EN, MODE -- bias -- VG_DRV, VG_AB, VG_CAS          EN, MODE -- ctrl -- EN_B, MODE_I, MODE_B (0 to VDDPA)

The drawn core (pa_core) holds the power stage and both banks. The
transformer is not drawn: it is the lumped part of the specification (k 0.8,
Q 12 a winding at 2.4 GHz, 1.19 nH a winding as built).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - INP, INN
     - input
     - 2.4 GHz from 100 ohm, at most 11 dBm available to stay within the
       device ratings (see Maximum drive)
     - differential drive, terminated on chip in 100 ohm, AC coupled
   * - OUT
     - output
     - 50 ohm load
     - transformer secondary, single-ended
   * - EN
     - input
     - 0 or VDDPA
     - enable; low cuts every branch and pulls the gate lines to GND
   * - MODE
     - input
     - 0 (FF) or VDDPA (BO)
     - load state
   * - IREF
     - input
     - 50 uA sunk to GND
     - reference current, drawn whether EN is high or low
   * - VDDPA
     - supply
     - 1.62 to 1.98 V
     - transformer centre tap, bias and control
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - driver
   * - GND
     - ground
     -
     -

EN and MODE swing between 0 and VDDPA and drive only sg13_hv gates. The
junction temperature range is -40 to 85 C.

Corners
-------

Every figure below names its corner. Passive corners follow the process (wcs
with ss, bcs with ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDPA (V)
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.80
     - 1.20
     - 27
   * - ss_hot
     - ss
     - 1.62
     - 1.08
     - 85
   * - ss_cold
     - ss
     - 1.62
     - 1.08
     - -40
   * - ff_hot
     - ff
     - 1.98
     - 1.32
     - 85
   * - ff_cold
     - ff
     - 1.98
     - 1.32
     - -40

Load states
-----------

.. list-table::
   :header-rows: 1

   * - State
     - MODE
     - bank_primary
     - bank_secondary
     - Drain load at 2.4 GHz (tt)
     - Driver and class-AB rest current
   * - FF
     - 0
     - off
     - on
     - 32.1 ohm
     - 10 mA and 9.6 mA a side
   * - BO
     - VDDPA
     - on
     - off
     - 53.3 ohm
     - 0.8 and 0.75 of FF

The drain load is the parallel resistance of what the transformer, the OUT
bank and the 50 ohm load present across the drains at 2.4 GHz, from the model
bench's two AC runs at tt on the extracted core, stage biased (run B). The primary bank's switch rests at 0.9 VDDPA in FF and
0.1 VDDPA in BO through an rhigh divider between the two mode lines, and that
level takes about 10 us to follow a change of MODE.

Sources of the figures
----------------------

Each figure comes from one of the runs below and says whether it was taken on
the extracted core, the schematic or the model. In every run the drawn core is
its extracted netlist (capacitance only, the drawn buses' resistance at its
ports) and the driver, bias and control blocks are schematics with estimated
wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - Content
   * - A
     - Whole sign-off run ``signoff run signoff/stepload_pa.toml`` of revision
       3cabf86 in CI, on a clean clone. Its cells and layout are those of the
       current revision, so its figures stand.
   * - B
     - Model bench of revision 7423c65 at every corner,
       ``python3 benches/model.py --corner CORNER --core
       build/layout/pa_core_merged.spice``, which simulates the netlist that
       ``signoff sim signoff/stepload_pa.toml model`` simulates.
   * - C
     - ``make load-states`` (``scripts/load_states.py``) of revision 171b9d6,
       tt and ss_hot.
   * - D
     - ``benches/disable.sp`` at tt and ff_hot and ``scripts/rating_drive.py``
       at every corner, on the extracted core, run with the files committed in
       revision 8b8f3d4 and the cells and layout of run A. ``make disable`` and
       ``make rating-drive`` repeat them.
   * - E
     - pa_core sign-off run ``signoff run -j 1 signoff/pa_core.toml`` of
       revision 31e75ef (layout unchanged since).
   * - F
     - ``make disable`` with ``benches/disable.sp`` of revision f253c7c, which
       adds the current before and after the EN edge to run D's deck, at tt
       and ff_hot on the cells and layout of run A. Its disable times repeat
       run D's.

RF performance
--------------

Drive figures come from a 2.4 GHz trapezoid (50 ps edges) from 100 ohm, in
1 dB steps from -8 to 16 dBm available, each level settled for 5 ns and
measured over the next 2 ns. PAE is (Pout - Pin) / Pdc, where Pin is the power
delivered into the input pins and Pdc the DC power of VDDPA, VDD and the IREF
pin. P1dB is the output power where the gain has fallen 1 dB below its value
at the lowest level. The back-off point lies 4 dB of output power below the FF
P1dB, in each state. Figures in bold miss the specification's limit.

.. list-table:: Extracted core, run A
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - FF P1dB (dBm)
     - at least 15
     - 16.98
     - **12.40**
     - 15.44
     - 17.99
     - 20.06
   * - PAE at FF P1dB (%)
     - at least 22
     - **14.1**
     - **5.5**
     - **12.8**
     - **14.6**
     - 22.6
   * - BO P1dB (dBm)
     -
     - 17.84
     - 15.47
     - 17.27
     - 18.24
     - 19.42
   * - PAE at BO P1dB (%)
     -
     - 21.1
     - 15.0
     - 24.7
     - 17.5
     - 24.0
   * - FF gain at -8 dBm (dB)
     -
     - 7.04
     - 4.40
     - 7.64
     - 6.85
     - 9.74
   * - BO gain at -8 dBm (dB)
     -
     - 7.89
     - 5.86
     - 9.19
     - 6.76
     - 9.72
   * - FF PAE at the back-off point (%)
     -
     - 9.6
     - 4.0
     - 8.3
     - 10.3
     - 15.7
   * - BO PAE at the back-off point (%)
     -
     - 13.7
     - 6.7
     - 13.0
     - 13.2
     - 19.5
   * - PAE gain of BO (points)
     - at least 2.5
     - 4.08
     - 2.61
     - 4.75
     - 2.83
     - 3.78
   * - BO compression at the back-off point (dB, negative is expansion)
     - below 1
     - -2.43
     - -1.46
     - -2.14
     - -2.56
     - -2.65
   * - FF output less BO output at 16 dBm of drive (dB)
     - at least 0 (project)
     - **-0.62**
     - **-2.61**
     - **-1.49**
     - **-0.06**
     - 0.73

BO's P1dB and its PAE there are read with the drive bench's own P1dB rule
from the BO levels (``bo.csv``) of the drive runs in the CI run of revision
0cd6b0b. Its cells and layout are run A's, and its FF P1dB, PAE at P1dB and
FF-over-BO figures equal run A's at every corner. The gain of both states
rises by about 2 dB with drive before it compresses,
as class AB does. At every corner but ff_cold BO delivers more output than FF
at the top drive level, because the gate nets' wiring capacitance leaves FF
drive-limited on the drawn core (design notes, drawn core against the
schematic).

Load states without the current steps
-------------------------------------

BO lowers the driver and class-AB currents as well as raising the load. The
variant of the drive sweep in ``make load-states`` holds the bias block's mode
input at its FF level in both states, so the banks alone make the difference.

.. list-table:: Extracted core, runs A and C
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - PAE gain of BO, with the current steps (points)
     - 4.08
     - 2.61
   * - PAE gain of BO, load states alone (points)
     - 4.57
     - 3.16
   * - BO compression at the back-off point, load states alone (dB)
     - -1.51
     - -0.94

On the drawn core the current steps cost about 0.5 point at the back-off
point. At tt they lower BO's gain at -8 dBm from 10.8 to 7.9 dB, so BO needs
more input power at the back-off point.

Model
-----

``model/stepload_pa.va`` is a behavioural model of the whole amplifier for
runs that are too long for the transistors, such as two-tone IMD3 and PAE in
back-off steps. OpenVAF compiles it (``make model``), and ngspice loads it
with ``pre_osdi``. It uses no time-domain function. Each side is a memoryless
cubic transconductor driven by half the differential input voltage v, and the
two sides drive the same transformer (``cells/xfmr.sp``) through each state's
loads. MODE above VDDPA/2 selects BO's parameter set.

.. list-table::
   :header-rows: 1

   * - Term
     - Parameters (suffix _ff or _bo)
     - Unit
   * - Drain current a side, i0 + gm1 v + gm2 v\ :sup:`2` + gm3 v\ :sup:`3`, the other side at -v
     - i0, gm1, gm2, gm3
     - A, A/V, A/V\ :sup:`2`, A/V\ :sup:`3`
   * - VDDPA current beside the drains, kpa abs(v)
     - kpa
     - A/V
   * - VDD current, idd0 + kdd1 abs(v) + kdd2 v\ :sup:`2`
     - idd0, kdd1, kdd2
     - A, A/V, A/V\ :sup:`2`
   * - Each input pin to ground
     - gin, cin
     - S, F
   * - Across the drains (devices, wiring, bank_primary)
     - gd, cd
     - S, F
   * - OUT to ground, in series (bank_secondary and its switch)
     - rb, cb
     - ohm, F
   * - IREF pin
     - riref (both states)
     - ohm

The model bench (``benches/model.py``) fits the model at each corner. It runs
the transistors in each state with the drive bench's own levels (1 dB steps
from -8 dBm, up to 13 dBm in FF and 7 dBm in BO), after one undriven level
that gives the quiescent currents, and two single-frequency AC runs at the
transformer's ports give the core's own admittance at the drains and at OUT.
``scripts/fit_model.py`` then takes gm1 and gm3 from the output carrier, gm2
and kpa from the rise of the VDDPA current, kdd1 and kdd2 from the rise of
the VDD current, and the input admittance, each weighted around the back-off
point (1.5 dB of output power). The bench runs the model with the same drive
and compares PAE at the back-off point, then runs two tones 5 MHz apart with
each tone 6 dB below the FF P1dB at the output.

.. list-table:: Model against the extracted core, run B
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - FF P1dB in the model bench's own levels (dBm)
     -
     - 16.98
     - 12.40
     - 15.44
     - 17.99
     - 20.06
   * - FF PAE at the back-off point, transistors (%)
     -
     - 9.59
     - 4.04
     - 8.29
     - 10.32
     - 15.74
   * - FF PAE at the back-off point, model (%)
     -
     - 9.55
     - 4.04
     - 8.21
     - 10.32
     - 15.49
   * - FF model error (points)
     - at most 2
     - 0.04
     - 0.00
     - 0.07
     - 0.00
     - 0.24
   * - BO PAE at the back-off point, transistors (%)
     -
     - 13.67
     - 6.65
     - 13.04
     - 13.15
     - 19.52
   * - BO PAE at the back-off point, model (%)
     -
     - 13.72
     - 6.70
     - 13.11
     - 13.17
     - 19.62
   * - BO model error (points)
     - at most 2
     - 0.05
     - 0.04
     - 0.07
     - 0.01
     - 0.10
   * - PAE gain of BO, model (points)
     - at least 2.5 (project)
     - 4.17
     - 2.66
     - 4.90
     - 2.85
     - 4.13
   * - IMD3, FF, each tone 6 dB below the FF P1dB (dBc)
     - at least 25 (stretch)
     - **23.8**
     - 25.2
     - 26.4
     - **22.6**
     - **23.8**
   * - IMD3, BO, at the same tone power (dBc)
     -
     - 66.9
     - 37.8
     - 38.9
     - 43.7
     - 21.1

The FF P1dB of the model bench's own levels equals that of the drive bench
(run A). IMD3 is the weaker of the two third-order products against the mean
of the two tones. The bench sets each state's tone power to within 0.05 dB
of its target.

PAE at each 2 dB step below the FF P1dB, in %, from the model, with the
transistor levels' own figure in parentheses where the sweep reaches it
(run B):

.. list-table:: FF
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 16.3 (14.1)
     - 6.7 (5.5)
     - 15.0 (12.8)
     - 16.3 (14.6)
     - 26.1 (22.5)
   * - 2
     - 12.9 (12.6)
     - 5.4 (5.4)
     - 11.2 (11.0)
     - 13.7 (13.4)
     - 20.6 (19.9)
   * - 4
     - 9.6 (9.6)
     - 4.0 (4.0)
     - 8.2 (8.3)
     - 10.3 (10.3)
     - 15.5 (15.7)
   * - 6
     - 7.0 (7.2)
     - 2.9 (3.0)
     - 5.9 (6.2)
     - 7.6 (7.8)
     - 11.4 (12.1)
   * - 8
     - 5.0 (5.3)
     - 2.1 (2.2)
     - 4.2 (4.6)
     - 5.5 (5.7)
     - 8.3 (9.0)
   * - 10
     - 3.5 (3.9)
     - 1.4 (1.6)
     - 3.0 (3.4)
     - 3.9 (4.1)
     - 6.0 (6.7)

.. list-table:: BO
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 22.3
     - 11.8 (12.1)
     - 22.1 (22.3)
     - 20.5
     - 
   * - 2
     - 17.8 (17.8)
     - 9.0 (9.0)
     - 17.2 (17.2)
     - 16.7 (16.6)
     - 23.3 (23.2)
   * - 4
     - 13.7 (13.7)
     - 6.7 (6.7)
     - 13.1 (13.0)
     - 13.2 (13.2)
     - 19.6 (19.5)
   * - 6
     - 10.3 (10.2)
     - 4.8 (4.9)
     - 9.7 (9.7)
     - 10.0 (9.9)
     - 15.5 (15.5)
   * - 8
     - 7.5 (7.5)
     - 3.4 (3.5)
     - 7.0 (7.1)
     - 7.4 (7.3)
     - 11.7 (11.7)
   * - 10
     - 5.4 (5.4)
     - 2.4 (2.4)
     - 4.9 (5.1)
     - 5.4 (5.3)
     - 8.5 (8.6)

A cubic cannot follow class AB over the whole sweep: the gain of both states
rises by about 2 dB before it compresses. Fitted at the back-off point, the
model stays within 0.7 point of the transistors from 2 to 10 dB below P1dB,
and overestimates PAE at P1dB by 1 to 4 points.

Maximum drive
-------------

The stress bench's drive (a continuous trapezoid into both states) was
repeated at lower source levels to find the largest available drive at which
every device's peak terminal voltage stays within the kit's operating rating
(``make rating-drive``, run D): 2 dB steps down from 16 dBm, then 1 dB steps.
The ratings are those of the SG13G2 Process Specification, sections 2.1, 2.2,
2.4 and 2.5 (1.65 V for sg13_lv, 3.3 V for sg13_hv). At every corner the
driver's input pair sets the limit, not the power stage.

.. list-table:: Extracted core, run D
   :header-rows: 1

   * - Corner
     - Largest drive within rating (dBm)
     - Peak over rating there
     - Worst device and terminal pair
   * - tt
     - 12
     - 0.989
     - driver input device, gate to drain (BO)
   * - ss_hot
     - 11
     - 0.960
     - driver input device, gate to source (FF)
   * - ss_cold
     - 11
     - 0.994
     - driver input device, gate to source (FF)
   * - ff_hot
     - 11
     - 0.994
     - driver input device, gate to drain (BO)
   * - ff_cold
     - 11
     - 0.954
     - driver input device, gate to drain (BO)

The largest available drive at which every device stays within its rating at
every corner is therefore 11 dBm from 100 ohm. It lies near the input
power of the FF P1dB (10.9 dBm at tt, 9.0 dBm at ss_hot), and the drive sweep's
top level of 16 dBm exceeds it by 5 dB (peak over rating 1.35 to
1.48 there, stretch row).

Enable timing
-------------

With no drive, EN rises with a 1 ns edge after being low for 3 us, 300 ns,
100 ns and 20 ns. The settling time is the last time any class-AB or cascode
gate of either state is more than 5 mV from its value 3 us later, worst of the
four cases. The power-up figure is taken with EN high while both supplies
ramp in 1 us, from the end of the ramp.

.. list-table:: Extracted core, run A (power-up and disable: see their notes)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - EN rising to class-AB gates within 5 mV (ns)
     - at most 300
     - 154
     - 185
     - 200
     - 127
     - 128
   * - EN rising to cascode gates within 5 mV (ns)
     - at most 300
     - 151
     - 182
     - 195
     - 116
     - 125
   * - Supply ramp end to cascode gates within 5 mV (ns)
     - at most 300 (project)
     - 51.8
     - 64.0
     - 50.0
     - 42.2
     - 37.3

The class-AB gates settle within 5 mV by the end of the supply ramp at every
corner.

EN falling stops every branch. With no drive, EN falls with a 1 ns edge after
1 us high (``benches/disable.sp``, run D). The current from both supplies then
falls below the specification's 2 uA and settles within 10% of its final
value, which is taken over the last 1 us of a 6 us run.

.. list-table:: Extracted core, run D, worse of the two states
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - EN falling to supply current at or below 2 uA (ns)
     - 397
     - 361
   * - EN falling to within 10% of the final current (ns)
     - 659
     - 554
   * - Final current, EN low (uA)
     - 0.37
     - 0.72

The supply current does not fall at once. When EN falls, the driver's tail
stops first and its outputs rise from 0.84 V to 1.20 V, which the coupling
capacitors carry into the class-AB gates (0.45 V to 0.67 V at tt, FF). M1 then
draws a burst from VDDPA until the cascode gates have fallen, about 20 ns
later. The burst is common mode: both drains dip together, to 1.70 V at the
lowest, and OUT stays at 0 V. Nothing swings beyond the supply. These
figures are from a copy of the deck that steps 0.05 ns from 0.95 to 1.08 us
and saves the core's nets, at tt on run A's cells; the same copy gave a peak
of 183.7 mA.

.. list-table:: Extracted core, run F
   :header-rows: 1

   * - Figure
     - State
     - tt
     - ff_hot
   * - Supply current just before EN falls (mA)
     - FF
     - 43.1
     - 46.1
   * - Peak supply current after EN falls (mA)
     - FF
     - 183.6
     - 172.1
   * - Supply current just before EN falls (mA)
     - BO
     - 34.7
     - 37.4
   * - Peak supply current after EN falls (mA)
     - BO
     - 127.4
     - 120.8

Supply current
--------------

.. list-table:: Extracted core, run A
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Quiescent power, EN high, no drive, FF, tt, 20 mismatch samples (mW)
     - at most 80
     - 59.7 to 66.5
   * - Quiescent power, BO, the same samples (mW)
     - at most 80
     - 47.5 to 55.1
   * - Current from both supplies, EN low, ff_hot, either state (uA)
     - at most 2
     - 0.73

With EN low, about 0.7 uA of the disabled current flows in the primary bank's
rest divider between the two mode lines.

Stability
---------

.. list-table:: Run A, both states, 0.1 to 10 GHz
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Rollett K, extracted
     - above 1
     - 106
     - 150
     - 93
     - 122
     - 82
   * - Largest abs(Delta), extracted
     - below 1
     - 0.63
     - 0.62
     - 0.65
     - 0.61
     - 0.64
   * - Rollett K, schematic
     - above 1
     - 172
     - 250
     - 146
     - 195
     - 111
   * - Largest abs(Delta), schematic
     - below 1
     - 0.62
     - 0.61
     - 0.64
     - 0.60
     - 0.63
   * - Common-mode kick decay over 20 ns (dB)
     - at least 40 (project)
     - 113
     - 107
     - 113
     - 115
     - 115
   * - Class-AB replica loop phase margin, worse state (deg)
     - at least 45 (project)
     - 73.9
     - 73.9
     - 84.2
     - 64.9
     - 73.1
   * - Class-AB replica loop gain margin, worse state (dB)
     - at least 10 (project)
     - 17.7
     - 18.4
     - 15.8
     - 19.2
     - 16.9

The two-port runs from the differential input (100 ohm) to OUT (50 ohm). The
common-mode kick drives both drains with a 1 ns pulse, which the two-port
cannot see.

Drawn core
----------

.. list-table:: Run E
   :header-rows: 1

   * - Figure
     - Value
   * - Area (bounding box)
     - 213,220 um2 (391.3 by 544.9 um)
   * - DRC, kit deck
     - 0 errors
   * - LVS
     - match, 35 devices, 11 ports
   * - Extracted wiring capacitance
     - 12.15 pF

.. image:: layout.png

Plots
-----

.. image:: drive_tt.png

Pout, gain and PAE of both states against input power at tt, extracted core,
run A.

.. image:: backoff_tt.png

PAE against output back-off from the FF P1dB at tt: the model (lines) and
the transistor levels that it was fitted to (points), run B.

.. image:: wake_tt.png

Class-AB and cascode gates of both states after EN rises, tt, extracted core,
run A.

The plots are drawn by ``scripts/plot_curves.py`` (``make plots``) and the
layout picture by ``layout/plot_layout.py`` (``make layout-picture``). The
plots name their generator in their lower corner.
