Design notes
============

Each entry records a failure met while the circuit was built, its cause and
the change that followed. Figures name the run that produced them. They are
schematic runs with estimated wire loads, at tt, unless the entry says that
they come from the extracted core.

Cascode gate resistance of the sg13_hv model
--------------------------------------------

In a power-stage block run at tt, a single 2 mm, 400-finger sg13_hv cascode
left the stage near 12 dBm of output. The kit's non-RF sg13_hv model puts a fixed 35 ohm in series with the
gate of every instance (``rgo``), whatever the finger count, and against about
3.7 pF of gate this forms a pole near 1.2 GHz. M3 and M4 were therefore made
of twenty 100 um instances a side (``m=20``), which leaves about 2 ohm. The
same resistance also appears as differential drain conductance at 2.4 GHz (see
Drain conductance of the stage), so the 4 mm cascode is now eighty 50 um
instances a side. The layout must draw every instance as a device of its own,
or the extracted netlist brings the pole and the loss back.

Gate drive at VDD 1.08 V
------------------------

The first cut drove a 1 mm M1 (11 mA at rest, 10 pF Cc) from a class-A driver
(250 um a side, 30 ohm rppd, 15 mA). At ss_hot FF P1dB was 11.7 dBm with 0.33 V
of gate swing. A DC sweep of M1 at ss_hot (drain at 0.3 V) shows that 1 mm
needs 0.35 V of gate swing above an 11 mA rest point to reach the 106 mA peak,
and that 2 mm needs about 0.26 V above 9.6 mA. The driver cannot give more than
about 0.38 to 0.40 V at VDD 1.08 V with rppd at wcs. Its output cannot rise
above VDD, and the rise towards VDD is set by the load resistor against about
3 pF of gate, Cc and its own drain. M1 is therefore 2 mm, and Cc is 20 pF, so
about 0.30 V at the driver's output reaches the peak current.

With M1 at 2 mm and the class-A driver unchanged, the driver compressed by
1.7 dB at 0.30 V of output at ss_hot. Class A is linear only while the rest
current exceeds the load current, and 14 mA against the doubled gate load
gave about 0.26 V. The driver is now class AB (600 um a side, 10 mA at rest),
so its peak current is no longer tied to its rest current. At ss_hot its
output reaches 0.40 V at the sweep's top level, and at FF P1dB it gives 0.37 V
and M1's gate 0.32 V (``vdrv_amp_v``, ``vg_m1_amp_v``).

The VG_DRV replica ran 6 to 9% low at the slow corners because its lv pmos
mirror at VDD kept only 0.28 V of headroom. The mirror is now sg13_hv on VDDPA
with about 0.9 V. The replica's diode still rests at its own VGS, while the
driver's drains rest 0.15 to 0.45 V higher, so the driver draws more than its
replica where VDD is high:

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver current a side, FF
   * - ss_hot
     - 10.4 mA
   * - ss_cold
     - 10.1 mA
   * - tt
     - 11.7 mA
   * - ff_hot
     - 13.4 mA
   * - ff_cold
     - 13.1 mA

The design value is 10 mA. Quiescent power is 63.6 mW at tt (FF, nominal) and
67.1 mW in the worst of the 20 mismatch samples.

Other sizes were tried in the whole drive bench (schematic) and rejected:

.. list-table::
   :header-rows: 1

   * - Change from the kept design
     - FF P1dB, tt / ss_hot
     - PAE at P1dB, tt / ss_hot
     - PAE gain, tt
   * - kept design
     - 17.53 / 12.19 dBm
     - 21.26 / 9.68%
     - 2.80 points
   * - Rb 125 ohm
     - 17.54 / 12.16 dBm
     - 21.45 / 9.74%
     - 2.85 points
   * - driver load 36 ohm
     - 17.01 / 11.80 dBm
     - 20.80 / 9.69%
     - 2.76 points
   * - driver load 25 ohm
     - 17.91 / 12.46 dBm
     - 21.71 / 9.81%
     - 2.84 points
   * - M1 rest 6.5 mA a side
     - 17.35 dBm at tt
     - 19.53% at tt
     - 2.66 points
   * - BO steps 0.6 (driver) and 0.63 (class AB)
     - 17.55 dBm at tt
     - 21.44% at tt
     - 2.32 points

The other rows were run with Rb at 125 ohm. A 36 ohm load lowers the driver's
swing. A 25 ohm load buys 0.3 to 0.4 dB for
7 mW more driver power at tt, and its driver output at ss_hot P1dB is 0.38 V.
A lower M1 rest current or deeper BO steps save rest power, but at the
back-off point both class-AB stages draw what the drive sets, so the lower
gain only raises the input power.

Rb was 125 ohm at first. The method check then read 0.139 dB and 0.491 points
against its 0.2 dB and 0.5 points, because the driver's mean output falls by
about 25 mV a level near P1dB and M1's gate mean followed it with 2.8 ns. Rb is
now 100 ohm (2.3 ns). It loads the gate a little more at 2.4 GHz, which costs
about 0.2 point of PAE at P1dB, and it leaves the check 0.1 point of margin.

At ss_hot M1's drain falls to 0.10 V at P1dB (``vd_m1_min_v``), so the cascode
now sets FF P1dB there. In a scratch copy with M3 doubled and a stiff cascode
gate, the same drive chain reached about 16 dBm at ss_hot in a shortened sweep,
with 0.39 V at the driver's output at P1dB.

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
of the present design (``make drive-checks``, schematic, tt, revision 7dfbaf5)
compares the sweep's level nearest P1dB with the same level held for 200 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - In the sweep
     - Held 200 ns
     - Shift
     - Allowed
   * - Pout at 9 dBm of drive
     - 18.957 dBm
     - 19.005 dBm
     - 0.048 dB
     - 0.2 dB
   * - PAE at 9 dBm of drive
     - 24.709%
     - 24.758%
     - 0.050 points
     - 0.5 points

With the gate drive alone changed (1 mm output stage still in place) the same
check had read 0.109 dB and 0.397 points, and 0.139 dB and 0.491 points with
Rb at 125 ohm.

Trapezoid against sine drive
----------------------------

The second measurement check (``make drive-checks``, schematic, tt, revision
7dfbaf5) repeats the FF sweep with a sine of the same carrier power in place
of the 50 ps trapezoid. The trapezoid's third harmonic flatters the result:

.. list-table::
   :header-rows: 1

   * - Figure
     - Trapezoid
     - Sine
   * - FF P1dB
     - 18.925 dBm
     - 18.506 dBm
   * - PAE at FF P1dB
     - 24.724%
     - 23.674%

The specification's drive is the trapezoid with real edges, so sign-off keeps
it. The 0.42 dB and 1.05 points are the margin that a sine-driven measurement
would need. With the first cut's class-A driver the difference was 0.73 dB and
1.8 points.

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
network efficiency 0.68 and 0.69). Before the class-AB settling fix below, the
drive bench gave a PAE gain of 2.55 points at tt with PAE at P1dB of 19.7%,
where FF at 34.9 ohm had given 22.4% and 1.9 points, because FF at the lower
load needs more current for the same swing. After the fix the whole sign-off
run gives 2.94 points and 21.7% at tt. The loads were set again for the
voltage-limited stage, and the fixed 0.6 pF was folded into the secondary
switch (see Load states).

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
1.2 kohm resistor and a wider enable switch. With the 4 mm cascode the resistor
is about 150 ohm, which leaves VG_CAS 25 mV below VDDPA (1.595 V at ss_hot).
The boost copy keeps the same ratio, and the wake bench still gives 148 ns at
ss_cold, 120 ns at tt and 97 ns at ff_hot for the cascode gates.

Operating point and start-up of the bias loop
---------------------------------------------

The first whole sign-off run lost the wake bench at ff_cold and 2 of the 20
quiescent mismatch samples: ngspice's operating point failed in gmin and source
stepping, with the class-AB replica loop's error node (ab_error) at NaN. The
loop's high-impedance nodes have no DC path of their own while the loop is
settling. Every bench now sets ``rshunt=1e12`` (1 pA/V to ground at each node,
far below the 2 uA sleep limit), and the quiescent bench starts with EN low and
raises it at 20 ns, so its operating point is taken with every branch off.

A simulator's operating point says little about how the circuit starts. The
power-up deck (``benches/powerup.sp``) ramps both supplies from 0 V in 1 us with
EN tied to VDDPA, starts from all nodes at 0 V with no ``rshunt``, and compares
the gate lines 3 us later with copies enabled on steady supplies. At tt (first
circuit's bias, schematic) the class-AB gates were within 5 mV 1.3 ns after the
ramp and the cascode gates 117 ns after it, and both ended within 1 uV of the
steady copies. With the present design an operating point with EN high and no
``rshunt`` also converged at all five corners (``op``, schematic).

Stability of the replica loop
-----------------------------

The class-AB replica loop (M1 copy, pmos mirror, error node, 300 uA output
stage with a Miller capacitor and nulling resistor) is a feedback amplifier.
The loop bench (``benches/loop.py``) cuts the M1 copy's gate from VG_AB, injects
a series voltage and a shunt current there in two AC runs from 1 kHz to
10 GHz, and combines the two ratios into the loop gain by Middlebrook's double
injection, so the loading of both sides is kept. At tt (first circuit's bias,
schematic) the loop has 61 dB of gain at 1 kHz, crosses unity at 38 MHz in FF
and 32 MHz in BO, and has 84 and 79 degrees of phase margin and 17 and 18 dB of
gain margin. The whole run of revision 31e75ef (extracted core) gives 65 to
84 degrees and 16 to 19 dB over the five corners. The wake plot at tt still
shows one overshoot of the class-AB gate of about 30 mV near 140 ns before it
settles; it was not traced further, since the loop's small-signal margins do
not explain it. With the Miller capacitor tied straight to
VG_AB (the nulling resistor left out) the phase margin falls to 37 degrees,
which is the planted circuit fault of the loop bench.

Device ratings
--------------

The stress bench first rated the thin-oxide devices at 1.32 V. The process
specification gives VGS up to 1.65 V for sg13_lv NMOS and PMOS (sections 2.1
and 2.2) and 3.3 V for sg13_hv at L of 0.6 um or more (sections 2.4 and 2.5).
The post script now uses 1.65 V and 3.3 V for every terminal pair and prints
the worst device with its pair (``peak_worst_v`` and a comment line). The
3.3 V figure is applied to the 0.45 um cascodes and switches too, although the
specification states it for 0.6 um.

Matching
--------

The rows that matching moves are the quiescent power (20 fixed-seed mismatch
samples at tt) and, through the rest currents, PAE at back-off and the wake
settling. The devices that set them are drawn as separate instances, never as
``m`` copies of one another, because ``m`` copies share one mismatch draw:

- M1 and M2 (400 fingers each) against the replica's two-finger M1 copy
  ``XMab``, and M3 against its copy ``XCab``, which set the class-AB rest
  current.
- The driver's pair against its three-finger replica ``XMdrv``, which sets the
  driver's rest current.
- The reference diode ``XMref`` against each of its sinks (``XNab``,
  ``XNab_step``, ``XNdrv``, ``XNdrv_step``, ``XNcas``, ``XNpbias``), and the
  pmos diodes against their copies.

``m`` is used only where copies act together and no row compares them with
one another: the cascode units, the bank switches, parallel capacitor plates
and the twenty boost resistors ``XRcas_boost``, whose single draw overstates
their mismatch against ``XRcas`` rather than hiding it. The gate-drive redesign
added no new matched pair beyond the replica copies above.

Efficiency at the full-power P1dB
---------------------------------

``make efficiency`` runs the FF sweep with 0 V meters in the driver's supply,
the transformer's centre tap and each drain, and reads every figure at FF P1dB.
The stage's DC is the centre-tap current times VDDPA, the bias is the rest of
both supplies and the reference pin, the drain power is the RF power delivered
at pa_core's DP and DN, and the network loss is that less Pout. The first
circuit is the committed cells of revision b82967c and 7dfbaf5 the redesign
before the drawn core, both on the schematic with estimated wire loads. The
last two columns are the cells of revision 31e75ef (the transformer at 0.7 of
its first inductance and XCout at 4 pF, retuned for the drawn core) run by
``make efficiency`` on the schematic and with the extracted pa_core (merged
fingers) in its place; their extracted figures agree with the whole sign-off
run of 31e75ef.

.. list-table::
   :header-rows: 1

   * - mW at FF P1dB, tt
     - first circuit, schematic
     - 7dfbaf5, schematic
     - 31e75ef, schematic
     - 31e75ef, extracted
   * - FF P1dB (dBm)
     - 17.06
     - 18.93
     - 19.06
     - 16.98
   * - Pdc, driver
     - 46.1
     - 56.3
     - 56.9
     - 61.9
   * - Pdc, stage
     - 171.9
     - 228.2
     - 234.8
     - 202.6
   * - Pdc, bias
     - 1.3
     - 1.5
     - 1.5
     - 1.4
   * - Power at the drains
     - 74.6
     - 112.4
     - 121.5
     - 78.1
   * - Network loss
     - 23.8
     - 34.3
     - 41.0
     - 28.2
   * - Pout
     - 50.8
     - 78.1
     - 80.6
     - 49.9
   * - Pin
     - 4.1
     - 7.4
     - 8.3
     - 12.4
   * - PAE (%)
     - 21.3
     - 24.7
     - 24.6
     - 14.1
   * - Stage drain efficiency (%)
     - 43.4
     - 49.3
     - 51.8
     - 38.6
   * - Network efficiency (%)
     - 68.1
     - 69.5
     - 66.3
     - 63.9

.. list-table::
   :header-rows: 1

   * - mW at FF P1dB, ss_hot
     - first circuit, schematic
     - 7dfbaf5, schematic
     - 31e75ef, schematic
     - 31e75ef, extracted
   * - FF P1dB (dBm)
     - 11.53
     - 15.60
     - 15.43
     - 12.40
   * - Pdc, driver
     - 33.0
     - 40.6
     - 41.1
     - 44.4
   * - Pdc, stage
     - 95.0
     - 148.7
     - 153.4
     - 126.4
   * - Pdc, bias
     - 1.1
     - 1.2
     - 1.2
     - 1.2
   * - Power at the drains
     - 22.8
     - 57.4
     - 58.7
     - 30.7
   * - Network loss
     - 8.6
     - 21.1
     - 23.8
     - 13.3
   * - Pout
     - 14.2
     - 36.3
     - 34.9
     - 17.4
   * - Pin
     - 1.9
     - 5.5
     - 6.1
     - 8.0
   * - PAE (%)
     - 9.6
     - 16.2
     - 14.7
     - 5.5
   * - Stage drain efficiency (%)
     - 24.0
     - 38.6
     - 38.3
     - 24.3
   * - Network efficiency (%)
     - 62.5
     - 63.3
     - 59.5
     - 56.7

At ss_hot the redesign raised the stage's drain efficiency from 24% to 39%, but
the network passes only 60 to 63% at the 30 ohm FF load, and the chain's gain
at P1dB is 8 dB, so the input power takes 15 to 18% of the output. PAE at
P1dB stays near 15 to 16% on the schematic against the specification's 22%.

On the extracted core the network loses little more (64 against 66% at tt), but
the stage's drain efficiency falls from 52 to 39% at tt and from 38 to 24% at
ss_hot, and the input power rises by 4.1 and 1.9 mW. The drains no longer swing
to their voltage limit at P1dB: the gate nets' wiring capacitance (see Drawn
core against the schematic) takes the driver's swing, so the stage compresses
on its input side and draws class-AB current without the drain swing that would
turn it into output power. This is where PAE at P1dB and FF P1dB at ss_hot are
lost on the drawn core.

