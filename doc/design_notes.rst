Design notes
============

Each entry records a failure met while the first cut was built, its cause and
the change that followed. Figures name the run that produced them. All are
schematic runs with estimated wire loads, at tt unless stated.

Cascode gate resistance of the sg13_hv model
--------------------------------------------

A single 2 mm, 400-finger sg13_hv cascode left the stage near 12 dBm of output
at tt. The kit's non-RF sg13_hv model puts a fixed 35 ohm in series with the
gate of every instance (``rgo``), whatever the finger count, and against about
3.7 pF of gate this forms a pole near 1.2 GHz. M3 and M4 are therefore twenty
100 um instances a side (``m=20``), which leaves about 2 ohm. The layout must
draw them as twenty devices, or the extracted netlist brings the pole back.

Driver swing against the class-AB gate
---------------------------------------

Review finding 2 asked for about 0.45 V peak at each M1 gate. The resistor
loaded driver (250 um a side, 30 ohm rppd, 15 mA) compresses by 1 dB at 0.37 V
at tt and 0.29 V at ss_hot in a block run with an M1 load behind 10 pF. The
linear drain swing of a resistor load is bounded by about (VDD - Vdsat)/2, and
the M1 gate capacitance takes about 10 mA of the 15 mA at 2.4 GHz, so no
resizing within the plan reaches 0.45 V. The whole chain still compresses
inside the sweep because the stage expands first: the drive bench at tt shows
M1's largest gate amplitude at P1dB of 0.41 V (``vg_m1_amp_v``). The case is
kept open for ss_hot, where P1dB is thinnest.

Bias feed point of the class-AB gates
--------------------------------------

With the bias block's real output in place of an ideal source, FF P1dB fell
from 17.2 to 15.1 dBm and PAE at P1dB from 23.9 to 18.1%. The same loss was
reproduced with an ideal VG_AB behind 5 kohm. The two gate feeds meet at VG_AB,
which carries the gates' even-order current, and a source impedance there moves
the class-AB operating point with drive. An 8 pF cap_cmim now holds VG_AB
inside power_stage.

Class-AB bias settling within the sweep
---------------------------------------

The drive bench measures each level 5 ns after a 1 dB step. The first
measurement check held one level (5 dBm of available drive, near FF P1dB at
tt) for 200 ns from zero drive. The output rose from 15.2 dBm at 5 ns to
17.3 dBm at 198 ns and PAE from 16.6 to 22.6%, where the sweep had read about
16.3 dBm at that level. The M1 gate mean fell by 90 mV when the drive came on,
because the gate's nonlinear capacitance draws charge through Cc, and it came
back through Rb and VG_AB in about 150 ns. Two time constants set the recovery.
Rb (2 kohm) against Cc and the gate (11.3 pF) gave 23 ns, and the bias output
stage, a common source at 20 uA, recharged the VG_AB decoupling far more slowly.

Rb is now 250 ohm (about 3 ns with Cc), which did not cost gate drive because
the gate's own reactance is about 50 ohm. A 30 pF VG_AB decoupling with the
bias output stage left at 20 uA still missed the check (0.73 dB and 2.2 points),
so the output stage now runs at 300 uA, its pull-up from a diode of its own at
short L. That broke the class-AB wake-up boost: the boost copy no longer matched
the stronger output stage, the loop moved ab_error by 38 mV to hold the line,
and the window's close kicked VG_AB by 6 mV at ss_hot, which read as 381 ns of
settling. The 300 uA stage charges the line on its own in 97 to 151 ns
(``signoff sim ... wake``, tt, ss_hot, ss_cold, ff_hot), so the class-AB boost
branch was removed and the window now serves the cascode line alone. The check
afterwards (``make drive-checks``, schematic, tt) compares
the sweep's level nearest P1dB with the same level held for 200 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - In the sweep
     - Held 200 ns
     - Shift
     - Allowed
   * - Pout at 6 dBm of drive
     - 17.200 dBm
     - 17.309 dBm
     - 0.110 dB
     - 0.2 dB
   * - PAE at 6 dBm of drive
     - 21.731%
     - 22.098%
     - 0.367 points
     - 0.5 points

Trapezoid against sine drive
----------------------------

The second measurement check (``make drive-checks``, schematic, tt) repeats
the FF sweep with a sine of the same carrier power in place of the 50 ps
trapezoid. The trapezoid's third harmonic flatters the result:

.. list-table::
   :header-rows: 1

   * - Figure
     - Trapezoid
     - Sine
   * - FF P1dB
     - 17.198 dBm
     - 16.466 dBm
   * - PAE at FF P1dB
     - 21.728%
     - 19.879%

The specification's drive is the trapezoid with real edges, so sign-off keeps
it. The 0.7 dB and 1.8 points are the margin that a sine-driven measurement
would need.

Back-off load and network loss
------------------------------

With the first bank values the drains saw 38.7 ohm in FF and 52.9 ohm in BO
(ratio 1.37), and the small-signal network efficiency, stage output included,
was 0.70 in FF and 0.62 in BO. BO's higher load was eaten by its loss, and the
drive bench gave a PAE gain of 0.8 point. Two causes were separated by AC runs
at 2.4 GHz:

- With OUT unloaded in BO, the primary resonance carries a large circulating
  current through the Q = 12 winding. A fixed 0.6 pF on OUT, kept in both
  states inside bank_secondary, raises BO network efficiency (ideal network:
  0.72 with nothing on OUT, 0.80 with 1 pF).
- The stage's own differential output conductance was 2.0 mS, half of it in
  the 1 kohm and 0.1 pF stabiliser. The stabiliser is now 2.4 kohm and 45 fF.

The FF load was then lowered to 31.7 ohm and BO set at 50.8 ohm (ratio 1.60,
network efficiency 0.68 and 0.69). The drive bench gives a PAE gain of
2.55 points at tt but PAE at P1dB falls to 19.7%, because FF at the lower load
needs more current for the same swing. FF at 34.9 ohm gave 22.4% and a PAE gain
of 1.9 points. The trade is left open: PAE at P1dB is in ``signoff/pending``.

Ground port name in ngspice
---------------------------

ngspice treats any net named GND as the global ground, inside subcircuits too,
so a resistor between pa_core's GND port and the top-level GND is shorted out.
The estimated wire loads therefore model the drain paths (0.15 ohm a side)
but no ground-return resistance. The drawn core must carry its source and ground
path resistance inside its own netlist.

Cascode gate level
------------------

The bias first set VG_CAS 0.2 V below VDDPA. The power stage gives its highest
P1dB with the cascode gate at VDDPA (block run at ss_hot: 14.7 dBm at
VDDPA - 0.1 V, 16.0 dBm at VDDPA), so the drop was cut to about 70 mV with a
1.2 kohm resistor and a wider enable switch.
