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
     - 2.4 GHz from 100 ohm, at most 11 dBm available to stay within the
       device ratings on the first drawn core (see Maximum drive)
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
     - 37.1 ohm
     - 10 mA and 9.6 mA a side
   * - BO
     - VDDPA
     - on
     - off
     - 49.3 ohm
     - 0.8 and 0.75 of FF

The drain load is the parallel resistance of what the transformer, the OUT
bank and the 50 ohm load present across the drains at 2.4 GHz, from AC runs
at tt on the extracted second core with the stage biased (design notes,
network for the second core). While EN is high, the primary bank's switch
rests at 0.9 VDDPA in FF and 0.1 VDDPA in BO through an 8 kohm divider between
the two mode lines, and the secondary switch's ground side follows MODE_I
through 2.1 kohm. With EN low both mode lines are low and the divider draws
nothing.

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
   * - G
     - Whole sign-off runs ``signoff run -j 1 signoff/pa_core.toml`` and ``signoff run signoff/stepload_pa.toml`` of revision 9a2b51c in CI, on a clean clone, with the second drawn core. The model figures come from its model bench, fitted at each corner to its own transistor levels.
   * - H
     - ``make efficiency`` on the cells of revision da348bb with the secondary bank's gate feed at 5 kohm (15 kohm in revision 9a2b51c), schematic and extracted second core, tt and ss_hot (design notes).
   * - C
     - ``make load-states`` (``scripts/load_states.py``) of revision 171b9d6, tt and ss_hot, on the first drawn core. Not repeated on the second core.
   * - D
     - ``scripts/rating_drive.py`` at every corner on the first drawn core, with the files of revision 8b8f3d4. The driver, whose input pair sets the limit, has not changed since, apart from its footer's gate. Not repeated on the second core.

RF performance
--------------

Drive figures come from a 2.4 GHz trapezoid (50 ps edges) from 100 ohm, in
1 dB steps from -8 to 16 dBm available, each level settled for 5 ns and
measured over the next 2 ns. PAE is (Pout - Pin) / Pdc, where Pin is the power
delivered into the input pins and Pdc the DC power of VDDPA, VDD and the IREF
pin. P1dB is the output power where the gain has fallen 1 dB below its value
at the lowest level. The back-off point lies 4 dB of output power below the FF
P1dB, in each state. Figures in bold miss the specification's limit.

.. list-table:: Extracted core, run G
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
     - 18.43
     - **14.21**
     - 17.14
     - 19.15
     - 20.81
   * - PAE at FF P1dB (%)
     - at least 22
     - **20.5**
     - **10.3**
     - **19.1**
     - **20.3**
     - 27.2
   * - FF gain at -8 dBm (dB)
     - 
     - 9.48
     - 6.88
     - 10.16
     - 9.16
     - 11.99
   * - BO gain at -8 dBm (dB)
     - 
     - 9.95
     - 8.20
     - 11.44
     - 8.64
     - 11.43
   * - Input power at FF P1dB (dBm)
     - 
     - 9.95
     - 8.33
     - 7.97
     - 10.99
     - 9.82
   * - FF PAE at the back-off point (%)
     - 
     - 13.6
     - 6.8
     - 12.2
     - 14.0
     - 19.3
   * - BO PAE at the back-off point (%)
     - 
     - 18.4
     - 10.4
     - 18.3
     - 16.8
     - 22.4
   * - PAE gain of BO (points)
     - at least 2.5
     - 4.76
     - 3.56
     - 6.14
     - 2.78
     - 3.08
   * - BO compression at the back-off point (dB, negative is expansion)
     - below 1
     - -2.56
     - -1.78
     - -2.35
     - -2.50
     - -2.38
   * - FF output less BO output at 16 dBm of drive (dB)
     - at least 0 (project)
     - 0.27
     - **-1.73**
     - **-0.35**
     - 0.56
     - 1.19
   * - VDDPA power at FF P1dB (mW)
     - 
     - 232.7
     - 147.4
     - 192.6
     - 269.1
     - 330.0
   * - VDD (driver) power at FF P1dB (mW)
     - 
     - 58.7
     - 42.1
     - 44.6
     - 74.5
     - 77.6
   * - Lowest drain voltage at FF P1dB (V)
     - 
     - 0.47
     - 0.75
     - 0.48
     - 0.50
     - 0.29
   * - Lowest M1 drain voltage at FF P1dB (V)
     - 
     - 0.23
     - 0.22
     - 0.18
     - 0.29
     - 0.18
   * - M1 gate amplitude at FF P1dB (V)
     - 
     - 0.369
     - 0.330
     - 0.334
     - 0.397
     - 0.387