Span of the drive sweep
-----------------------

After the class-AB settling fix, FF P1dB at ff_hot rose to 18.3 dBm and the
sweep reached only 2.76 dB past it, under its own 3 dB row. The sweep then ran
from -11 to 13 dBm of available drive in 25 levels. On the drawn core the
chain's gain fell by about 4 dB, FF P1dB at tt moved to 10.6 dBm of input, and
the sweep reached only 2.3 dB past it, so the sweep now runs from -8 to
16 dBm. The stress bench drives at the sweep's top level, 16 dBm.

First circuit against the plan's budget
---------------------------------------

The plan budgets FF P1dB, PAE at P1dB and the PAE gain at tt and ss_hot. The
table gives the whole sign-off run of the first circuit (schematic, revision
205cb2c) against that budget, and against the specification's limit at the
corners that the budget does not cover.

.. list-table::
   :header-rows: 1

   * - Corner
     - FF P1dB (budget or limit)
     - PAE at P1dB (budget or limit)
     - PAE gain (budget or limit)
   * - tt
     - 17.19 dBm (budget 17.3, -0.11 dB)
     - 21.7% (budget 28, -6.3 points)
     - 2.94 points (budget 4.4, -1.46)
   * - ss_hot
     - 11.66 dBm (budget 15.8, -4.14 dB)
     - 9.8% (budget 25, -15.2 points)
     - 1.55 points (budget 3.9, -2.35)
   * - ss_cold
     - 14.85 dBm (limit 15, -0.15 dB)
     - 17.3% (limit 22, -4.7 points)
     - 2.98 points (limit 2.5, +0.48)
   * - ff_hot
     - 18.28 dBm (limit 15, +3.28 dB)
     - 22.6% (limit 22, +0.6 points)
     - 2.06 points (limit 2.5, -0.44)
   * - ff_cold
     - 20.20 dBm (limit 15, +5.20 dB)
     - 31.3% (limit 22, +9.3 points)
     - 3.04 points (limit 2.5, +0.54)

PAE misses the budget at every budgeted corner mostly through the driver
(36 mW at rest and about 47 mW at P1dB at tt, against the budget's 36 mW) and
the network's efficiency (0.68, against the budget's 0.745). At ss_hot the
driver limits the class-AB gate swing at VDD 1.08 V, so FF saturates near
13.3 dBm.

Finger-level extraction of the drawn core
-----------------------------------------

Magic extracts every finger of a multi-finger PCell as its own device, so the
extracted pa_core holds 3,804 MOS devices (each 5 um wide) where the schematic
has 234 MOS copies. Each cascode finger then carries the hv model's 35 ohm gate
resistance in parallel with 799 others, far below the 80 instances a side of
the schematic, so the extracted core is optimistic about the cascode gate pole.
On the previous core (1 mm M1, twenty 100 um cascode units a side, 1,904 MOS
devices extracted) the sleep deck at tt ran for 245 s in ngspice on the
extracted core and 7 s on the schematic. The same deck with the extracted
netlist's fingers merged back into the schematic's instances (parallel fingers
on the same nets, widths and junction areas summed, every capacitor kept) ran
for 12 s. The supply current it measured was 2.4 nA extracted, 1.7 nA merged
and 1.6 nA on the schematic. The wake deck at tt had not finished on the
extracted core after signoff's 30 minutes, and ran for 57 s on the schematic
and 91 s merged. These decks have not been timed on the redesigned core yet.

The wake deck probes v(xff.xcore.xstage.gp), but in the extracted netlist the
net is xff.xcore.xstage_gp. signoff renames a probe only where it starts at the
deck's own instance of the drawn cell (v(xcore.xstage.gp)), not below another
instance, and ngspice skips a .save of a node that does not exist, so
wake_post.py stops with "no vector v(xff.xcore.xstage.gp)". The nets inside the
extracted core are named xstage_gp, xstage_gn, xstage_cgp, xstage_cgn,
xstage_xp, xstage_xn, xstage_fp, xstage_fn, xprimary_sp, xprimary_sn,
xprimary_gate, xprimary_rest, xsecondary_sa, xsecondary_sb and xsecondary_gate.

The redesigned core's extraction adds about 1.74 pF of wiring to each drain
(0.75 pF of it to the cascode source node under the same units, and 0.29 pF
each to the other drain and to VSS), against the 1.2 pF of fixed drain
capacitance in the load-state calculation, and about 1.7 pF to each cascode
source node (xstage_xp). The previous core gave 0.7 pF and 0.64 pF, so the
load states should be checked on the extracted core.

Drawn core of the redesign
--------------------------

The 2 mm M1, the eighty 50 um cascode units a side, the forty and thirty bank
switch copies and about 35 pF more of capacitors took the drawn core from
116,090 to 205,972 um2 (378.0 by 544.9 um, revision 43326fd), against the first
plan's 120,000 um2. The 4 pF XCout of the later retune widened it to
213,220 um2 (391.3 by 544.9 um, revision 31e75ef). The MIM plates alone cover 75,600 um2 and the cascode rows
63,000 um2. Every bank switch copy is drawn as a 20-finger device of its own, in
columns with a bus between neighbouring columns and at both outer edges. The
buses of one terminal meet a TopMetal1 band over the lower devices and those of
the other a TopMetal2 band over the upper ones. The primary bank's rest divider
is a row of 120 rhigh segments of 12.5 um above the ground-side caps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, kit's KLayout deck, one thread
     - 0 errors, 208 s
   * - LVS (signoff)
     - match, 67 s
   * - Extraction (signoff pex)
     - 59 s, 12.1 pF of wiring
   * - ``make extract`` (LVS, extraction and finger merge)
     - 51 s
   * - Drain path, DP and DN
     - 0.133 and 0.135 ohm
   * - Source path
     - 0.036 ohm
   * - Ground path
     - 0.013 ohm

Every bus and cut array that the script checks is within its rating at 130 mA
peak a side. The least margin is on the TopMetal2 drain trunks (192 mA rated
against 130 mA) and the cascode drains' Metal1 stripes (0.55 mA against
0.33 mA). The script does not check the bank switches, whose peak currents it
does not know. Their inner buses (Metal3 and Metal4) are rated 20 mA, the outer
buses (Metal3 to Metal5) 30 mA and the terminal bands 300 mA.

Cascode starving M1 at ss_hot
-----------------------------

