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
       200 ohm    driver --[Cc]--+-- M1 (lv, CS) -- M3 (hv, CG) --+-- DP ==+  +----------------- OUT -- 50 ohm
   INN --+--[Cin]--+  (EN footer) |   Rb to VG_AB   gate caps, EN_B   |       |  | VDDPA   bank_secondary
                                  |   rsil+cmim drain to gate         +  bank_primary (C, SW, C)   (C, SW, 8C)
                                  +-- M2 ----------- M4 --------------+-- DN ==+
   IREF, EN, MODE -- bias -- VG_DRV, VG_AB, VG_CAS          EN, MODE -- ctrl -- EN_B, MODE_I, MODE_B (0 to VDDPA)

The drawn core (pa_core) holds the power stage and both banks. The
transformer is not drawn: it is the lumped part of the specification (k 0.8,
Q 12 a winding at 2.4 GHz, 1.36 nH a winding as built).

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
     - 2.4 GHz from 100 ohm (see Maximum drive for the level that keeps
       every device within its rating)
     - differential drive, terminated on chip in 200 ohm (return loss
       7.5 to 8.2 dB at 2.4 GHz), AC coupled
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
     - 31.4 ohm, with 14.4 mS of capacitive susceptance
     - 10 mA and 9.6 mA a side
   * - BO
     - VDDPA
     - on
     - off
     - 51.8 ohm, with 1.7 mS of inductive susceptance
     - 0.8 and 0.75 of FF

The drain load is the parallel resistance and susceptance of the core, the
transformer, the OUT bank and the 50 ohm load across the drains at 2.4 GHz
(run K). The stage's own 1.19 pF across the drains is not resonated out in FF,
because the primary sets both states' susceptance together and a tuned FF
would leave BO inductive and the load ratio lower (design notes, load of the
full-power state). While EN is high, the primary bank's switch rests at
0.9 VDDPA in FF and 0.1 VDDPA in BO through an 8 kohm divider between the two
mode lines, which ctrl holds within 40 mV of VDDPA when high, and the
secondary switch's ground side follows MODE_I through 2.1 kohm. With EN low
both mode lines are low and the divider draws nothing.

Sources of the figures
----------------------