The gain of both states rises by about 1 to 2 dB with drive before it
compresses, as class AB does. At ss_hot and ss_cold BO delivers more output
than FF at the top drive level, because FF still runs out of gate drive there
before its drains reach the knee.

Burst start
-----------

The drive bench steps the drive from zero to the ladder's level nearest the
FF P1dB and holds it for 250 ns. The class-AB line collapses when the drive
starts and recovers through the bias output, so the output starts low.

.. list-table:: Extracted core, run G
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
     - 10
     - 8
     - 8
     - 11
     - 10
   * - Output short of its settled value 10 ns after the step (dB)
     - 
     - 9.5
     - 8.6
     - 10.0
     - 8.5
     - 8.5
   * - Step to output within 0.5 dB (ns)
     - 
     - 66
     - 70
     - 72
     - 44
     - 46
   * - Settled output (dBm)
     - 
     - 18.49
     - 14.26
     - 17.23
     - 19.18
     - 20.84
   * - Sweep's reading at the same level (dBm)
     - 
     - 18.42
     - 14.11
     - 17.12
     - 19.14
     - 20.82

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

.. list-table:: Model against the extracted core, run G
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
     - 18.43
     - 14.21
     - 17.14
     - 19.15
     - 20.81
   * - FF PAE at the back-off point, transistors (%)
     - 
     - 13.62
     - 6.81
     - 12.16
     - 14.05
     - 19.33
   * - FF PAE at the back-off point, model (%)
     - 
     - 13.41
     - 6.72
     - 11.92
     - 13.86
     - 18.73
   * - FF model error (points)
     - at most 2
     - 0.21
     - 0.09
     - 0.24
     - 0.19
     - 0.60
   * - BO PAE at the back-off point, transistors (%)
     - 
     - 18.38
     - 10.37
     - 18.30
     - 16.83
     - 22.41
   * - BO PAE at the back-off point, model (%)
     - 
     - 18.41
     - 10.43
     - 18.35
     - 16.88
     - 22.61
   * - BO model error (points)
     - at most 2
     - 0.03
     - 0.05
     - 0.04
     - 0.05
     - 0.19
   * - PAE gain of BO, model (points)
     - at least 2.5 (project)
     - 5.01
     - 3.70
     - 6.43
     - 3.02
     - 3.88
   * - IMD3, FF, each tone 6 dB below the FF P1dB (dBc)
     - at least 25 (stretch)
     - 25.3
     - 26.3
     - 27.9
     - **23.6**
     - 25.7
   * - IMD3, BO, at the same tone power (dBc)
     - 
     - 23.1
     - 46.7
     - 26.6
     - 22.2
     - 18.5

The FF P1dB of the model bench's own levels equals that of the drive bench.
IMD3 is the weaker of the two third-order products against the mean of the
two tones. The bench sets each state's tone power to within 0.05 dB of its
target.

PAE at each 2 dB step below the FF P1dB, in %, from the model, with the
transistor levels' own figure in parentheses where the sweep reaches it
(run G):

.. list-table:: FF
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 23.9 (20.5)
     - 12.1 (10.3)
     - 22.1 (19.1)
     - 23.0 (20.3)
     - 32.7 (27.2)
   * - 2
     - 18.1 (17.6)
     - 9.2 (8.9)
     - 16.3 (15.8)
     - 18.5 (17.8)
     - 25.1 (23.9)
   * - 4
     - 13.4 (13.6)
     - 6.7 (6.8)
     - 11.9 (12.2)
     - 13.9 (14.0)
     - 18.7 (19.3)
   * - 6
     - 9.8 (10.3)
     - 4.8 (5.1)
     - 8.6 (9.2)
     - 10.2 (10.7)
     - 13.8 (15.0)
   * - 8
     - 7.0 (7.7)
     - 3.4 (3.7)
     - 6.2 (6.9)
     - 7.3 (7.9)
     - 10.0 (11.2)
   * - 10
     - 5.0 (5.6)
     - 2.4 (2.7)
     - 4.4 (5.0)
     - 5.2 (5.8)
     - 7.2 (8.3)