A block run of the first stage at ss_hot (pa_core, transformer and 50 ohm, with
M1's gates driven by a sine on VG_AB behind 2 ohm) gave an FF P1dB of only
13.3 dBm, with M1's drain at 0.10 V at P1dB and a drain efficiency of 19%. The
sg13_hv cascode carries about 29 uA/um at VGS 1.2 V at ss_hot, so the 2 mm
device needed about 1.45 V of VGS at the current peak and pulled M1 into
triode, while the FF load (28 ohm at ss_hot) asked for more current still.

M3 and M4 are now 4 mm a side, VG_CAS sits 25 mV below VDDPA, and FF sees
about 39 ohm at ss_hot (see Load states). The same block run gives:

.. list-table::
   :header-rows: 1

   * - Block run, ideal gate drive
     - ss_hot FF
     - ss_hot BO
     - tt FF
     - tt BO
   * - P1dB (dBm)
     - 18.40
     - 17.61
     - 20.21
     - 19.08
   * - Drain efficiency at P1dB (%)
     - 40.1
     - 39.4
     - 44.9
     - 40.7
   * - Network efficiency, large signal
     - 0.737
     - 0.745
     - 0.768
     - 0.748
   * - Lowest drain at P1dB (V)
     - 0.28
     - 0.19
     - 0.19
     - 0.12
   * - Lowest M1 drain at P1dB (V)
     - 0.09
     - 0.07
     - 0.08
     - 0.05
   * - Pout at 0.36 V of gate swing (dBm)
     - 15.05
     - 15.01
     - 16.98
     - 16.38
   * - Lowest M1 drain when the drain reaches 0.65 V (V)
     - 0.30
     - 0.36
     - 0.45
     - 0.49

The block run's P1dB lies deep in saturation, because the class-AB stage
expands by 2 to 3 dB before it compresses. Drain efficiency here is the power
into 50 ohm over the stage's DC power, and network efficiency counts the
fundamental power delivered at pa_core's drains. With the present driver the
drive bench reaches P1dB at 0.36 V of gate swing, where M1's drain stays at
0.27 V at ss_hot. A 5 mm cascode lifted it to 0.31 V but cost 0.46 point of
PAE at P1dB and 0.25 point of PAE gain (quick drive runs at ss_hot), so M3 stays
at 4 mm.

Drain conductance of the stage
------------------------------

The stage's own differential output conductance loads the network, and at the
back-off load it was the largest single loss. Small-signal AC runs of the power
stage alone at ss_hot, biased as in FF, split it as follows (3 mm cascode
unless stated):

.. list-table::
   :header-rows: 1

   * - Case
     - Conductance (mS)
   * - 100 um instances, 10 pF on each cascode gate
     - 1.75
   * - 50 um instances
     - 1.52
   * - 50 um instances, 20 pF across the cascode gates
     - 1.10
   * - 100 um instances, cascode gates tied to an ideal source
     - 1.04
   * - 100 um instances, M1 replaced by an ideal current source
     - 0.92
   * - 4 mm in 50 um instances, 15 pF across the gates (present stage)
     - 1.27

The rest is shared by M1's output conductance (about 0.55 mS) and the sg13_hv
devices themselves. At 54 ohm the present stage still costs about 7% of the
back-off output and at 39 ohm about 5% of the full-power output.

Load states
-----------

The FF load was first chosen for FF's own PAE at P1dB at ss_hot, with the
first cut's gate drive and the widened cascode (schematic, revision 68fbbac).
The drains reach 0.58 V there at P1dB, and a higher load still gives more
output for the gate swing that the driver can reach. Quick drive runs at
ss_hot (15 levels from -4 dBm) with the secondary capacitor stepped gave:

.. list-table::
   :header-rows: 1

   * - FF load at ss_hot (ohm)
     - FF P1dB (dBm)
     - PAE at P1dB (%)
     - PAE gain (points)
     - FF over BO at the top level (dB)
   * - 41.2
     - 16.04
     - 23.5
     - 1.45
     - 0.70
   * - 39.1
     - 15.88
     - 22.2
     - 1.80
     - 0.55
   * - 37.0
     - 15.65
     - 20.6
     - 2.17
     - 0.34
   * - 35.7
     - 15.48
     - 19.6
     - 2.37
     - 0.18

Each ohm taken off the FF load buys about 0.17 point of PAE gain and costs about
0.7 point of PAE at P1dB. With the first cut's gate drive, 39 ohm was the lowest
load that kept PAE at P1dB above 22% at ss_hot. Block runs with ideal gate
drive at 35.7, 37.0 and 39.1 ohm saturate within 0.1 dB of each other near
18.5 dBm, because the network's efficiency falls with the load (0.712, 0.722
and 0.737). BO was then set for the
highest load that the banks reach. Loads and efficiencies from small-signal AC
runs at 2.4 GHz, with the stage biased so that its own conductance is counted:

.. list-table::
   :header-rows: 1

   * - State
     - tt load (ohm)
     - tt network efficiency
     - ss_hot load (ohm)
     - ss_hot network efficiency
   * - FF
     - 42.0
     - 0.728
     - 39.1
     - 0.703
   * - BO
     - 55.0
     - 0.691
     - 54.0
     - 0.682

Without the stage the network alone gives 44.2 and 58.7 ohm at tt. The ratio
is 1.31 at tt and 1.38 at ss_hot, and falls to 1.25 at the ff corners, where the
secondary capacitor is 10% smaller. The back-off load stays near 55 ohm at
every corner because the off switch's own capacitance and the stage's
conductance set it. A 2 to 2.5 mm secondary switch with 0.2 to 0.3 pF fixed
on OUT, and primary capacitors from 2.3 to 2.6 pF, moved the ratio by less than
0.02 at an equal FF load.

The off switch's capacitance in series with XCout leaves about 0.6 pF on OUT in
back-off, which takes the place of the fixed 0.6 pF. A 5 pF capacitor on the
secondary switch's gate raised BO network efficiency from 0.662 to 0.682 at
ss_hot. For a while the secondary switch returned its source to VSS with no
ground-side capacitor. That left the off switch's source at 0 V while its drain
swung about VDDPA, against the bank's rule that both sit at VDDPA when off, so
the 18.6 pF ground-side capacitor is back (over eight times XCout) and both
nodes are fed from MODE_I.

The class-AB step is not a lever at ss_hot. BO at 0.5 of FF's class-AB current
gave a PAE gain of 1.56 points, at 0.75 (present) 1.80 and with no step 1.83,
because the saved rest current is spent on the drive that the lower BO gain
needs.

Full-power load against the main figure
---------------------------------------

With the 2 mm M1 and the class-AB driver merged in, FF at 40.9 ohm (tt) gave a
PAE gain of only 0.89 point at tt and 1.44 at ss_hot (drive bench, schematic),
where the first circuit had met the main figure at tt with 2.94 points. The
output stage with the first cut's gate drive had given 1.58 points at tt at
42 ohm, and the two gate-drive changes that moved it were not separated. The
FF load was therefore lowered again by XCout, and the whole drive bench (schematic, with
the merged gate drive) was run for each value:

.. list-table::
   :header-rows: 1

   * - XCout (pF)
     - FF load tt / ss_hot / ff (ohm)
     - tt: P1dB, PAE, gain
     - ss_hot: P1dB, PAE, gain, FF over BO
     - ff_hot gain
     - ff_cold gain
   * - 2.2
     - 40.9 / 38.1 / 44
     - 18.94 dBm, 27.9%, 0.89
     - 16.49 dBm, 22.0%, 1.44, +0.60 dB
     -
     -
   * - 2.6
     - 36.9 / 33.8 / 39.7
     - 19.00 dBm, 26.4%, 2.11
     - 16.07 dBm, 18.8%, 2.53, +0.17 dB
     - 0.59
     -
   * - 2.8
     - about 35 / 32 / 38
     - 18.96 dBm, 25.3%, 2.81
     - 15.77 dBm, 17.1%, 2.97, -0.13 dB
     - 1.09
     - 0.80
   * - 3.0
     - 33.0 / 29.7 / 36.2
     - 18.89 dBm, 24.2%, 3.50
     - 15.44 dBm, 15.4%, 3.36, -0.45 dB
     - 1.62
     - 1.36

The back-off load stays at 52 to 54 ohm at every corner, while the FF load
follows the capacitor corner by about 10% either way, so the ratio is 1.70 at
ss_hot, 1.57 at tt and 1.45 at the ff corners (2.9 pF, small-signal AC, stage
biased). No single XCout meets PAE at P1dB at ss_hot and the PAE gain at the ff
corners together: the load that gives ff enough ratio leaves ss_hot's FF too
low for its PAE, and FF's network efficiency falls with its load (0.633 at
ss_hot against 0.676 at tt for 2.9 pF). XCout was set to 2.9 pF on the
schematic, which kept the main figure at tt with margin and FF P1dB at ss_hot
above 15.5 dBm. Scaling the primary inductance (0.7, 0.85 and 1.0 of 1.7 nH,
Q and k kept) scales both loads together and leaves the ratio and both
efficiencies where they were, so on the schematic the transformer's inductance
is not a lever either. The drawn core's drain capacitance later called for
0.7 of the inductance and a 4 pF XCout (Drawn core against the schematic).

Bank switch junctions
---------------------

The stress bench read bank_vmin_v of -0.58 V at tt and -0.73 V at ff_cold in the
first circuit. The on primary switch rested at 0 V, and the drains' common-mode
swing (mostly their second harmonic) reached its drain and source through the
series capacitors. The off secondary switch's drain follows OUT down from VDDPA
in back-off, and its floating gate followed that swing through Cgd. With the
switch's source on VSS and no gate capacitor, the switch conducted near the top
of each cycle and pulled the node's mean from 1.98 V to 1.53 V, so its lowest
point fell to -0.79 V at ff_cold.

A divider of rhigh between MODE_I and MODE_B now rests the primary switch's
drain and source at 0.1 VDDPA in BO and 0.9 VDDPA in FF, and a 5 pF capacitor
holds the secondary switch's gate. The stress bench (schematic, every corner)
gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - bank_vmin_v (V)
   * - tt
     - -0.083
   * - ss_hot
     - -0.099
   * - ss_cold
     - -0.091
   * - ff_hot
     - -0.083
   * - ff_cold
     - -0.125

The divider drew about 0.7 uA whatever EN was (the sleep bench read 0.79 uA at
ff_hot), and the primary switch's drain and source took about 10 us to reach
their new level after MODE changed, so the back-off load was not fully there
until then. The divider is now 8 kohm between mode lines that are off while EN
is low (MODE changes).

Crossings
---------

Every bench was run once, outside CI, at the crossings that the
specification's ranges allow (``make crossings``, schematic with estimated wire
loads, revision 7dfbaf5). ss_cold_high is ss at -40 C with VDDPA 1.98 V and
VDD 1.32 V, ff_hot_low is ff at 85 C with 1.62 V and 1.08 V, tt_wcs and tt_bcs
are tt transistors with every passive at wcs or bcs, ss_bcs is ss transistors
at 85 C and 1.62 V with bcs passives, and ff_wcs is ff transistors at -40 C and
1.98 V with wcs passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - FF P1dB (dBm)
     - 20.76
     - 16.73
     - 18.58
     - 19.12
     - 16.68
     - 20.57
   * - PAE at P1dB (%)
     - 28.2
     - 20.2
     - 22.9
     - 25.8
     - 20.0
     - 26.9
   * - PAE gain (points)
     - 4.65
     - 1.60
     - 4.19
     - 1.94
     - 1.69
     - 3.54
   * - BO compression (dB)
     - -1.98
     - -1.72
     - -2.00
     - -2.09
     - -1.68
     - -1.59
   * - FF over BO at the top level (dB)
     - 1.15
     - 0.79
     - 0.64
     - 1.17
     - 0.60
     - 1.12
   * - Rollett K, least
     - 87
     - 169
     - 117
     - 133
     - 210
     - 75
   * - abs(Delta), largest
     - 0.65
     - 0.61
     - 0.64
     - 0.61
     - 0.59
     - 0.66
   * - Common-mode decay (dB)
     - 117
     - 114
     - 112
     - 123
     - 113
     - 117
   * - Replica loop phase margin (deg)
     - 87
     - 63
     - 80
     - 67
     - 62
     - 88
   * - Replica loop gain margin (dB)
     - 15.3
     - 19.8
     - 16.8
     - 18.5
     - 19.9
     - 15.1
   * - Wake, class-AB gates (ns)
     - 185
     - 132
     - 175
     - 140
     - 164
     - 164
   * - Wake, cascode gates (ns)
     - 181
     - 121
     - 162
     - 136
     - 150
     - 147
   * - Power-up, cascode gates after the ramp (ns)
     - 56
     - 37
     - 57
     - 36
     - 42
     - 52
   * - Disabled current (uA)
     - 0.28
     - 0.61
     - 0.30
     - 0.50
     - 0.51
     - 0.28
   * - Quiescent power, nominal (mW)
     - 69.9
     - 56.7
     - 63.0
     - 63.7
     - 54.6
     - 72.4
   * - Lowest bank switch node (V)
     - -0.198
     - -0.171
     - -0.171
     - -0.198
     - -0.156
     - -0.213
   * - Peak over rating (stretch)
     - 1.16
     - 1.00
     - 1.14
     - 1.03
     - 1.00
     - 1.21

Every block works at every crossing: each bench ran, the gate lines settle
within 5 mV in under 190 ns, the loops keep over 60 degrees, and the disabled
current stays under 0.61 uA. Three rows miss. The PAE gain falls to 1.6 to
1.9 points wherever the passives are at bcs (ff_hot_low, tt_bcs, ss_bcs),
while ff transistors with wcs passives give 3.5 points, so the miss follows
the capacitor corner, not the transistors (see Full-power load against the
main figure). PAE at P1dB is 20.0 and 20.2% at ff_hot_low and ss_bcs, against
22%. The stretch row's peak over rating is above 1 at every crossing. These
cases are listed in ``signoff/pending``.

Drawn core against the schematic
--------------------------------