Each figure comes from one of the runs below and says whether it was taken on
the extracted core, the schematic or the model. In every run the drawn core is
its extracted netlist (capacitance only, one instance a schematic device, the
drawn buses' resistance at its ports) and the driver, bias and control blocks
are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - Content
   * - I
     - Whole sign-off runs ``signoff run -j 1 signoff/pa_core.toml`` and ``signoff run signoff/stepload_pa.toml`` of revision 04478a2 in CI, on a clean clone, with the second drawn core. The model figures come from its model bench, fitted at each corner to its own transistor levels.
   * - J
     - ``make efficiency`` of revision 88524c2 (the circuits of revision 04478a2), extracted second core, tt and ss_hot (design notes, where the power goes).
   * - K
     - AC runs at 2.4 GHz of the top level of revision 88524c2 (the circuits of run I) at tt with the extracted core, stage biased: the admittance from DP to DN with the transformer and the 50 ohm load in place (design notes, load of the full-power state).
   * - C
     - ``make load-states`` (``scripts/load_states.py``) of revision 171b9d6, tt and ss_hot, on the first drawn core. Not repeated on the second core.
   * - D
     - ``make rating-drive`` (``scripts/rating_drive.py``) at every corner on the extracted second core, revision 04478a2 (the circuits of run I).

RF performance
--------------

Drive figures come from a 2.4 GHz trapezoid (50 ps edges) from 100 ohm, in
1 dB steps from -8 to 16 dBm available, each level settled for 5 ns and
measured over the next 2 ns. PAE is (Pout - Pin) / Pdc, where Pin is the power
delivered into the input pins and Pdc the DC power of VDDPA, VDD and the IREF
pin. P1dB is the output power where the gain has fallen 1 dB below its value
at the lowest level. The back-off point lies 4 dB of output power below the FF
P1dB, in each state. Figures in bold miss the specification's limit.

.. list-table:: Extracted core, run I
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
     - 18.18
     - **13.99**
     - 16.90
     - 18.88
     - 20.57
   * - PAE at FF P1dB (%)
     - at least 22
     - **21.4**
     - **11.7**
     - **19.8**
     - **21.2**
     - 27.4
   * - FF gain at -8 dBm (dB)
     -
     - 12.56
     - 9.96
     - 13.31
     - 12.19
     - 15.05
   * - BO gain at -8 dBm (dB)
     -
     - 13.16
     - 11.37
     - 14.76
     - 11.81
     - 14.64
   * - Input power at FF P1dB (dBm)
     -
     - 6.63
     - 5.03
     - 4.59
     - 7.69
     - 6.53
   * - FF PAE at the back-off point (%)
     -
     - 13.4
     - 7.1
     - 12.0
     - 13.8
     - 18.8
   * - BO PAE at the back-off point (%)
     -
     - 18.0
     - 10.4
     - 17.8
     - 16.6
     - 21.9
   * - PAE gain of BO (points)
     - at least 2.5
     - 4.57
     - 3.30
     - 5.75
     - 2.77
     - 3.13
   * - BO compression at the back-off point (dB, negative is expansion)
     - below 1
     - -2.08
     - -1.45
     - -1.65
     - -2.16
     - -1.84
   * - FF output less BO output at 16 dBm of drive (dB)
     - at least 0 (project)
     - 0.28
     - **-1.66**
     - **-0.34**
     - 0.57
     - 1.19
   * - VDDPA power at FF P1dB (mW)
     -
     - 226.2
     - 143.3
     - 187.6
     - 260.2
     - 320.4
   * - VDD (driver) power at FF P1dB (mW)
     -
     - 60.1
     - 43.2
     - 45.4
     - 76.5
     - 79.1
   * - Lowest drain voltage at FF P1dB (V)
     -
     - 0.51
     - 0.77
     - 0.52
     - 0.56
     - 0.33
   * - Lowest M1 drain voltage at FF P1dB (V)
     -
     - 0.27
     - 0.23
     - 0.20
     - 0.34
     - 0.22
   * - M1 gate amplitude at FF P1dB (V)
     -
     - 0.360
     - 0.322
     - 0.325
     - 0.387
     - 0.378
   * - Input return loss at 2.4 GHz, FF (dB)
     -
     - 7.7
     - 7.5
     - 7.5
     - 8.1
     - 7.9
   * - Input return loss at 2.4 GHz, BO (dB)
     -
     - 7.8
     - 7.6
     - 7.5
     - 8.2
     - 8.0

The gain of both states rises by about 1 to 2 dB with drive before it
compresses, as class AB does. At ss_hot and ss_cold BO delivers more output
than FF at the top drive level, because FF still runs out of gate drive there
before its drains reach the knee.

Burst start
-----------

The drive bench steps the drive from zero to the ladder's level nearest the
FF P1dB and holds it for 250 ns. When the drive starts, the stage gates'
rectified charge pulls the class-AB line down, and the bias block's 1.5 mA of
pull-up (a 1.2 mA follower from VDD beside the 300 uA pull-up) restores it
within a few nanoseconds. The project row holds the output within 0.5 dB of
its settled value 10 ns after the step.

.. list-table:: Extracted core, run I
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Drive level (dBm available)
     -
     - 7
     - 6
     - 5
     - 8
     - 7
   * - Output against its settled value 10 ns after the step (dB, negative is above)
     - within 0.5 (project)
     - -0.02
     - 0.29
     - 0.21
     - -0.15
     - -0.16
   * - Step to output within 0.5 dB (ns)
     -
     - 8.7
     - 10.3
     - 9.5
     - 7.4
     - 7.0
   * - Settled output (dBm)
     -
     - 18.16
     - 14.13
     - 16.91
     - 18.83
     - 20.54
   * - Sweep's reading at the same level (dBm)
     -
     - 18.13
     - 14.06
     - 16.83
     - 18.83
     - 20.55

Load states without the current steps
-------------------------------------

BO lowers the driver and class-AB currents as well as raising the load. The
variant of the drive sweep in ``make load-states`` holds the bias block's mode
input at its FF level in both states, so the banks alone make the difference.

.. list-table:: First drawn core: run C, and the sign-off run of revision 3cabf86 with the steps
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

On the first drawn core the current steps cost about 0.5 point at the back-off
point. At tt they lowered BO's gain at -8 dBm from 10.8 to 7.9 dB, so BO needed
more input power at the back-off point. The load-state sweep has not been
repeated on the second core, where the steps and the load states are set
again with the network in the next change.

Model
-----

``model/stepload_pa.va`` is a behavioural model of the whole amplifier for
runs that are too long for the transistors, such as two-tone IMD3 and PAE in
back-off steps. Its IMD3 is not a figure of the circuit. On the transistors,
two-tone IMD3 at tt and ss_hot falls below 25 dBc, lower than the model's.
That comes from two-tone runs of the whole amplifier with the extracted core
in FF, each output tone 6 dB below the corner's FF P1dB; no bench of the
project makes them, and the model bench runs two tones on the model alone.
OpenVAF compiles it (``make model``), and ngspice loads it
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
up to each state's last transistor level, so the fitted currents are not
extrapolated, and compares PAE at the back-off point, then runs two tones
5 MHz apart with each tone 6 dB below the FF P1dB at the output.

.. list-table:: Model against the extracted core, run I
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
     - 18.18
     - 13.99
     - 16.90
     - 18.88
     - 20.57
   * - FF PAE at the back-off point, transistors (%)
     -
     - 13.39
     - 7.10
     - 12.00
     - 13.80
     - 18.77
   * - FF PAE at the back-off point, model (%)
     -
     - 13.03
     - 6.94
     - 11.62
     - 13.42
     - 17.88
   * - FF model error (points)
     - at most 2
     - 0.37
     - 0.16
     - 0.39
     - 0.38
     - 0.89
   * - BO PAE at the back-off point, transistors (%)
     -
     - 17.96
     - 10.40
     - 17.76
     - 16.57
     - 21.90
   * - BO PAE at the back-off point, model (%)
     -
     - 17.83
     - 10.45
     - 17.66
     - 16.55
     - 21.66
   * - BO model error (points)
     - at most 2
     - 0.13
     - 0.05
     - 0.10
     - 0.02
     - 0.23
   * - PAE gain of BO, model (points)
     - at least 2.5 (project)
     - 4.80
     - 3.51
     - 6.04
     - 3.12
     - 3.78
   * - IMD3 of the model (not the circuit's), FF, each tone 6 dB below the FF P1dB (dBc)
     - at least 25 (stretch)
     - 29.4
     - 30.8
     - 32.2
     - 27.6
     - 29.9
   * - IMD3 of the model (not the circuit's), BO, at the same tone power (dBc)
     -
     - 22.6
     - 39.4
     - 27.4
     - 19.5
     - 16.0

The FF P1dB of the model bench's own levels equals that of the drive bench.
IMD3 is the weaker of the two third-order products against the mean of the
two tones. The bench sets each state's tone power to within 0.05 dB of its
target.

PAE at each 2 dB step below the FF P1dB, in %, from the model, with the
transistor levels' own figure in parentheses where the sweep reaches it
(run I):

.. list-table:: FF
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 24.3 (21.4)
     - 13.3 (11.7)
     - 22.0 (19.8)
     - 24.6 (21.2)
     - 32.8 (27.4)
   * - 2
     - 17.9 (17.4)
     - 9.7 (9.4)
     - 16.0 (15.7)
     - 18.3 (17.7)
     - 24.4 (23.4)
   * - 4
     - 13.0 (13.4)
     - 6.9 (7.1)
     - 11.6 (12.0)
     - 13.4 (13.8)
     - 17.9 (18.8)
   * - 6
     - 9.4 (10.1)
     - 4.9 (5.3)
     - 8.4 (9.0)
     - 9.7 (10.4)
     - 13.0 (14.4)
   * - 8
     - 6.7 (7.5)
     - 3.5 (3.8)
     - 6.0 (6.7)
     - 6.9 (7.7)
     - 9.4 (10.8)
   * - 10
     - 4.8 (5.5)
     - 2.4 (2.7)
     - 4.2 (4.9)
     - 4.9 (5.6)
     - 6.7 (7.9)

.. list-table:: BO
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 26.9
     - 18.2 (18.4)
     - 30.7 (28.4)
     - not measured
     - not measured
   * - 2
     - 23.4 (22.7)
     - 14.0 (14.0)
     - 23.8 (23.2)
     - 21.0 (20.5)
     - 27.3 (25.7)
   * - 4
     - 17.8 (18.0)
     - 10.5 (10.4)
     - 17.7 (17.8)
     - 16.5 (16.6)
     - 21.7 (21.9)
   * - 6
     - 13.1 (13.5)
     - 7.6 (7.6)
     - 12.8 (13.3)
     - 12.4 (12.7)
     - 16.3 (17.5)
   * - 8
     - 9.4 (10.0)
     - 5.4 (5.4)
     - 9.1 (9.7)
     - 9.0 (9.3)
     - 11.9 (13.2)
   * - 10
     - 6.7 (7.2)
     - not measured
     - not measured
     - 6.4 (6.8)
     - 8.6 (9.7)

A cubic cannot follow class AB over the whole sweep. Fitted at the back-off
point, the model stays within about 1.7 points of the transistors from 2 to
8 dB below P1dB, and overestimates PAE at P1dB by 1.6 to 5.3 points. The
model's sweep stops at each state's last transistor level (13 dBm in FF,
7 dBm in BO), so at ff_hot and ff_cold BO does not reach the FF P1dB output
and has no 0 dB figure.

Maximum drive
-------------

The stress bench's drive (a continuous trapezoid into both states) was
repeated at lower source levels to find the largest available drive at which
every device's peak terminal voltage stays within the kit's operating rating
(``make rating-drive``, run D): 2 dB steps down from 16 dBm, then 1 dB steps.
The ratings are those of the SG13G2 Process Specification, sections 2.1, 2.2,
2.4 and 2.5 (1.65 V for sg13_lv, 3.3 V for sg13_hv).

.. list-table:: Extracted core, run D
   :header-rows: 1

   * - Corner
     - Largest drive within rating (dBm)
     - Worst device and terminal pair one step above
   * - tt
     - 9
     - driver input device, gate to drain (BO)
   * - ss_hot
     - 9
     - driver input device
   * - ss_cold
     - 8
     - driver input device, gate to source (FF)
   * - ff_hot
     - 8
     - driver input device, gate to drain (BO)
   * - ff_cold
     - 3
     - bank_secondary's switch, gate to drain (BO)

The 200 ohm input termination swings the driver's input pair 2.5 dB more for
the same available power, so its limit moved from 11 to 8 or 9 dBm. At
ff_cold the off secondary switch in BO sets the limit: with the class-AB line
held, SA swings up to about 3.9 V at full drive while the switch's gate sits
near ground, and at 3 dBm its gate-to-drain voltage already reaches the
rating. That is below the input power at the FF P1dB at every corner (4.6 to
7.7 dBm, run I), so the rating holds only below P1dB at ff_cold, and the
stretch row (peak over rating at the sweep's top level of 16 dBm) reads 1.64
to 1.82 (run I).

Enable timing
-------------

With no drive, EN rises with a 1 ns edge after being low for 3 us, 300 ns,
100 ns and 20 ns. The settling time is the last time any class-AB or cascode
gate of either state is more than 5 mV from its value 3 us later, worst of the
four cases. The power-up figure is taken with EN high while both supplies
ramp in 1 us, from the end of the ramp.

.. list-table:: Extracted core, run I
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
     - 144
     - 236
     - 189
     - 116
     - 120
   * - EN rising to cascode gates within 5 mV (ns)
     - at most 300
     - 144
     - 174
     - 187
     - 112
     - 120
   * - Supply ramp end to cascode gates within 5 mV (ns)
     - at most 300 (project)
     - 49.3
     - 56.9
     - 43.6
     - 39.7
     - 35.2

The class-AB gates settle within 5 mV by the end of the supply ramp at every
corner.

EN falling stops every branch. With no drive, EN falls with a 1 ns edge after
1 us high (``benches/disable.sp``). The driver's footer follows EN through
5 kohm, so it stays on for about 40 ns while the cascode gates empty, and the
supply current falls without a burst.

.. list-table:: Extracted core, run I, worse of the two states
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - EN falling to supply current at or below 2 uA (ns)
     -
     - 404
     - 649
     - 462
     - 367
     - 261
   * - Largest supply current after EN falls over the quiescent current
     - at most 1.01 (project)
     - 1.0015
     - 1.0006
     - 1.0006
     - 1.0034
     - 1.0059
   * - Supply current just before EN falls, FF (mA)
     -
     - 45.2
     - 42.1
     - 41.8
     - 48.8
     - 48.1
   * - Final current, EN low, FF (uA)
     -
     - 0.025
     - 0.020
     - 0.005
     - 0.476
     - 0.022

The 0.1 to 0.6% above the quiescent current is the control inverters' own
switching current at the edge, with the mode-line gates' 100 um pull-ups on
EN_B.

MODE set-up
-----------

MODE may change while the amplifier is driven. The MODE-step bench drives
11 dBm, near the FF P1dB drive, steps MODE to BO at 200 ns and back to FF at
500 ns, and watches the output and every bank switch's drain and source.

.. list-table:: Extracted core, run I
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - MODE to BO, output within 0.5 dB of its settled value (ns)
     -
     - 96
     - 146
     - 151
     - 67
     - 81
   * - MODE to FF, output within 0.5 dB of its settled value (ns)
     -
     - over 300
     - over 300
     - 198
     - 154
     - 175
   * - Lowest bank switch node through both steps (V)
     - at least -0.3 (project)
     - -0.196
     - -0.114
     - -0.179
     - -0.204
     - **-0.348**

"Over 300" means that the output still drifted over the last 50 ns of the
state's 300 ns. The MODE set-up time is therefore 67 to 151 ns into BO at
every corner, 154 to 198 ns back into FF at ss_cold and the fast corners, and
above 300 ns back into FF at tt and ss_hot, where the secondary switch's gate
and ground side take the longest. The lowest bank node misses -0.3 V at
ff_cold (``signoff/pending``).

Supply current
--------------

.. list-table:: Extracted core, run I
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Quiescent power, EN high, no drive, worse state, tt, 20 mismatch samples (mW)
     - at most 80
     - 62.2 to 69.9
   * - Current from both supplies, EN low, ff_hot, either state (uA)
     - at most 2
     - 0.46

The primary bank's 8 kohm rest divider draws about 0.22 mA from the mode lines
while EN is high and nothing while EN is low. The burst follower adds about
2.2 mW of quiescent power at tt and 0.34 uA of leakage at ff_hot.

Stability
---------

.. list-table:: Run I, both states, 0.1 to 10 GHz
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
     - 48
     - 68
     - 44
     - 52
     - 36
   * - Largest abs(Delta), extracted
     - below 1
     - 0.69
     - 0.68
     - 0.71
     - 0.68
     - 0.70
   * - Rollett K, schematic
     - above 1
     - 94
     - 146
     - 82
     - 105
     - 61
   * - Largest abs(Delta), schematic
     - below 1
     - 0.69
     - 0.67
     - 0.70
     - 0.67
     - 0.70
   * - Common-mode kick decay over 20 ns (dB)
     - at least 40 (project)
     - 120
     - 117
     - 120
     - 121
     - 122
   * - Class-AB replica loop phase margin, worse state (deg)
     - at least 45 (project)
     - 92.3
     - 93.8
     - 94.2
     - 86.0
     - 89.6
   * - Class-AB replica loop gain margin, worse state (dB)
     - at least 10 (project)
     - 18.1
     - 18.7
     - 16.5
     - 19.8
     - 17.7
   * - Lowest bank switch node at the top drive level (V)
     - at least -0.3 (project)
     - -0.203
     - -0.110
     - -0.175
     - -0.216
     - -0.298

The two-port runs from the differential input (100 ohm) to OUT (50 ohm), and
the input return loss in the RF performance table comes from its input
reflection. The common-mode kick drives both drains with a 1 ns pulse, which
the two-port cannot see. The lowest bank switch node is taken over 20 ns at
the drive sweep's top level of 16 dBm in both states (stress bench).

Efficiency at the FF P1dB
-------------------------

The table splits the supply power element by element at the FF P1dB and at
the BO back-off point (4 dB of output below the FF P1dB), extracted core,
run J.
The primary winding's DC loss (6.6 mW at tt, 3.3 mW at ss_hot at the FF P1dB)
is part of the stage's Pdc.

.. list-table:: Run J
   :header-rows: 1

   * - Term
     - FF P1dB, tt
     - FF P1dB, ss_hot
     - BO back-off, tt
     - BO back-off, ss_hot
   * - Output (dBm)
     - 18.18
     - 13.99
     - 14.22
     - 10.02
   * - Pdc, all supplies (mW)
     - 286.3
     - 186.5
     - 142.1
     - 91.2
   * - Driver, VDD (mW)
     - 58.0
     - 41.6
     - 37.2
     - 26.2
   * - Stage, transformer tap (mW)
     - 224.4
     - 141.8
     - 101.1
     - 62.0
   * - Bias, control and IREF (mW)
     - 4.0
     - 3.1
     - 3.8
     - 3.0
   * - RF out of the cascode drains (mW)
     - 102.9
     - 45.1
     - 38.3
     - 14.9
   * - Stabiliser (mW)
     - 1.3
     - 0.5
     - 0.8
     - 0.2
   * - bank_primary (mW)
     - 0.6
     - 0.5
     - 0.7
     - 0.5
   * - Drain paths (mW)
     - 2.4
     - 1.5
     - 1.7
     - 0.8
   * - Primary winding half, each (mW)
     - 4.1
     - 2.1
     - 2.9
     - 1.1
   * - Secondary winding (mW)
     - 15.9
     - 7.2
     - 1.7
     - 0.7
   * - bank_secondary switch (mW)
     - 6.1
     - 4.8
     - 0.5
     - 0.2
   * - bank_secondary feeds (mW)
     - 1.0
     - 0.4
     - 0.1
     - 0.1
   * - Harmonics into the load (mW)
     - 0.04
     - 0.03
     - 0.06
     - 0.01
   * - Fundamental into the load (mW)
     - 65.8
     - 25.1
     - 26.4
     - 10.0
   * - Input power (mW)
     - 4.6
     - 3.2
     - 0.8
     - 0.5
   * - PAE (%)
     - 21.4
     - 11.7
     - 18.0
     - 10.4
   * - Stage drain efficiency at the ports (%)
     - 43.0
     - 28.9
     - 35.4
     - 22.1
   * - Network efficiency, ports to load (%)
     - 68.2
     - 61.1
     - 73.9
     - 73.3

Drawn core
----------

.. list-table:: Run I
   :header-rows: 1

   * - Figure
     - Value
   * - Area (bounding box)
     - 202,662 um2 (401.2 by 505.1 um); the specification allows 120,000 um2
   * - DRC, kit deck
     - 0 errors
   * - LVS
     - match
   * - Wiring on each M1 gate net (``make parasitics``)
     - 203 fF, 9.9 fF gate to gate
   * - Wiring on each cascode source node
     - 1014 fF
   * - Wiring on each drain
     - 789 fF
   * - Core's transducer gain from 30 ohm a side into the transformer, FF, tt / ss_hot / ff_cold (dB)
     - 5.71 / 3.80 / 7.47 (at least 3.5, project)
   * - The same, BO (dB)
     - 6.86 / 6.09 / 7.38 (at least 5, project)

.. image:: layout.png

Plots
-----

.. image:: drive_tt.png

Pout, gain and PAE of both states against input power at tt, extracted core,
run I.

.. image:: backoff_tt.png

PAE against output back-off from the FF P1dB at tt: the model (lines) and
the transistor levels that it was fitted to (points), run I.

.. image:: wake_tt.png

Class-AB and cascode gates of both states after EN rises, tt, extracted core,
run I.

The plots are drawn by ``scripts/plot_curves.py`` (``make plots``) and the
layout picture by ``layout/plot_layout.py`` (``make layout-picture``). The
plots name their generator in their lower corner.