.. list-table:: BO
   :header-rows: 1

   * - Below FF P1dB (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 25.1
     - 17.9 (18.1)
     - 29.1 (28.5)
     - 20.0
     - 14.6
   * - 2
     - 23.1 (22.9)
     - 13.9 (13.8)
     - 23.9 (23.7)
     - 20.6 (20.5)
     - 26.2 (26.0)
   * - 4
     - 18.4 (18.4)
     - 10.4 (10.4)
     - 18.3 (18.3)
     - 16.9 (16.8)
     - 22.6 (22.4)
   * - 6
     - 13.9 (14.0)
     - 7.6 (7.6)
     - 13.6 (13.7)
     - 13.0 (13.0)
     - 17.7 (18.2)
   * - 8
     - 10.2 (10.3)
     - 5.4 (5.5)
     - 9.8 (10.1)
     - 9.7 (9.7)
     - 13.3 (13.7)
   * - 10
     - 7.3 (7.5)
     - 3.8 (3.9)
     - 6.9 (7.3)
     - 7.0 (7.0)
     - 9.7 (10.1)

A cubic cannot follow class AB over the whole sweep. Fitted at the back-off
point, the model stays within about 1.2 points of the transistors from 2 to
10 dB below P1dB, and overestimates PAE at P1dB by 1.8 to 5.5 points. At
ff_cold BO does not reach the FF P1dB output in the model's sweep, so its
0 dB figure there is the model's last level.

Maximum drive
-------------

The stress bench's drive (a continuous trapezoid into both states) was
repeated at lower source levels to find the largest available drive at which
every device's peak terminal voltage stays within the kit's operating rating
(``make rating-drive``, run D): 2 dB steps down from 16 dBm, then 1 dB steps.
The ratings are those of the SG13G2 Process Specification, sections 2.1, 2.2,
2.4 and 2.5 (1.65 V for sg13_lv, 3.3 V for sg13_hv). At every corner the
driver's input pair sets the limit, not the power stage.

.. list-table:: First drawn core, run D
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
every corner of the first drawn core is therefore 11 dBm from 100 ohm. On the
second core the input power at the FF P1dB is 8.0 to 11.0 dBm (run G), and the
drive sweep's top level of 16 dBm exceeds the limit by 5 dB (peak over rating
1.37 to 1.48 there, stretch row, run G).

Enable timing
-------------

With no drive, EN rises with a 1 ns edge after being low for 3 us, 300 ns,
100 ns and 20 ns. The settling time is the last time any class-AB or cascode
gate of either state is more than 5 mV from its value 3 us later, worst of the
four cases. The power-up figure is taken with EN high while both supplies
ramp in 1 us, from the end of the ramp.

.. list-table:: Extracted core, run G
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
     - 152
     - 182
     - 198
     - 127
     - 127
   * - EN rising to cascode gates within 5 mV (ns)
     - at most 300
     - 150
     - 179
     - 193
     - 114
     - 124
   * - Supply ramp end to cascode gates within 5 mV (ns)
     - at most 300 (project)
     - 49.4
     - 61.5
     - 47.6
     - 40.1
     - 35.3

The class-AB gates settle within 5 mV by the end of the supply ramp at every
corner.

EN falling stops every branch. With no drive, EN falls with a 1 ns edge after
1 us high (``benches/disable.sp``). The driver's footer follows EN through
5 kohm, so it stays on for about 40 ns while the cascode gates empty, and the
supply current falls without a burst.

.. list-table:: Extracted core, run G, worse of the two states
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
     - 651
     - 458
     - 362
     - 261
   * - Largest supply current after EN falls over the quiescent current
     - at most 1.01 (project)
     - 1.0018
     - 1.0006
     - 1.0008
     - 1.0039
     - 1.0064
   * - Supply current just before EN falls, FF (mA)
     - 
     - 43.2
     - 40.4
     - 40.2
     - 46.3
     - 46.0
   * - Final current, EN low, FF (uA)
     - 
     - 0.015
     - 0.009
     - 0.002
     - 0.133
     - 0.018

The 0.1 to 0.6% above the quiescent current is the control inverters' own
switching current at the edge.

MODE set-up
-----------