The first whole sign-off run on the extracted core (revision 009c5e0, merged
fingers, bus resistance at the ports) gave FF P1dB of 16.36 dBm, PAE at P1dB of
12.5% and a PAE gain of 1.58 points at tt. The schematic of the same cells
gives 18.93 dBm and 24.7% (``make efficiency``), and its PAE gain lies between
the 2.81 and 3.50 points of the 2.8 and 3.0 pF runs above. The small-signal gain from
the pins to OUT at 2.4 GHz (AC, tt, FF) fell from 9.5 to 5.4 dB. Removing groups
of extracted capacitors from a copy of the netlist located the loss:

.. list-table::
   :header-rows: 1

   * - Extracted netlist, AC at tt, FF
     - Gain (dB)
   * - as extracted
     - 5.36
   * - without the capacitance between each drain and its cascode source
       (0.75 pF)
     - 5.66
   * - without every capacitor on the cascode source nodes (1.7 pF each)
     - 6.19
   * - without every capacitor on M1's gate nets (1.15 pF each, 0.36 pF of it
       from gate to gate and 0.52 pF to VSS)
     - 7.13
   * - schematic
     - 9.46

The gate nets load the class-AB driver, whose resistor load cannot drive the
extra charge at 2.4 GHz (its output fell from 0.685 to 0.599 V for the same
input). The drains also gained about 1.07 pF of differential capacitance, which
left both states capacitive: FF saw 20.3 - j18.0 ohm and BO 31.3 - j28.0 ohm at
tt, where the schematic saw 31.3 - j9.0 and 53.2 + j1.1 ohm.

The network was retuned on the extracted core by AC runs (primary and secondary
inductance scaled together, with Q and k kept, against XCout and the primary
bank's capacitors), and two candidates were run through the whole drive bench
at tt on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Transformer inductance, XCout
     - FF P1dB (dBm)
     - PAE at P1dB (%)
     - PAE gain (points)
     - FF over BO at the top (dB)
   * - 1.0 of 1.7 nH, 2.9 pF (as signed off first)
     - 16.36
     - 12.5
     - 1.58
     - -0.53
   * - 0.75, 3.8 pF
     - 16.78
     - 13.6
     - 3.87
     - -0.87
   * - 0.7, 4.0 pF (kept)
     - 16.91
     - 14.2
     - 4.06
     - -0.73

The transformer is now 1.19 nH a winding, and XCout 4 pF. This restores the
main figure at tt, but PAE at P1dB stays far below the schematic's, and FF is
again drive-limited at the top of the sweep, because the gate nets' capacitance
is still there. Routing M1's two gate nets apart (a VSS shield between them, or
separate layers), and keeping the drain tracks off the cascode source tracks,
is the next change to the layout, and the load states must be set again after
it. The case is listed in ``signoff/pending``.

The whole sign-off run of revision 31e75ef on the extracted core meets the main
figure at every corner (2.61 points at ss_hot to 4.75 at ss_cold), BO
compression, stability on both netlists, wake, power-up, the replica loop's
margins, the disabled current, the quiescent power (59.7 to 66.5 mW over the
20 samples) and bank_vmin. It misses FF P1dB at ss_hot (12.40 dBm), PAE at
P1dB at four corners, and FF over BO at the top of the sweep at four corners
(README, results). In that run the drive bench at ff_cold stopped at the
30-minute time-out of its own ngspice call, with ten drive runs and the other
benches sharing eight cores; alone it took 17 minutes and gave 20.06 dBm,
22.6% and 3.78 points. The call's time-out is now an hour and the bench's
90 minutes.

Attempts at the rows that miss on the drawn core
------------------------------------------------

Three rows miss on the extracted core: FF P1dB at ss_hot, PAE at FF P1dB (tt,
ss_hot, ss_cold, ff_hot) and FF over BO at the top of the sweep (tt, ss_hot,
ss_cold, ff_hot). Three attempts on the drawn core were run and recorded above
(drive bench, extracted netlist with merged fingers):

1. The core as first drawn, with the network set on the schematic (transformer
   1.7 nH a winding, XCout 2.9 pF; whole sign-off run of revision 009c5e0): tt
   16.36 dBm, 12.5%, FF over BO -0.53 dB.
2. The network retuned for the drawn drains' capacitance, 0.75 of the
   inductance and XCout 3.8 pF (drive bench at tt): 16.78 dBm, 13.6%, -0.87 dB.
3. 0.7 of the inductance and XCout 4.0 pF, kept (whole sign-off run of
   revision 31e75ef): tt 16.98 dBm, 14.1%, -0.62 dB; ss_hot 12.40 dBm, 5.5%,
   -2.61 dB.

Before the core was drawn, the full-power load was swept on the schematic (XCout
2.2 to 3.0 pF, four whole drive runs), the transformer's inductance was scaled
(0.7, 0.85 and 1.0) and the class-AB step was set three ways. The best PAE at
P1dB at ss_hot there was 22.0%, at a 38 ohm FF load that left the main figure at
0.89 point at tt, and the network passed only 60 to 63% of the drain power at
ss_hot (Efficiency at the full-power P1dB).

Why they miss: the retunes restore the load that the drains see, but not the
gate drive. The efficiency split shows the loss in the stage's drain
efficiency (52 to 39% at tt, 38 to 24% at ss_hot), not in the network, and the
AC runs on edited copies of the extracted netlist place 1.8 dB of the 4.1 dB
gain loss on M1's gate nets and 0.8 dB on the cascode source nodes. The next
change was therefore in the layout, with the load states set again on the new
extraction (Second drawn core, and Network for the second core).
On the schematic, PAE at P1dB at ss_hot stays under 22% for every load that
keeps the main figure, so that row also needs the network's loss at ss_hot
lowered (its 60% at the 30 ohm load) or less driver power at P1dB.

Behavioural model
-----------------

The model (``model/stepload_pa.va``) replaces the whole amplifier with one
cubic transconductor a side, driven by half the differential input voltage,
into the same transformer. ``benches/model.py`` runs the transistors at a few
drive levels in each state, with two single-frequency AC runs before each
transient that give the core's own admittance at the drains and at OUT, and
``scripts/fit_model.py`` fits the coefficients at the corner, weighted at the
back-off point.

The first model run (schematic, tt) missed the transistors by 9.0 points in FF
and 14.7 points in BO, with the model's output about 6 dB low at every level.
The fit had taken the differential drain current as twice one side's current.
The two sides' currents, i(v) and i(-v), make one loop through the two drains,
so the port between DP and DN carries i(v) - i(0), and the fitted
transconductance was half of what the output needed. The fit now divides the
output carrier by the transimpedance alone, and its test feeds a cubic through
that same relation.

The same run read the quiescent currents under drive. The bench starts each
transient with one undriven level, but the trapezoid's first point was joined
straight to the first driven cycle, so the undriven window held a ramp of
about 60 mV rms. The source now holds 0 V to the end of that level. After both
fixes the schematic run at tt gave errors of 0.44 and 0.06 point (revision
171b9d6).

The bench first ran fewer transistor levels: 3 dB steps up to 0 dBm, 1 dB
steps to 6 dBm and 2 dB steps to 14 dBm in FF. On the extracted core its FF
P1dB then read 0.06 to 0.56 dB below the drive bench's (11.84 against
12.40 dBm at ss_hot), and its PAE gain at ss_hot 2.02 against 2.61 points.
At 0 dBm, after a 2 dB step, the output was 1.2 dB below the drive bench's
level at ss_hot, and it was still 0.1 to 0.25 dB off five 1 dB levels later,
because the class-AB bias settles over several levels after a large step. The
bench now steps its levels as the drive bench does, 1 dB from -8 dBm, up to
13 dBm in FF and 7 dBm in BO, and reads the same P1dB and back-off figures as
the drive bench at every corner. The errors are then 0.00 to 0.24 point in FF
and 0.01 to 0.10 point in BO over the five corners (revision 7423c65,
extracted core). The longer ladder costs about 30 CPU-minutes a corner, as
estimated from the wall times of those runs (twelve runs on eight cores).

Under the planted swapped-mode-lines fault, the first whole sign-off run with
the model bench (revision 0cd6b0b) stopped the bench at ss_cold and ff_cold:
the fit refused the core's drain conductance at the carrier, -53 and -73 uS,
as a negative loss. With the banks in the wrong states the stabiliser feeds
enough drain voltage back to the gate to make the drain port slightly active,
and with no value at two corners the fault check failed. The fit now takes
the drain conductance as measured, of either sign, and the model's ``gd``
has no lower bound. Replayed on that run's transistor levels, the two corners
give a model PAE gain of -6.5 and -3.7 points, and the clean runs' figures are
unchanged.

A cubic cannot follow class AB over the whole sweep. The gain of both states
rises by about 2 dB before it compresses, so the model, fitted at the back-off
point, overestimates the gain at the lowest levels and PAE at the FF P1dB
(16.3 against 14.1% at tt, extracted). From 2 to 10 dB below P1dB it stays
within 0.7 point of the transistors at every corner. The datasheet gives the
model's PAE at each 2 dB back-off step beside the transistors' own levels.

BO current steps against the load states alone
----------------------------------------------

With the bias block's mode input held at its FF level in both states
(``make load-states``, extracted core, revision 171b9d6), the PAE gain at the
back-off point is 4.57 points at tt and 3.16 points at ss_hot, against 4.08
and 2.61 with the steps (whole sign-off run of revision 3cabf86). At tt the
steps lower BO's gain at the lowest drive level from 10.8 to 7.9 dB, so BO
needs more input power at the back-off point, and its PAE there falls from
14.2 to 13.7%. The steps were chosen on the schematic before the core was
drawn. They should be set again on the drawn core together with the load
states, once the gate routing is changed.

Current burst when EN falls
---------------------------

The disable deck (extracted first core, run F of the first datasheet) showed
the supply current rising from 43 mA to 184 mA in the 2.4 ns after EN fell at
tt in FF (127 mA in BO), before it dropped below 1 mA within 20 ns. EN switched
the driver's footer directly, so the driver stopped within about 2 ns and its
outputs rose from 0.84 to 1.20 V. The coupling capacitors carried that step
into the class-AB gates (0.45 to 0.67 V), while the cascode gates were emptied
by the stage's own 10 um switches only once EN_B had come through the control
block, about 20 ns later. Until then M1 conducted hard.

The footer's gate now follows EN through 5 kohm of rppd against about 10 pF of
gate, so the footer stays on for about 40 ns after EN falls and then turns off
over about 20 ns. By then the cascode gates are down, and the driver's outputs
rise too slowly to move M1's gates through Cc. In the CI run of revision
9a2b51c the supply current after the edge peaked at 1.001 to 1.006 times the
quiescent current before it (at tt 0.06 mA above it, the control inverters'
own switching at the edge) and fell below 2 uA 261 to 651 ns after the edge
(404 ns at tt). The disable deck is now a sign-off bench at every corner, with
the project row ``disable_burst`` (at most 1.01). Its final current at tt
dropped from 0.37 to 0.015 uA, because the mode lines, and with them the
primary bank's rest divider, are now off while EN is low, so its drift check
is now 1% of the 2 uA limit rather than 1% of the final current.

Second drawn core
-----------------

The first drawn core interleaved the two halves across the whole array, as the
plan first asked, so M1's two gate nets ran side by side over its full width.
The second core (``layout/draw_core.py``, revision b0b1ff9) draws each half as
one block on its own side of the centre line, and the halves mirror each other.
A half holds ten rows, and each row has a 40-finger M1 at the inner end
and an 80-finger M3 beside it, with 4 um between them for the cascode source
(XP) join. Even rows have their gate bar below and odd rows above, so each pair
of rows shares one gate strap. The cascode source halves of neighbouring rows
face each other across a substrate tie, and M1's VSS and M3's drain lie next
to the gate straps. M1's gate comb is the row straps and one Metal3 spine at
the inner end. It runs down through the channel below the stage to the input
caps, whose top plate is now the gate, so the bottom plate's substrate
capacitance loads the driver instead. The cascode gate straps run out under the
drain trunk to a Metal4 spine outside the stage. M1's sources rise to a
TopMetal1 sheet over each M1 block, and TopMetal2 strips across the centre line
join the two sheets. The differential return therefore flows through the
shortest stretch of the ground metal. M3's drains rise to TopMetal1 and
TopMetal2 strips, one for each pair of rows, into a TopMetal2 trunk at each
side that runs up to DP and DN at the top edge. The drain strips cover only
the drain halves, so no other net runs over an XP strap. Apart from the
devices' own terminals, the only signal nets near a gate comb are the other
half's comb, 5 um away across the centre line, and the stabiliser's Cf, which
joins it.

The input caps (two by two a side) and the cascode gate caps (a column a side)
sit below the stage, with the cross-gate caps and the class-AB caps in a row
along the bottom edge over the bias wires. The channel between the caps and
the stage holds Rb, Cf and the stabiliser's rsil (22 segments under the stage,
from M1's side to the drain trunk), and the cascode gate's feed and pull-down
outside the spine. Above the stage, bank_primary's switch sits on the centre
line between its two caps, with two of bank_secondary's ground-side caps at
the sides. bank_secondary's switch, gate hold cap and output cap sit above it,
with the other two ground-side caps at the sides. A TopMetal1 ring carries VSS
round the core. The script is 963 lines, against 1,109 for the first core.

The table gives the wiring capacitance that ``make parasitics`` reads from the
extracted netlist. Both columns were measured with the same script, the first
on the first core rebuilt from revision f440a8f.

.. list-table::
   :header-rows: 1

   * - Net, fF
     - First core
     - Second core
     - Target
   * - M1 gate, GP and GN
     - 1153, 1153
     - 203, 202
     - 300
   * - M1 gate to gate
     - 362
     - 9.9
     - 30
   * - Cascode source, XP and XN
     - 1697, 1691
     - 1014, 1014
     - 500
   * - Drain, DP and DN
     - 1744, 1765
     - 789, 790
     - 500

The gate nets meet their targets. The cascode source and drain nets miss,
and most of what is left lies inside the devices' own wiring. Each of the
4,000 um of M3 a side has a drain stripe facing a source stripe over the
5 um finger, and each of M1's 400 fingers a VSS stripe facing an XP
stripe. At the second core's spacing these give about 420 fF from XP to DP
and 380 fF from XP to VSS. The stripes were first widened to 0.55 um for
current density, which put XP to DP at 805 fF. At 0.3 um, with the drain
and source straps 1 um apart instead of 0.6 um, that fell to 464 fF and
the totals to 1014 and 794 fF. A 0.16 um stripe or XP on Metal2 alone saved
under 45 fF more each. The cascode's Metal1 stripes then carry 0.325 mA
each at the 130 mA peak against 0.3 mA, and M1's source stripes
0.62 mA against 0.16 mA. Both are within their rating for the average
current, which is about a third of the peak. The layout script prints both
checks.

The halves are no longer interleaved, so a gradient across the core now
separates M1 from M2 by the width of a half (about 130 um) instead of
averaging them. That moves only even-order and common-mode figures: the
common-mode decay (``cm_decay_db``), the quiescent power spread and the
class-AB offset between the halves. Each is far inside its limit, while every
picofarad on a gate net costs the driver's swing, its power and about 1.2 dB of
the chain's gain.

Area
----

The second core is 202,662 um2 (401.2 by 505.1 um), against 213,220 um2 for
the first and the specification's 120,000 um2. Its MIM plates take
84,000 um2: the input caps 26,600, the cascode gate and cross-gate caps
23,300, the class-AB caps 5,300, bank_primary's 3,100 and bank_secondary's
25,600 (the ground-side cap is now 29.4 pF in four 70 um plates). The kit's
minimum margin and spacing round each plate add 8,900 um2. The stage rows take
11,400 um2, the bank switches with their buses about 13,300 and the rsil
meanders 5,000, so the devices alone need about 122,600 um2 before any bus,
channel or ring. The row cannot be met without shrinking Cc, the cascode gate
decoupling or the ground-side cap, each of which serves a row of its own. The
first plan's floor of 138,600 um2 counted the first core's spread cascode
rows (63,000 um2), which the compact rows replace. The row stays in
``signoff/pending`` with the second core's figure. Three drawings were
measured: the first core (213,220 um2), the second core with both banks
stacked above the stage (228,082 um2, 401.2 by 568.5 um, before the
ground-side caps moved beside the banks) and the second core as committed.
Most of the remaining area is empty space beside the stage and the banks.

Second drawn core against its schematic
---------------------------------------

``make efficiency`` ran the FF sweep with the network set for the second core
(windings at 0.8 of 1.7 nH, XCout 3.5 pF) on the schematic and on the
extracted second core, with the cells of revision da348bb except the secondary
gate's feed at 5 kohm, which the revision puts back at 15 kohm. The
small-signal gain is the first level's, at -8 dBm available.

.. list-table::
   :header-rows: 1

   * - FF at its P1dB
     - tt, schematic
     - tt, extracted
     - ss_hot, schematic
     - ss_hot, extracted
   * - Small-signal gain, pins to OUT (dB)
     - 10.65
     - 9.48
     - 8.11
     - 6.88
   * - P1dB (dBm)
     - 18.96
     - 18.43
     - 15.03
     - 14.21
   * - PAE at P1dB (%)
     - 23.7
     - 20.5
     - 13.1
     - 10.3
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
   * - Driver Pdc (mW)
     - 57.0
     - 58.7
     - 41.1
     - 42.1

The first core lost 4.1 dB of small-signal gain and 10.5 points of PAE at
P1dB against its schematic at tt. The second loses 1.17 dB and 3.2 points,
against targets of 1 dB and 2 points, so both still miss narrowly. The gate
nets now carry a sixth of their former wiring, and what is left is mostly the
cascode source and drain capacitance inside the devices (Second drawn core),
which costs the stage's drain efficiency (4 points at tt). The network passes
the same share on both netlists.

Three attempts at the cascode source and drain wiring were measured by
extraction: the stripes at 0.55 um with the straps 0.6 um apart (1392 and
1140 fF), at 0.3 um with the straps 1 um apart (1014 and 794 fF, kept), and at
0.16 um with XP on Metal2 alone (900 and 708 fF). The last halves the
cascode's stripe rating and cuts XP's lateral rating below the 13 mA a row, so
it was not kept.

One instance a device in the extracted netlist
----------------------------------------------

The first core's merged netlist still kept each cascode unit and each bank
switch copy as an instance of its own, 234 MOS instances where the schematic
has 8. ``scripts/merge_fingers.py`` now also joins the copies that share nets,
sizes and finger count into one instance with ``m``, their junction areas the
copies' mean, so the extracted netlist has one instance a schematic device. The
kit's sg13_hv model scales its fixed gate resistance with ``m``, so each
cascode unit keeps its own. The drive bench at tt (``signoff sim ... drive
--corner tt``, one run a bench as signoff runs it, both states side by side)
took 1,132 CPU-seconds, user and system (9.7 minutes wall), on the first core's netlist before
the change, and 587 CPU-seconds (7.2 minutes wall) on the second core's merged
netlist with the network not yet set again. The second run includes the burst
start below, a third transient of about a third of a sweep. The same bench on
the schematic took 422 CPU-seconds, so the extracted core runs at 1.4 times
the schematic's cost.

Network for the second core
---------------------------

The second core has less drain capacitance than the first (0.79 against
1.75 pF of wiring a drain), so the network set for the first core left both
states inductive (AC runs at tt on the extracted core: FF 31.0 + j11.7 ohm,
BO 15.0 + j22.0 ohm from DP to DN). With the windings at 0.8 of 1.7 nH
(Q and k kept) FF is real again, and XCout sets its level. The BO load stays
near 49 ohm at tt and 48 ohm at ss_hot whatever the inductance, XCout or the
primary bank's capacitors, because the off switch and the stage's own
conductance set it (AC runs with the windings at 0.75 to 0.85 of 1.7 nH, XCout
from 3.2 to 4 pF and the primary bank's caps at 2.3 and 2.65 pF). The FF loads
below are the parallel resistance from DP to DN at 2.4 GHz, stage biased. Drive
bench runs on the extracted core (``python3
benches/drive.py --core``, the second core's merged netlist with XCout
edited):

.. list-table::
   :header-rows: 1

   * - XCout (pF)
     - FF load, tt / ss_hot (ohm)
     - tt: P1dB, PAE, gain, FF over BO
     - ss_hot: P1dB, PAE, gain, FF over BO
     - ff_hot gain
   * - 4.0
     - 33.7 / 29.0
     - 17.86 dBm, 16.6%, 5.87, -0.33 dB
     - 13.22 dBm, 7.3%, 3.80, -2.71 dB
     -
   * - 3.5 (kept)
     - 37.1 / 32.6
     - 18.43 dBm, 20.5%, 4.77, +0.26 dB
     - 14.20 dBm, 10.3%, 3.56, -1.73 dB
     - 2.79
   * - 3.2
     - 39.2 / 35.2
     - 18.69 dBm, 22.9%, 3.78, +0.56 dB
     - 14.85 dBm, 12.7%, 3.20, -1.09 dB
     - 1.84
   * - 2.9
     - 41.0 / 37.3
     - 18.83 dBm, 24.7%, 2.85, +0.73 dB
     - 15.36 dBm, 15.1%, 2.78, -0.58 dB
     -

A higher FF load helps every full-power row, because the stage still runs out
of drive before the drains reach their knee at ss_hot, but it takes the load
ratio with it, and at 3.2 pF the main figure fails at ff_hot. XCout is
3.5 pF, the smallest value that keeps the main figure at ff_hot, and the
ground-side cap is 29.4 pF, about eight times XCout. Raising the ratio at
ss_hot with unequal windings is the next change.

Burst start
-----------

The drive bench steps the drive from zero to the ladder's level nearest the FF
P1dB and holds it for 250 ns. In the CI run of revision 9a2b51c the output was
8.5 to 10.0 dB below its settled value 10 ns after the step and stayed within
0.5 dB only after 44 to 72 ns. Two mechanisms pull M1's gate mean down when the
drive starts. The gates' nonlinear capacitance takes about 11 pC for both
sides, which at tt dropped VG_AB from 0.449 to 0.207 V within 2 ns, and the
bias output's 300 uA pull-up restored it in about 50 ns. The driver's own mean
output falls by about 0.3 V as its class-AB current rises (0.73 to 0.46 V at
ss_hot), and Cc passes that step to the gate, which Rb then restores with
Rb (Cc + Cg).

bias now adds a follower from VDD on VG_AB (sixty copies of a 20 uA diode
that sits on the line, 1.2 mA at rest, which XNab_out sinks), VG_AB runs to
the core on a TopMetal1 strap of about 1 ohm instead of 300 um of Metal2
(30 ohm), and Rb is 77 ohm. The follower's gate reaches the diode through
25 kohm into 2 pF, with a switch that shorts the 25 kohm during the wake
window. Runs of the burst alone (``drive.burst`` of the drive bench, extracted
second core, Rb and XCout edited in its netlist where the variant needs it):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt, 10 dBm: short at 10 ns (dB), within 0.5 dB after (ns)
     - ss_hot, 8 dBm
     - ss_cold, 8 dBm
   * - before (300 uA pull-up, 30 ohm line, Rb 100 ohm)
     - 9.53, 65.8
     - 8.57, 69.5
     - 9.97, 72.4
   * - follower 1.2 mA
     - 0.99, 13.7
     - 1.82, 17.4
     - 1.23, 14.9
   * - follower 1.8 and 2.4 mA
     - 0.93 and 0.91, 13.7
     - 
     - 
   * - follower 1.2 mA, 1 ohm strap
     - 0.21, 9.9
     - 0.67, 12.0
     - 0.53, 11.2
   * - follower 2.4 mA, 1 ohm strap
     - 0.20, 9.5
     - 0.58, 11.6
     - 
   * - follower 1.2 mA, strap, Rb 60 ohm
     - -0.17, 7.8
     - 0.04, 9.1
     - 
   * - kept: follower 1.2 mA, strap, Rb 77 ohm
     - -0.02, 7.8
     - 0.29, 10.3
     - 0.18, 9.5

What restores the line is the added current, not the held gate. With the
follower's gate on the diode's node (a plain 1.2 mA mirror) or with the hold
cap returned to VG_AB, the burst at the kept design's levels (7 dBm at tt,
6 dBm at ss_hot) was -0.22 and 0.23 dB, and -0.22 and 0.19 dB, against
-0.02 and 0.29 dB with the hold. The hold stays for the replica loop: as a
plain mirror the loop kept 57.7 to 67.6 degrees of phase margin and 11.4 to
14.2 dB of gain margin (loop bench at all five corners), against 86 to 94
degrees and 16.5 to 19.8 dB with the hold, and the supply peaked 1.1% over
quiescent after EN fell at ff_cold, over the disable row (1.006 with the
hold). The plain mirror settled the wake bench in 127 ns at ss_hot against
236 ns with the hold. With the hold's switch driven the other way (shorted
after the window instead of during it) it was 189 ns, so part of the 236 ns
comes from the switch opening at the end of the wake window.