MODE may change while the amplifier is driven. The MODE-step bench drives
11 dBm, near the FF P1dB drive, steps MODE to BO at 200 ns and back to FF at
500 ns, and watches the output and every bank switch's drain and source.

.. list-table:: Extracted core, run G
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
     - 140
     - over 300
     - over 300
     - 94
     - 99
   * - MODE to FF, output within 0.5 dB of its settled value (ns)
     - 
     - over 300
     - over 300
     - over 300
     - 180
     - 194
   * - Lowest bank switch node through both steps (V)
     - at least -0.3 (project)
     - -0.281
     - **-0.341**
     - **-0.369**
     - -0.296
     - **-0.432**

"Over 300" means that the output still drifted over the last 50 ns of the
state's 300 ns. The MODE set-up time is therefore up to 200 ns at the fast
corners and above 300 ns at the slow ones and at tt going back to FF, where
the secondary switch's gate and ground side take the longest. The lowest bank
node misses -0.3 V at three corners (``signoff/pending``).

Supply current
--------------

.. list-table:: Extracted core, run G
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Quiescent power, EN high, no drive, worse state, tt, 20 mismatch samples (mW)
     - at most 80
     - 58.2 to 66.5
   * - Current from both supplies, EN low, ff_hot, either state (uA)
     - at most 2
     - 0.12

The primary bank's 8 kohm rest divider draws about 0.22 mA from the mode lines
while EN is high and nothing while EN is low.

Stability
---------

.. list-table:: Run G, both states, 0.1 to 10 GHz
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
     - 84
     - 121
     - 79
     - 91
     - 61
   * - Largest abs(Delta), extracted
     - below 1
     - 0.62
     - 0.59
     - 0.64
     - 0.61
     - 0.64
   * - Rollett K, schematic
     - above 1
     - 165
     - 256
     - 146
     - 185
     - 102
   * - Largest abs(Delta), schematic
     - below 1
     - 0.62
     - 0.59
     - 0.63
     - 0.60
     - 0.63
   * - Common-mode kick decay over 20 ns (dB)
     - at least 40 (project)
     - 115
     - 108
     - 114
     - 117
     - 119
   * - Class-AB replica loop phase margin, worse state (deg)
     - at least 45 (project)
     - 73.9
     - 73.9
     - 84.2
     - 64.9
     - 73.0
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

Efficiency at the FF P1dB
-------------------------

.. list-table:: Run H
   :header-rows: 1

   * - FF at its P1dB
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
   * - P1dB (dBm)
     - 18.96
     - 18.43
     - 15.03
     - 14.21
   * - PAE (%)
     - 23.7
     - 20.5
     - 13.1
     - 10.3
   * - Driver Pdc (mW)
     - 57.0
     - 58.7
     - 41.1
     - 42.1
   * - Stage Pdc (mW)
     - 237.1
     - 231.0
     - 153.2
     - 146.0
   * - Bias Pdc (mW)
     - 1.8
     - 1.8
     - 1.5
     - 1.5
   * - Power at the drains (mW)
     - 119.5
     - 106.6
     - 57.2
     - 47.9
   * - Pout (mW)
     - 78.7
     - 69.6
     - 31.8
     - 26.4
   * - Pin (mW)
     - 8.6
     - 9.9
     - 6.2
     - 6.9
   * - Stage drain efficiency (%)
     - 50.4
     - 46.2
     - 37.4
     - 32.8
   * - Network efficiency (%)
     - 65.8
     - 65.3
     - 55.6
     - 55.0

Drawn core
----------

.. list-table:: Run G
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
     - 5.87 / 3.85 / 7.69 (at least 3.5, project)
   * - The same, BO (dB)
     - 7.07 / 6.22 / 7.62 (at least 5, project)

.. image:: layout.png

Plots
-----

.. image:: drive_tt.png

Pout, gain and PAE of both states against input power at tt, extracted core,
run G.

.. image:: backoff_tt.png

PAE against output back-off from the FF P1dB at tt: the model (lines) and
the transistor levels that it was fitted to (points), run G.

.. image:: wake_tt.png

Class-AB and cascode gates of both states after EN rises, tt, extracted core,
run G.

The plots are drawn by ``scripts/plot_curves.py`` (``make plots``) and the
layout picture by ``layout/plot_layout.py`` (``make layout-picture``). The
plots name their generator in their lower corner.