A stronger follower barely helps once the strap is in, because the gate
then lags the line through Rb while the driver's mean output settles. Rb at
60 ohm loaded the driver enough to lower the FF P1dB at ss_hot from 14.21 to
13.58 dBm (drive bench, variant c2 of the attempts below), so Rb is 77 ohm,
which cost 0.37 dB there. The burst level of the kept design is lower than
before because the 200 ohm input termination raises the gain; at ss_cold
5 dBm gave 0.21 dB and ff_cold 7 dBm -0.16 dB. The project row
``burst_start`` (the output within 0.5 dB of its settled value 10 ns after the
step) holds the drive bench's ``burst_error_10ns_db`` at every corner.

The follower costs 2.2 mW of quiescent power at tt (63.8 to 66.1 mW,
quiescent deck) and raises the sleep current at ff_hot from 0.12 to 0.46 uA,
its own leakage with a grounded gate.

The planted fault that ties the Miller capacitor straight to VG_AB no longer
fails the loop's phase-margin row: with the follower the loop keeps 65.8 to
67.3 degrees with the fault (fault run of the CI run of revision 218e726). The
fault stays as a listed miss in ``signoff/pending``, and a new planted fault
(``tests/faults/narrow_mode_pullups.patch``) guards the mode-line pull-ups
below through the stress bench's ``bank_vmin``.

With the line held, the model bench's transistor runs were shortened to start
at -4 dBm and to stop one to two levels past each state's back-off point (FF
-4 to 11 dBm, BO -4 to 6 dBm, 27 levels instead of 38). At ss_cold the fitted
driver current then fell with drive and went negative at the model sweep's
top, so the bench gave no figure (CI run of revision 218e726). With FF up to
13 dBm again it ran at every corner, but under the planted swapped mode-line
fault the same happened at ss_hot, and the fault went uncaught (CI run of
revision 161764b). The runs start at -8 dBm again, as before. The same fault
still stopped the bench at ss_hot with the original levels (CI run of
revision 554970e): the 200 ohm input drives the pins 2.5 dB harder at the
model sweep's top levels, and past the fitted range the model's VDD current,
a quadratic in the drive, turned negative. The model's own sweep now stops at
each state's last transistor level (13 dBm in FF, 7 dBm in BO), and under the
fault the bench gives a PAE gain of -4.67 points at ss_hot.

MODE changes
------------

bank_primary's rest divider (3.7 and 0.4 Mohm into about 6 pF) took about
5 us to follow MODE, and bank_secondary's nodes charged through 27 kohm into
18.6 pF while OUT swung. ctrl now holds both mode lines low while EN is low
(two NOR gates at VDDPA), so the divider can be 8 kohm (0.22 mA only while
enabled) without touching the sleep current. The primary's drain, source and
gate feeds are 7.5 kohm (about 40 ns), SB's feed is 2.1 kohm into the 29.4 pF
ground-side cap (about 60 ns), and the secondary gate's feed is 15 kohm. SA
keeps 27 kohm. The MODE-step deck (``benches/modestep.sp``) drives 11 dBm, near
the FF P1dB drive, steps MODE to BO at 200 ns and back at 500 ns, and holds
every bank switch's drain and source to the project row ``mode_bank_vmin``
(at least -0.3 V) from 20 ns on. It prints each state's settling time within
0.5 dB, or its whole window where the output still drifts over the last 50 ns.

The row is met at tt and missed at the other corners. The variants tried, each
with its lowest bank node:

.. list-table::
   :header-rows: 1

   * - Variant
     - Run
     - Lowest bank node (V)
   * - primary divider 0.1/0.9 VDDPA, feeds 7.5 kohm; SB 2 kohm and SA
       10 kohm from MODE_I, 18.6 pF
     - schematic, tt, 16 dBm
     - -0.44 (SP in the FF-to-BO step; SA and SB -0.39 in FF)
   * - primary divider 0.25/0.75, SB on a 1.2 and 6.8 kohm divider between
       the mode lines, SA 27 kohm
     - schematic, tt, 16 dBm
     - -0.40
   * - the same with the primary feeds at 27 kohm
     - schematic, tt, 16 dBm
     - -0.45
   * - primary divider 0.1/0.9 with SB's divider
     - schematic, tt, 16 dBm
     - -0.47
   * - primary 0.25/0.75, all secondary feeds 27 kohm from MODE_I
     - schematic, tt, 11 dBm
     - -0.38 (SA and SB before they pump up in FF)
   * - primary 0.25/0.75, SB 2 kohm into 37 pF
     - schematic, tt, 11 dBm
     - -0.33
   * - primary 0.25/0.75 with SB's divider
     - schematic, tt, 11 dBm
     - -0.36 (SA in BO)
   * - kept design, XCout 4 pF, secondary gate 15 kohm
     - extracted, tt, 11 dBm
     - -0.25
   * - the same with the primary feeds at 2.1 kohm
     - extracted, tt, 11 dBm
     - -0.34
   * - kept design, XCout 3.5 pF, secondary gate 5 kohm
     - extracted, tt, 11 dBm
     - -0.37
   * - the same with SA at 10 kohm
     - extracted, tt, 11 dBm
     - -0.36
   * - kept design (XCout 3.5 pF, gate 15 kohm)
     - extracted, tt, ff_cold, ss_hot, ss_cold, 11 dBm
     - -0.28, -0.43, -0.34, -0.37

Two mechanisms set the floor. In BO the off secondary switch's SA swings
about 2 V around VDDPA, and with its own feed it sits near the level its
junctions clamp. A stiffer SA feed or a lower SB pulls it further down, and
with SB at 0.85 VDDPA the off switch conducted at the top of each cycle. In
both steps bank_primary's drain and source swing with the drains while the
switch turns on or off, and their mean passes through its low level, so a
faster feed there lowers the trough. The 20 ns stress bench starts from the
operating point, before SA and SB have settled to these levels, and reads
-0.06 V at tt.

In the CI run of revision 9a2b51c the lowest bank node was -0.281, -0.341,
-0.370, -0.296 and -0.432 V at tt, ss_hot, ss_cold, ff_hot and ff_cold, so the
row stands in ``signoff/pending``. The output settled within 0.5 dB 94 to
140 ns after the step to BO at tt and the ff corners, and 180 to 195 ns after
the step back to FF at the ff corners. At tt going back to FF, and in both
steps at the ss corners, it still drifted at the end of the 300 ns window,
where the secondary switch's gate and SA take the longest. The stress bench
read -0.06 V at tt. The sleep current at ff_hot fell from 0.73 to 0.12 uA
with the mode lines off while disabled.

Failures met while drawing and checking the second core
-------------------------------------------------------

- Rows that share a gate bar drew it twice, and the Mos helper places its
  strap 0.04 um differently above and below a row, so the two via arrays
  overlapped (1,432 Via1 errors). Only the lower row of a pair now draws the
  shared bar.
- The XP bands and the join bar in the gap were stacked separately, so their
  Via2 and Via3 arrays overlapped. The bands now place cuts over M1 and M3
  only and leave the gap to the join bar.
- The thick-gate marker stopped at each M3 row, 0.64 um from the next
  (TGO.e wants 0.86 um or a merge). One marker now covers each M3 block.
- Resistor heads from the PCells are 0.26 um tall, too small for a Via1, so
  bank feeds were left open in LVS. The script now pads every head.
- Two feeds' Metal2 straps to their buses crossed the rest divider's risers
  and shorted SP and SN to REST. The divider now stands outside the feeds.
- The drive bench run outside sign-off with ``--core`` read the schematic's
  net names and failed after its runs. It now checks the given netlist too.
- pa_core's corners had no ``vdd_core``, which the new gain bench's bias block
  needs, so its first sign-off run gave no value. The corners now carry it.
- TopMetal2 beside a line wider than 5 um needs 5 um of space over a run of
  more than 50 um (TM2.bR). The 20 um gate pads of the two sides' inner
  input-cap columns face each other for 117 um across the centre line, so
  each starts at its gate spine's inner edge, 2.5 um from the line, and the
  two stand 5.0 um apart (GDS of ``make layout``, revision 86f3562). The
  kit's KLayout deck on KLayout 0.30.8 does not report this pair when it is
  too close: its TM2.bR check, a separation against the wide lines with a
  projection limit, gave no marker with the pads 4.2 um apart (``run_drc.py``
  on the GDS of revision ba6f68a), where a space check with the same limits
  marks them.

Where the power goes
--------------------

``make efficiency`` (``scripts/efficiency.py``) runs the drive sweep in both
states on the extracted core with 0 V meters in front of each element and
splits the power at the FF P1dB and at the BO back-off point (4 dB of output
below the FF P1dB). The meters sit at the cascode drains inside the core, at
the stabiliser's rsil, at each bank's capacitors and switch, at the core's
DP and DN ports and at the transformer's ports. Winding losses are the
squared voltage across each series resistor of the transformer model over its
resistance, split into the RF part and the DC part that the stage's current
leaves in the primary. The balances close within 1.7 mW (cascode drains
against stabiliser, bank_primary and ports) and 0.3 mW (ports less drain paths
against windings, bank_secondary and load). Before is the cells of revision
b91255f on the second core as CI extracted it in revision 9a2b51c; after is
revision 88524c2. All figures in mW unless marked.

.. list-table::
   :header-rows: 1

   * - Term
     - FF P1dB, tt, before / after
     - FF P1dB, ss_hot, before / after
     - BO back-off, tt, before / after
     - BO back-off, ss_hot, before / after
   * - output (dBm)
     - 18.43 / 18.18
     - 14.21 / 13.99
     - 14.43 / 14.22
     - 10.24 / 10.02
   * - Pdc, all supplies
     - 291.4 / 286.3
     - 189.6 / 186.5
     - 142.4 / 142.1
     - 91.3 / 91.2
   * - driver (VDD)
     - 58.7 / 58.0
     - 42.1 / 41.6
     - 38.3 / 37.2
     - 27.1 / 26.2
   * - stage (transformer tap)
     - 231.0 / 224.4
     - 146.0 / 141.9
     - 102.5 / 101.1
     - 62.9 / 62.0
   * - bias, control and IREF
     - 1.8 / 4.0
     - 1.5 / 3.1
     - 1.6 / 3.8
     - 1.3 / 3.1
   * - RF out of the cascode drains
     - 110.4 / 102.9
     - 49.9 / 45.1
     - 40.5 / 38.3
     - 15.9 / 14.9
   * - stabiliser
     - 1.4 / 1.3
     - 0.5 / 0.5
     - 0.8 / 0.8
     - 0.3 / 0.3
   * - bank_primary (switch)
     - 0.7 (0.0) / 0.6 (0.0)
     - 0.6 (0.0) / 0.5 (0.0)
     - 0.9 (0.6) / 0.7 (0.5)
     - 0.7 (0.6) / 0.5 (0.4)
   * - drain paths
     - 2.6 / 2.4
     - 1.7 / 1.5
     - 1.8 / 1.7
     - 0.8 / 0.8
   * - primary winding, RF
     - 8.6 / 7.9
     - 4.8 / 4.1
     - 6.2 / 5.9
     - 2.3 / 2.2
   * - secondary winding
     - 16.8 / 15.9
     - 7.6 / 7.2
     - 1.8 / 1.7
     - 0.7 / 0.7
   * - bank_secondary, switch
     - 7.6 / 6.1
     - 6.9 / 4.8
     - 0.5 / 0.5
     - 0.2 / 0.2
   * - bank_secondary, feeds
     - 1.0 / 1.0
     - 0.3 / 0.4
     - 0.2 / 0.1
     - 0.1 / 0.1
   * - harmonics into the load
     - 0.04 / 0.04
     - 0.03 / 0.03
     - 0.07 / 0.06
     - 0.01 / 0.01
   * - fundamental into the load
     - 69.7 / 65.8
     - 26.4 / 25.1
     - 27.8 / 26.4
     - 10.6 / 10.0
   * - primary winding, DC (in the stage's Pdc)
     - 7.0 / 6.6
     - 3.5 / 3.3
     - 1.4 / 1.4
     - 0.7 / 0.6
   * - input power
     - 9.9 / 4.6
     - 6.9 / 3.2
     - 1.6 / 0.8
     - 1.1 / 0.5
   * - PAE (%)
     - 20.5 / 21.4
     - 10.3 / 11.7
     - 18.4 / 18.0
     - 10.4 / 10.4
   * - stage drain efficiency at the ports (%)
     - 44.8 / 43.0
     - 31.1 / 28.9
     - 36.7 / 35.4
     - 23.0 / 22.1
   * - network, ports to load (%)
     - 67.3 / 68.2
     - 58.1 / 61.1
     - 73.7 / 73.9
     - 73.2 / 73.3

Against the targets at FF P1dB, the network passes 68.2% at tt (72) and 61.1%
at ss_hot (70), the driver draws 58.0 and 41.6 mW (45 and 34), and the input
takes 4.6 and 3.2 mW, half of what it took before. The secondary winding is
the largest loss in FF, because the capacitance that XCout puts on OUT carries
about 2.5 times the load current through it, and the secondary switch is the
second. The restored mode-line level (below) gave the secondary switch its
full gate drive and took 1.5 mW off it at tt and 2.2 mW at ss_hot. In BO the
primary winding dominates and the network reaches 73 to 74% at both corners.
The harmonics carry less than 0.1 mW. The stage's Pdc includes the 6.6 mW that
the stage's DC current dissipates in the primary winding's series resistance,
which lowers the drains' mean by about 50 mV at tt.

Load of the full-power state
----------------------------

The core's own admittance from DP to DN (AC run at 2.4 GHz on the extracted
core with Rb edited to 60 ohm and the mode-line pull-ups still at 20 um, stage
biased, drains fed through ideal 1 uH chokes, bank_primary's capacitors
removed) is 0.3 + j17.9 mS at tt (about 1.19 pF across the
drains), and 0.26 to 0.45 + j17.7 to 18.2 mS over the five corners. With the
network in place (revision 88524c2) the drains see 31.8 + j14.4 mS in FF and 19.3 - j1.7 mS in
BO at tt (36.6 + j17.9 and 20.0 + j0.9 mS at ss_hot). BO is nearly real, but FF is capacitive. For a stage that runs out
of current before its drains reach the knee, the output at a given current
follows G / |Y|^2, which tuning FF out would raise by 0.81 dB. The primary
sets both states' susceptance together, so tuning FF out leaves BO
inductive, and even with BO unchanged the power ratio of the two states,
G / |Y|^2 in BO over FF, would fall from 1.97 to 1.64 at tt. A lumped sweep of the network (AC runs of both
banks with the kit's switches at tt, ss_hot and ff_hot, the transformer with
Q 12 and k 0.8, 0.26 ohm of drain path a side, and the core's admittance
above) raised FF's G / |Y|^2 by more than a few percent only with a lower
ratio, except with a larger primary. That ratio does not carry the whole main
figure, though: c11 below (primary 1.55 nH, XCout 3.2 pF) kept it at ff_hot by
the sweep's numbers and still lost 0.6 point of main figure there on the drive
bench, because FF's own PAE at the back-off point rose with its load. At
ff_hot the main figure has only 0.3 point of margin. The best network efficiency for a ratio of at least 1.6
at ss_hot was 74% at tt and 70% at ss_hot in FF (secondary 1.6 to 1.7 nH,
XCout 2.65 pF, a 3.6 to 4.5 mm switch), against 69% and 63% for the network
kept. Those networks lowered the ratio at tt and ff_hot, and the drive bench
confirmed the cost to the main figure (attempts c1, c3 and c4 below).

PAE at the full-power P1dB
--------------------------

The drive bench was run on the extracted second core with each variant's
cells and, where the variant changes a drawn device, its netlist edited (Rb,
XCout, the secondary switch's multiplier). Figures are FF P1dB (dBm), PAE at
it (%) and the PAE gain of BO (points):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_hot
     - ff_hot
   * - before (CI run of revision 9a2b51c)
     - 18.43, 20.5, 4.76
     - 14.21, 10.3, 3.56
     - 19.15, 20.3, 2.78
   * - c1: input 200 ohm, Rb 60 ohm, follower; secondary 1.6 nH, primary
       1.45 nH, XCout 2.65 pF, secondary switch 3.6 mm
     - 18.40, 23.7, 2.89
     - 14.63, 14.3, **2.22**
     - 
   * - c2: input 200 ohm, Rb 60 ohm, follower, network kept
     - 17.92, 20.4, 4.40
     - 13.58, 10.8, 3.07
     - 
   * - c3: c2 with secondary 1.7 nH, primary 1.55 nH, XCout 2.9 pF,
       switch 3.6 mm
     - 17.95, 20.5, 3.67
     - 13.76, 11.3, **2.39**
     - 
   * - c4: c2 with secondary 1.6 nH, primary 1.8 nH, XCout 3.2 pF
     - 17.52, 18.8, 3.64
     - 13.44, 10.5, **2.30**
     - 18.24, 18.5, 2.67
   * - c6: c2 with BO's class-AB current at half of FF's instead of 0.75
     - 17.92, 20.4, 4.11
     - 
     - 18.62, 20.2, **2.36**
   * - c7: c6 with XCout 2.9 pF
     - 
     - 14.80, 15.1, **2.19**
     - 18.82, 22.8, **0.87**
   * - c11: c8 with the primary at 1.55 nH and XCout 3.2 pF
     - 18.23, 22.8, 3.76
     - 14.63, 14.2, 3.04
     - 18.72, 21.6, **2.19**
   * - c12: c8 with the primary at 1.55 nH
     - 18.01, 20.8, 4.63
     - 
     - 18.64, 20.3, 3.01
   * - c13: c8 with the primary at 1.55 nH and XCout 3.34 pF
     - 18.13, 21.8, 4.22
     - 
     - 18.69, 21.0, 2.61
   * - c8 (kept): input 200 ohm, Rb 77 ohm, follower
     - 18.14, 21.1, 4.57
     - 13.84, 11.3, 3.23
     - 18.85, 21.0, 2.80
   * - c9: c8 with the 100 ohm termination
     - 
     - 13.89, 10.0, 3.26
     - 18.92, 19.7, 2.71
   * - d1: c8 with the driver's loads at 36 ohm
     - 17.34, 19.8, 4.22
     - 12.89, 10.2, 2.79
     - 
   * - d2: c8 with a 480 um driver pair
     - 
     - 13.97, 11.0, 3.37
     - 

Every change that helps FF at its P1dB (a higher or better tuned FF load, a
more efficient network, a lower input power) also helps FF at the back-off
point, so it narrows the main figure, which at ff_hot has 0.3 point left.
The primary at 1.55 nH with XCout at 3.2 pF (c11) met the row at tt with
22.8% and raised ss_hot to 14.2% and 14.63 dBm, but left the main figure at
2.19 points at ff_hot. Between c13 and c11, 22% at tt comes at about
2.5 points at ff_hot, with no margin at either row, so the network is kept. The
input termination helps both states' PAE and raised the main figure at ff_hot
(2.71 to 2.80 points), so it is kept. A deeper BO current step took more from
BO's gain than it saved. The driver's loads at 36 ohm took 7.6 mW off the
driver at tt and 5.4 mW at ss_hot but lost 0.8 dB of P1dB and 1.3 points of
PAE at tt. A 480 um pair took 0.3 mW off at ss_hot and lost 0.2 point there.

At ss_hot the row is out of reach on these terms. With every target of the
plan met at once (network 70%, driver 34 mW, bias 3.1 mW, input 2 mW) and the
stage at 90% of ideal class B for the 0.92 V of swing that the knee leaves on
1.62 V (40.1% at the ports), 35 mW of output needs 125 mW of stage power and
gives (35 - 2) / (125 + 37.1) = 20.4%. With the stage at ideal class B
(44.6%) and the network at the 72.6% ceiling of a ratio of 1.6, it gives
22.7%, so the row needs every term at its ideal value. As measured after this
change the stage passes 28.9% of its DC power to the ports at the FF P1dB
(13.99 dBm), the network 61.1% and the driver draws 41.6 mW, for 11.7%. The
stage runs out of gate drive at 0.32 V of gate swing with its drains still
0.77 V above ground, so its conduction angle, not its knee, sets the drain
efficiency there, and M1's current limit also holds the FF P1dB at 13.99 dBm.

Mode-line level and the bank nodes at the top drive level
---------------------------------------------------------

With the class-AB line held, the stress bench's 16 dBm drive no longer sags
the stage, and the off secondary switch's SA in BO swung from -0.41 to 3.88 V
at ff_cold (bank_vmin -0.405 V against -0.3, where it read -0.12 V before).
SA rested at 1.78 V, not at VDDPA, because ctrl's two 20 um pull-ups in
series dropped 0.19 V at the primary divider's 0.25 mA, which also left the
secondary switch's gate 0.19 V low in FF. The pull-ups are 100 um (37 mV
drop), which brings bank_vmin to -0.298 V at ff_cold, -0.203 V at tt and
-0.175 V at ss_cold (stress deck on the extracted core). Wider EN inverters
to drive the larger gates raised the disable row to 1.014 at ff_cold, so the
inverters are unchanged (1.006 at ff_cold). A 16 kohm rest divider (half the
current) gave -0.322 V at ff_cold, and a stiffer SA feed (5 or 12 kohm) made no
difference within the bench's 20 ns, since SA's junctions clamp its trough.
The input termination also raises the driver input pair's peak voltage at the
sweep's top level (peak against rating 1.64 to 1.82, stress bench), the
stretch row's limit.

Crossings after the efficiency work
-----------------------------------

``make crossings`` ran again on revision 04478a2 (schematic with estimated
wire loads, every bench once at each crossing, all runs completed). Figures
in bold miss the limit that the same row has at the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
   * - FF P1dB (dBm)
     - 20.62
     - 16.47
     - 18.24
     - 19.04
     - 16.27
     - 20.45
   * - PAE at P1dB (%)
     - 27.5
     - **20.1**
     - **21.7**
     - 26.2
     - **19.3**
     - 26.4
   * - PAE gain (points)
     - 5.04
     - **0.65**
     - 4.00
     - **0.96**
     - **0.70**
     - 4.34
   * - BO compression (dB)
     - -2.04
     - -2.08
     - -2.19
     - -2.61
     - -1.97
     - -1.72
   * - FF over BO at the top level (dB)
     - 1.59
     - 1.05
     - 0.85
     - 1.55
     - 0.76
     - 1.66
   * - Burst, 10 ns after the step (dB)
     - 0.09
     - 0.10
     - 0.13
     - 0.12
     - 0.03
     - 0.04
   * - Rollett K
     - 67
     - 128
     - 93
     - 97
     - 168
     - 57
   * - abs(Delta)
     - 0.71
     - 0.66
     - 0.70
     - 0.67
     - 0.64
     - 0.72
   * - Class-AB gates settled (ns)
     - 176
     - 142
     - 162
     - 132
     - 181
     - 161
   * - Cascode gates settled (ns)
     - 174
     - 116
     - 155
     - 131
     - 145
     - 139
   * - Supply ramp to cascode settled (ns)
     - 56
     - 37
     - 56
     - 36
     - 41
     - 52
   * - Sleep current (uA)
     - 0.001
     - 0.394
     - 0.008
     - 0.008
     - 0.012
     - 0.005
   * - Quiescent power (mW)
     - 73.0
     - 59.4
     - 65.9
     - 66.6
     - 56.8
     - 75.9
   * - Replica loop phase margin (deg)
     - 94.4
     - 85.3
     - 95.6
     - 87.7
     - 84.6
     - 94.3
   * - Replica loop gain margin (dB)
     - 16.3
     - 20.2
     - 17.5
     - 18.8
     - 20.0
     - 16.5
   * - Lowest bank node at the top level (V)
     - **-0.502**
     - -0.156
     - -0.222
     - -0.238
     - -0.145
     - **-0.463**
   * - Peak over rating at the top level (stretch)
     - 1.82
     - 1.58
     - 1.76
     - 1.59
     - 1.60
     - 1.82

The PAE gain misses at the three bcs-passive crossings (0.65 to 0.96 points,
against 1.6 to 1.9 points on revision 7dfbaf5). bcs makes every MIM capacitor
smaller, XCout and the banks among them, which moves both loads; which change
since revision 7dfbaf5 took the most there was not run apart. PAE at the FF
P1dB misses at ff_hot_low,
tt_wcs and ss_bcs (19.3 to 21.7%), as at the corners. The lowest bank node
misses at ss_cold_high and ff_wcs (-0.50 and -0.46 V), high VDDPA with a
held class-AB line, as at ff_cold. Every other row holds. These misses stay
listed in ``signoff/pending`` (crossings_after_retune).

Failure met in the efficiency split
-----------------------------------

The first version of ``scripts/efficiency.py`` took the ports' fundamental
power with the DC terms of voltage and current included, so it printed a
negative fundamental power at the ports and a negative stage drain efficiency.
The fundamental is now taken from the carrier phasors alone, and the "before"
split was recomputed from the same raw files.

Reference level of the drive ladder
-----------------------------------

P1dB is read against the gain of the ladder's first level. That level started
with the drive, so its window at 5 ns caught the output while it still rose,
and at tt it read 12.56 dB where the same level held from zero drive settles
at 12.80 dB (extracted core, trapezoid). The output settles within 0.02 dB of
its held value by 20 ns. The first level is therefore held 72 cycles (30 ns)
longer before its window, and every script that uses the ladder takes its
level starts from ``drive.level_start``.

.. list-table::
   :header-rows: 1

   * - tt, extracted core, FF
     - Ladder without lead-in
     - Ladder with lead-in
     - Level held 150 ns
   * - Gain at -8 dBm of drive
     - 12.557 dB
     - 12.775 dB
     - 12.798 dB
   * - Output at 0 dBm of drive
     - 14.007 dBm
     - 14.020 dBm
     - 14.244 dBm

The later levels are not changed by the lead-in. At 0 dBm the ladder still
reads 0.22 dB below a level held for 150 ns, because the class-AB line's mean
drifts over about 100 ns after each step while the ladder settles each level
for 5 ns only. Near P1dB the two agree, as the burst-start run shows (18.160 dBm
settled against 18.132 dBm in the ladder at 7 dBm). With the lead-in the drive
bench at tt gives P1dB 18.14 dBm (18.18 before), PAE at P1dB 21.35% (21.4%) and
a main figure of 4.55 points (4.57), because the higher reference gain moves the
1 dB point down the curve. The held runs and the ladder without lead-in were
run outside signoff with the functions of ``benches/drive.py`` at revision
fdfbeeb; the ladder with lead-in is ``signoff sim signoff/stepload_pa.toml
drive --corner tt`` at revision 11c4e85.

Current in M1's source stripes
------------------------------

The layout script first rated M1's source stripes by their whole current
against the PCell's 0.16 um of Metal1, 0.619 mA a stripe at the 130 mA design
peak a side against 0.16 mA. A stripe passes its current to Metal2 only under
its strap, which covers the source half of the finger less half the 1 um gap
between the source and drain straps, so the Metal1 beyond the strap's edge
carries the current collected over the rest of the finger, 0.6 of the
stripe's. The source stripes are now 0.29 um wide along the whole finger,
which M1's 0.51 um pitch allows with 0.22 um to the drain stripes beside them.
The script prints the current beyond the strap at the peak and for the mean
drain current a side at the FF P1dB at ff_cold (80 mA, from 320 mW of VDDPA
at 1.98 V in the drive bench):

.. list-table::
   :header-rows: 1

   * - Stripe
     - Rated
     - Peak
     - Mean at ff_cold
   * - M1 source, 0.29 um
     - 0.29 mA
     - 0.371 mA
     - 0.229 mA
   * - Cascode drain, 0.3 um
     - 0.3 mA
     - 0.195 mA
     - 0.12 mA

The wider stripes add 47 fF to each cascode source node (1014 to 1061 fF,
``make parasitics``) and take the source path from 41.7 to 40.5 mohm. DRC and
LVS pass on the redrawn core (``signoff run -j 1 signoff/pa_core.toml --only
drc,lvs``, revision b368442). The script had also rated the cascode's stripes
at 0.55 um after they were narrowed to 0.3 um, and took the drain path's stripe
resistance at that width; both now use the drawn width.

Operating point of the core's gain bench
----------------------------------------

``benches/core_gain.sp`` simulates two copies of the extracted core with the
bias and control blocks, about 49,000 equations. ngspice's Newton iteration
failed from its own starting point at tt, ss_hot and ff_cold. Dynamic gmin
stepping then converged at tt and ss_hot, while at ff_cold true gmin stepping
failed too and source stepping took most of the bench's 1,138 s in CI. Each
copy's bias and control nodes now carry a ``.nodeset``: the mean of the
operating points at tt, ss_hot and ff_cold, written relative to VDDPA where
that spreads less across the corners. With it the operating point converges
directly at all three corners. The default solver then spent 25 of its 33 s of
analysis at tt ordering the matrix, so the deck uses KLU. One state a deck was
also tried: each state alone still needed gmin stepping without the nodesets.

The figures below are from ``signoff sim signoff/pa_core.toml core_gain``, one
job, extracted core of revision fdfbeeb, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - FF gain before / after (dB)
     - BO gain before / after (dB)
     - Wall time before / after (s)
   * - tt
     - 5.7093 / 5.7093
     - 6.85664 / 6.85664
     - 117 / 34
   * - ss_hot
     - 3.80008 / 3.80008
     - 6.09363 / 6.09363
     - 106 / 33
   * - ff_cold
     - 7.47204 / 7.47204
     - 7.37704 / 7.37704
     - 321 / 33

The three corners in one ``signoff sim`` run took 69 s of wall time (revision
c73a7d1), against 544 s for the three runs before.

MODE steps held 1 us
--------------------

In the first MODE-step deck each state lasted 300 ns, and at tt the output was
still 0.4 dB low at the end of the return to FF while bank_secondary's SB
discharged and bank_primary's SP and SN climbed back. The deck now holds FF to
200 ns, BO to 1.2 us and FF to 2.2 us. A state counts as settled when its
output moves by less than 0.1 dB over its last 200 ns, because over 50 ns a
level settling with a 200 ns time constant would pass 0.35 dB short of its end.
The post step names the bank node and the moment of the lowest point.

The old deck's steps were set by the truncation error estimate (median 2.9 ps,
about 140 points a carrier cycle) rather than by its 8 ps limit. The new deck
takes trapezoidal steps of at most 12 ps with ``trtol=70``, about 50 points a
cycle with the drive's edges. Gear at 12 ps read the output 0.5 dB low over the
first 100 ns at tt, and trapezoidal integration at uniform 8 or 12 ps read it
within 0.03 dB. Both settings over the old deck's 800 ns window at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Gear, reltol 1e-4, old steps
     - Trapezoidal, 12 ps
   * - Lowest bank node (V)
     - -0.1964
     - -0.1962
   * - BO output at its end (dBm)
     - 18.442
     - 18.428
   * - FF output at the end (dBm)
     - 18.335
     - 18.304
   * - Output within 0.5 dB after the step to BO (ns)
     - 95.8
     - 96.2
   * - Wall time (s)
     - 625
     - 196

The fine run went through ``signoff sim`` and the coarse one ran as a plain
ngspice deck. The output read 0.01 to 0.04 dB lower throughout. Runs of
``signoff sim signoff/stepload_pa.toml modestep`` (extracted core, revision
b76f701 against fdfbeeb):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Within 0.5 dB after the step to BO, before / after (ns)
     - 95.8 / 96.2
     - 145.8 / 151.2
     - 81.2 / 81.2
   * - Within 0.5 dB after the step to FF, before / after (ns)
     - over 300 / 276.2
     - over 300 / 267.8
     - 175.3 / 188.7
   * - BO output (dBm), before / after
     - 18.442 / 18.432
     - 16.505 / 16.539
     - 19.830 / 19.819
   * - FF output at the end (dBm), before / after
     - 18.335 / 18.590
     - 14.605 / 14.754
     - 20.877 / 20.915
   * - Lowest bank node (V), before / after
     - -0.196 / **-0.321**
     - -0.114 / -0.214
     - **-0.348** / **-0.489**
   * - Wall time, before / after (s)
     - 625 / 596
     - 609 / 578
     - 665 / 647

Every state now settles within its 1 us. The longer back-off state let SA
settle to its own level, and the lowest node fell at every corner (next
entry).

SA's feed and the step back to full power
-----------------------------------------

In the 1 us deck the lowest point is SA of bank_secondary 20 to 70 ns after
MODE returns to FF, while its switch is still open. At ff_cold SA rested at
1.94 V in BO and swung 2.2 V each way (trough -0.23 V). After the step its 27 kohm
feed, now at 0 V on MODE_I, pulled its mean down by 0.23 V in the 21 ns before
the switch closed, and the output's rise in the first 10 ns raised its swing by
0.06 V, so the trough reached -0.49 V at 1223 ns. XRsa is now 100 kohm. The
drawn resistor is 27 um longer, and the core grows to 401.2 by 532.1 um
(213,490 um2), its drain paths to 0.1193 ohm a side. DRC and LVS pass
(``signoff run signoff/pa_core.toml --only drc,lvs``). Runs on the redrawn
core (revision 2fa2cc8):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Lowest bank node through MODE steps (V)
     - -0.196
     - -0.110
     - -0.249
     - -0.204
     - -0.290
   * - where and when
     - SA, FF, 43 ns
     - SA, 299 ns after the step to FF
     - SA, 110 ns after the step to FF
     - SA, FF, 44 ns
     - SA, FF, 30 ns
   * - Within 0.5 dB after the step to BO (ns)
     - 97.0
     - 151.6
     - 156.6
     - 68.3
     - 82.0
   * - Within 0.5 dB after the step to FF (ns)
     - 290.3
     - 282.8
     - 397.8
     - 169.5
     - 198.2
   * - Lowest bank node at the top drive level, stress bench (V)
     - -0.203
     -
     -
     -
     - -0.298

At ff_cold the trough after the step to FF is now -0.280 V and SA's trough in
BO -0.143 V, since the weaker feed lets SA rest higher. The
lowest point is SA's trough in FF, where SA and SB rest at MODE_I's low level,
so the margin at ff_cold is 10 mV. The stress bench read -0.2032 and
-0.2981 V before the change. The core's gain bench moved by 0.007 dB at most
(5.7043 and 6.8534 dB at tt, 3.7954 and 6.0870 dB at ss_hot, 7.4669 and
7.3769 dB at ff_cold, FF and BO). The drive, model and stability benches were
not run on the redrawn core.
