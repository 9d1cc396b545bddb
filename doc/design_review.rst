Design review
=============

Review of the plan
------------------

The plan was reviewed before design work by reading it against the
specification, with hand calculations from the process specification and the
kit's model cards. Each fault below was shown with a concrete failing case,
and the plan was changed before the first cut was built. The last column names
the bench or test that exercises the case; where that bench has not been built
yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cascode gate bias starves M3 at the current peak.
     - FF at P1dB needs about 112 mA a side at tt. With VG_CAS near 0.5 V
       plus a replica VGS (about 1.4 V), an 800 um M3 has 0.45 to 0.57 V of
       overdrive and passes 43 to 76 mA, so the stage saturates at 10 to
       13 dBm.
     - Blocks p1db_ff and pae_p1db_ff.
     - VG_CAS sits near the top of VDDPA and is still derived from IREF. M3
       and M4 are 2 mm. The M1 replica's drain is held at M1's own resting
       drain voltage.
     - Drive bench at every corner, which also prints M1's lowest drain
       voltage (``vd_m1_min_v``).
   * - 2
     - The resistor-loaded driver cannot lift the class-AB gate far enough.
     - At tt, 10 mA into 45 ohm rises 0.45 V at most, and a 5 pF Cc against
       about 1.2 pF of gate passes 0.8 of it. The gate rises 0.36 V where
       0.43 to 0.46 V is needed, so the peak current stops near 82 mA and the
       output near 14 dBm. VDD at 1.08 V makes it worse.
     - Blocks p1db_ff.
     - M1 about 1 mm, Cc about 10 pF, a larger driver into about 30 ohm
       loads, a footer of 1 ohm or less copied into the VG_DRV replica. The
       rise is checked at VDD 1.08 V with rppd at wcs.
     - Drive bench at ss_hot, which prints M1's largest gate amplitude
       (``vg_m1_amp_v``).
   * - 3
     - The PAE-gain budget assumed network efficiencies that the network
       does not deliver.
     - With real switch losses the network gives FF 42.8 ohm at 0.746 and
       BO 66 ohm at 0.707. The load states alone give 2.4 to 2.7 points at
       tt and 2.1 to 2.6 points at ss_hot, less about 0.5 point for the
       larger driver.
     - Blocks pae_gain_bo at ss_hot.
     - BO also lowers the driver current (about 0.8) and the class-AB
       current (about 0.6) through MODE in the bias block. The load ratio is
       raised as far as comp_bo allows.
     - Drive bench (pae_gain_bo and comp_bo at every corner), and
       ``make load-states``, which holds the bias at FF's currents. On the
       drawn core the load states alone give 4.57 points at tt and 3.16 at
       ss_hot, against 4.08 and 2.61 with the steps (datasheet).
   * - 4
     - The bank_secondary switch's junctions are forward-biased in FF.
     - Equal series capacitors leave the switch node at 0.46 of OUT, about
       0.8 V of swing around 0 V at 15 dBm. The junctions conduct near
       -0.5 V at 85 C, pump the node up, raise the switch resistance by a
       third and cut FF network efficiency to about 0.69.
     - Costs P1dB and PAE margin.
     - The ground-side capacitor is at least 8 times the output-side one.
     - Stress bench, goal ``bank_vmin_v`` of at least -0.3 V.
   * - 5
     - The wake window is too short, does not re-arm and spreads over
       corners.
     - A 150 ns window closed while the 26 pF cascode line, charged by
       0.2 mA, needed about 274 ns. After EN was low for 100 ns an RC
       one-shot was still charged and gave no window. An RC window spans
       88 ns at ff_hot and 240 ns at ss_cold.
     - Blocks wake_class_ab and wake_cascode.
     - A window of at least 250 ns at the fastest corner, at least 1 mA of
       charge through low-impedance switches, re-armed through an sg13_hv
       switch on EN_B within 10 ns, gate feeds of 2 kohm or less. As built,
       the window's 1 mA branch charges the cascode line, and the class-AB
       line is charged by its own 300 uA output stage (design notes,
       class-AB bias settling).
     - Wake bench with EN low for 3 us, 300 ns, 100 ns and 20 ns, at every
       corner.
   * - 6
     - comp_bo fails falsely where BO expands.
     - M1 rests near gm/ID of 17.6, so BO gain at the back-off point lies
       within tenths of a dB of its small-signal value on either side. A
       negative comp_bo_db meets its lone maximum only by being negative,
       which signoff refuses.
     - False failure of comp_bo.
     - ``comp_bo_db`` is listed in the drive bench's ``as_printed``, and a
       negative value means expansion. The bench fails where FF never
       compresses within the sweep.
     - ``tests/test_pa.py`` (expanding and compressing cases, a sweep that
       never compresses), drive bench.
   * - 7
     - The model's DC current cannot follow both states.
     - With one gm2 for both states the model's BO rise of VDDPA current is
       0.71 of FF's where the transistors give 0.78 to 0.83, about 0.9 point
       of PAE error. A constant VDD current misses the driver's rise by
       about 0.4 point.
     - Costs most of the 2-point model allowance.
     - A coefficient set for each state, an amplitude-dependent VDDPA term,
       a drive-dependent VDD term, switch resistance in each state's network,
       and a fit weighted at each back-off point.
     - Model bench at every corner (``model_pae_ff``, ``model_pae_bo``);
       its figures are in the datasheet.
   * - 8
     - The sg13_hv rating is stated for L of 0.6 um or more.
     - M3 and the bank switches are at L = 0.45 um, and the off
       bank_secondary switch reaches 3.2 to 3.7 V from drain to gate at ff
       with full drive.
     - Stretch row only.
     - Every device is reported against its rating, and L = 0.6 um is
       weighed where a device's peak passes 3.0 V.
     - Stress bench (overstress, stretch).
Two further points had no worked failing case and were added as checks. The
differential two-port cannot see a common-mode loop through the centre tap and
the cascode gates, so the stability bench kicks both drains with a common-mode
pulse in each state (goal ``cm_decay_db`` of at least 40 dB). The 50 ps
trapezoid carries a third harmonic about 10 dB below the carrier, which may
flatter P1dB, so one tt drive run is repeated with a sine and the difference is
recorded in the design notes.

Review of the revised targets
-----------------------------

The first whole circuit missed the slow corners, and the plan's targets were
revised (a voltage-limited full-power state, M3's headroom, the driver's swing
bound and a quiescent power of 70 mW). The revised targets were reviewed once
more by hand calculation at the worst corner, before the second circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A class-AB driver does not raise a resistor load's swing bound.
     - At VDD 1.08 V the load cannot pull above VDD and the driver bottoms
       near 0.2 V, so the fundamental is at most 0.44 V (0.47 V at the best
       class-AB angle). Cc passes 0.87 of it, 0.41 V at M1's gate, where a
       1 mm M1 needs 0.45 V and more at ss_hot.
     - Blocks p1db_ff at ss_hot.
     - M1 is 2 mm at 9.6 mA a side and Cc is 20 pF, so about 0.30 V at the
       driver's output reaches the 106 mA peak at ss_hot. The driver is class
       AB (600 um, 10 mA at rest), which keeps it linear into the doubled gate
       load. On the schematic at ss_hot FF P1dB the driver gives 0.37 V and
       M1's gate 0.32 V.
     - Drive bench at ss_hot, which prints M1's gate amplitude
       (``vg_m1_amp_v``) and the driver's output amplitude
       (``vdrv_amp_v``) at P1dB.
   * - 10
     - The driver's power follows the gate charge it swings, so a fixed share
       of the supply power is infeasible.
     - From class A to class B a side draws at least 0.83 wCV, 28 mW for
       2.85 pF and 0.36 V. 23% PAE would then need 42% stage drain
       efficiency at ss_hot, 91% of ideal class B at a 0.95 V swing, where
       the first circuit reached 78% at tt.
     - Blocks pae_p1db_ff at ss_hot.
     - The driver's share was dropped as a target. The stage was made
       voltage-limited (4 mm cascode, VG_CAS 25 mV below VDDPA), which raised
       its drain efficiency at ss_hot from 24% to 39% (schematic). PAE at P1dB
       at ss_hot is 16.2% on the schematic of revision 7dfbaf5, 14.7% after
       the retune for the drawn core and 5.5% on the extracted core
       (``make efficiency``, revision 31e75ef cells), and is listed in
       ``signoff/pending`` with its attempts.
     - Drive bench, and the efficiency table of the design notes
       (``make efficiency``) at tt and ss_hot.
   * - 11
     - A voltage-limited full-power state leaves a smaller load ratio for
       the PAE gain.
     - 0.92 V of swing at the 106 mA ss_hot peak needs a full-power load of
       at least 34.7 ohm, and the network with real switches caps the
       back-off load near 56 to 59 ohm, a ratio of 1.35 to 1.6, worth 2.1
       to 2.9 points with the MODE steps.
     - Can block pae_gain_bo.
     - The full-power load was swept through the secondary capacitor at every
       corner (design notes, full-power load against the main figure). It is
       set to keep the main figure at tt with margin. The ratio follows the
       capacitor corner, so the ff corners and the bcs crossings miss and
       are listed in ``signoff/pending``.
     - Drive bench (pae_gain_bo and comp_bo at every corner).
   * - 12
     - A driver whose mean output moves with drive moves M1's gate bias
       through Cc.
     - Near P1dB the driver's mean output falls about 45 mV a level. M1's
       gate follows and recovers with Rb(Cc + Cg), 23 ns for 2 kohm and
       10 pF, so a 2 ns window reads the gate about 90 mV low.
     - Costs P1dB, PAE and model agreement.
     - Rb is 100 ohm (2.3 ns with Cc). The drive bench prints M1's mean gate
       voltage in each window less its settled value (the mean of VG_AB
       there), and the 200 ns hold check reads 0.048 dB and 0.05 point at tt.
     - Drive bench (``vg_m1_offset_p1db_mv``, ``vg_m1_offset_max_mv`` and
       the per-level column of its tables), ``make drive-checks``.
   * - 13
     - Comparing the two states' PAE at the same output has no back-off
       point once the full-power state is voltage-limited.
     - At ss_hot with 0.92 V of swing and a ratio of 1.6, BO would need
       1.17 V for FF's P1dB output and saturates below it.
     - Minor, a check that cannot run.
     - The check compares the two states' outputs at the sweep's top drive
       level, and the bench fails where a state never reaches an output
       that a figure needs.
     - Drive bench, project row ``ff_over_bo_top`` (at least 0 dB at every
       corner).

Review of the first circuit
---------------------------

The first whole circuit was reviewed by reading every cell, bench, post
script and test, and by running the measurement tests, the whole sign-off,
the stress bench at ss_cold and an independent sine-drive sweep at tt. That
sweep agreed with the project's own sine check within 0.15 dB and 0.4 point.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The full-power state is drive-limited, so part of the main figure is
       a worse FF rather than a better BO.
     - Sine sweep at tt: BO (50.8 ohm) saturates at 17.67 dBm against FF
       (31.7 ohm) at 17.47 dBm, and peaks at 25.6% PAE against 20.8%. FF's
       load had been lowered below its own optimum to widen the PAE gain.
     - Blocks pae_p1db_ff, inflates pae_gain_bo.
     - The stage is voltage-limited on the schematic (2 mm M1, 4 mm cascode in
       50 um units, VG_CAS 25 mV below VDDPA), and FF leads BO at the
       top of the sweep at tt by 0.9 to 1.1 dB there. On the drawn core the
       gate nets' wiring capacitance makes FF drive-limited again, which is
       listed in ``signoff/pending``.
     - Drive bench, project row ``ff_over_bo_top`` at every corner.
   * - C2
     - ss_hot misses P1dB by 3.3 dB and PAE by 12 points.
     - M1's gate swings 0.33 V at P1dB at ss_hot, the resistor load bounds
       the driver near (VDD - Vdsat)/2, and M3 leaves M1 0.15 V at the
       current peak with VDDPA at 1.62 V.
     - Blocks p1db_ff and pae_p1db_ff.
     - Class-AB driver, 2 mm M1, 20 pF Cc, 4 mm cascode and VG_CAS 25 mV below
       VDDPA. On the schematic FF P1dB at ss_hot rose from 11.7 to 15.6 dBm and
       M1's lowest drain from 0.15 to 0.20 V. PAE at P1dB at ss_hot is still
       short (pending).
     - Drive bench at ss_hot (``vd_m1_min_v``, ``vd_p_min_v``,
       ``vg_m1_amp_v``).
   * - C3
     - Quiescent power is 69 to 76 mW against a 48 mW budget.
     - The class-AB stage rests at 11 mA a side and the driver draws 36 mW
       at any drive, which leaves 4 mW of margin under mismatch and costs
       PAE at back-off in both states.
     - Margin of quiescent_power, costs pae_gain_bo.
     - The driver rests at 10 mA a side in class AB and the stage at 9.6 mA a
       side. The whole run of revision 31e75ef (extracted core) gives 59.7 to
       66.5 mW over the 20 samples.
     - Quiescent bench, 20 mismatch samples at tt.
   * - C4
     - The on primary bank switch is driven below ground.
     - In BO its drain and source rest at 0 V, and the drains' common-mode
       swing takes them to -0.58 V at tt and -0.73 V at ff_cold, where the
       junctions conduct.
     - Fails the project row bank_vmin.
     - An rhigh divider between MODE_I and MODE_B rests the primary switch's
       drain and source at 0.1 VDDPA in BO and 0.9 VDDPA in FF, and a 5 pF
       capacitor holds the secondary switch's gate, which had followed its
       drain and pumped it below ground. The whole run of revision 31e75ef
       (extracted core) gives -0.08 to -0.18 V.
     - Stress bench, project row ``bank_vmin`` at every corner.
   * - C5
     - The overstress row rated the thin-oxide devices at 1.32 V.
     - The process specification gives 1.65 V (sections 2.1 and 2.2). At the
       sweep's top level the driver's input transistor sees the most.
     - Stretch row read wrongly.
     - The stress post script uses the process specification's ratings
       (1.65 V thin oxide, 3.3 V thick oxide) and prints the worst device
       with its terminal pair.
     - Stress bench (overstress, stretch).
   * - C6
     - The class-AB replica loop is a feedback amplifier whose stability
       was not shown.
     - The wake plot overshoots once (0.53 V against 0.50 V), and the
       operating point needed ``rshunt`` or an EN-low start.
     - Unshown stability and start-up.
     - A loop-gain bench by double injection at the M1 copy's gate, and a
       power-up deck with both supplies ramping in 1 us under EN high,
       checked against copies enabled on steady supplies.
     - Loop bench (``replica_loop_pm`` at least 45 degrees,
       ``replica_loop_gm`` at least 10 dB, both states, every corner),
       power-up deck (``powerup_*`` rows).
   * - C7
     - The VG_DRV replica runs low at the slow corners.
     - 6% low at ss_hot and 9% at ss_cold, because the lv pmos mirror at
       VDD has about 0.28 V of headroom at VDD 1.08 V.
     - Costs driver current at the slow corners.
     - The VG_DRV mirror is sg13_hv on VDDPA, with about 0.9 V of headroom.
       The replica's diode still rests at its own VGS, so the driver draws 1
       to 4% above design at the slow corners and 17 to 34% at tt and ff
       (design notes, gate drive).
     - Drive bench at ss_hot and ss_cold.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Sign-off omits wire resistance in the drain and source paths of the
       drawn core.
     - At ss_hot each side peaks at 106 mA with 1.12 V of available swing.
       One ohm of drain and source wiring a side drops 0.106 V and costs
       about 0.9 dB, which takes the 15.8 dBm budget to about 14.9 dBm. A
       capacitance-only extraction prints the same P1dB for 0.1 and 1 ohm.
     - Would hide a p1db_ff and pae_p1db_ff failure once the core is drawn.
     - ``layout/draw_core.py`` computes the drain, source and ground path
       resistances from the drawn widths, lengths and via counts with the
       kit's sheet and via resistances, and writes them to
       ``cells/pa_core_paths.sp``. The top level puts them in series at
       pa_core's DP, DN and VSS ports in every bench. The core's ground port
       is named VSS, because ngspice would make a net named GND global and
       short the return path.
     - Every bench on the extracted core (drive bench for p1db_ff and
       pae_p1db_ff).

   * - W2
     - The finger-level extraction cannot be simulated within CI.
     - Magic writes every drawn finger as a device of its own, 1,904 MOS
       against 46 schematic devices. At tt the sleep deck took 245 s against
       7 s on the schematic, and the wake deck did not finish within
       signoff's 30 minutes. Each finger of a cascode unit also got the hv
       model's fixed gate resistance, far below the schematic's.
     - Blocks every row on the extracted core.
     - ``scripts/merge_fingers.py`` rebuilds each schematic device from its
       own drawn fingers (widths and junction areas summed, its finger count
       kept) and keeps every extracted capacitor. signoff simulates that
       netlist through ``extracted``, after its own LVS of it against the
       schematic.
     - Every bench on the extracted core; signoff's match of the given
       netlist.
   * - W3
     - Benches read nets inside pa_core by their schematic names.
     - The extracted core is flat, so ``xstage.gp`` becomes ``xstage_gp``
       and the bank switches lose their enclosing subcircuit. The wake post
       script stopped with "no vector", and the stress post script would
       find no bank switch.
     - Would fail the wake and bank_vmin rows on the extracted core.
     - The decks save inner nets in both spellings and the post scripts
       read whichever exists. The stress post script finds the bank
       switches by their drain and source nets.
     - Wake, power-up, drive and stress benches on the extracted core.

Review of the drawn core and the model
--------------------------------------

The first drawn core and the model were reviewed by reading the changed cells,
the drive and model benches, the model, the finger merge, the layout script and
its picture, both sign-off configurations, the pending list and the pa_core
sign-off report, and by runs: ``make setup all``, the pa_core sign-off, a 20 ns
full-power transient at tt on the extracted core as extracted, merged and on
the schematic, and fixed-level runs of the top level at tt with a sine and
with the trapezoid.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - pa_core's configuration had no binding row measured by a bench, and
       its pending row blamed the sign-off command.
     - signoff asks each configuration of kind analog for a row measured by
       a bench on its cell. signoff/pa_core.toml held only the area row, so
       its spec check ended in "no binding row is measured by a bench".
     - The pa_core sign-off could never pass.
     - ``benches/core_gain.sp`` measures the core's transducer gain at
       2.4 GHz in both states, from 30 ohm a side (the driver's loads)
       through the transformer into 50 ohm, with the bias and control blocks
       as schematics. Rows ``core_gain_ff`` and ``core_gain_bo`` hold it in
       signoff/pa_core.toml, and the ``tool:`` row is gone.
     - pa_core sign-off at tt, ss_hot and ff_cold.
   * - D2
     - The extracted netlist kept every copy of a unit as a device.
     - 234 MOS instances where the schematic has 8. A 20 ns full-power
       transient at tt took 56 CPU-seconds as extracted, 20 s with the
       copies merged and 11 s on the schematic, and the drive bench took 17
       to 30 minutes a state and corner.
     - CI took 82 to 100 minutes.
     - ``scripts/merge_fingers.py`` writes one instance with ``m`` for the
       copies that share nets and sizes, with their mean junction areas. The
       drive bench at tt on the extracted core took 587 CPU-seconds
       against 1,132 before and 422 on the schematic (design notes), and CI
       took 28 minutes at revision 9a2b51c.
     - ``tests/test_merge_fingers.py``, every bench on the extracted core, and
       signoff's match of the merged netlist against the schematic.
   * - D3
     - The supply current bursts when EN falls.
     - At tt in FF it rose from 43 to 184 mA for about 5 ns (172 mA at
       ff_hot), because the driver's footer opened about 2 ns after the pin,
       before EN_B had emptied the cascode gates, and the driver's outputs
       stepped M1's gates up through Cc.
     - No row bounded it; it exceeded the FF P1dB current.
     - The footer's gate follows EN through 5 kohm, so the footer stays on
       for about 40 ns while the cascode gates empty and the driver's output
       then rises too slowly to move M1's gates. The disable deck is a
       sign-off bench with the project row ``disable_burst``.
     - Disable bench at every corner (largest current after the edge over
       the quiescent current before it, at most 1.01).
   * - D4
     - The class-AB gate line collapses when drive starts.
     - With 11 dBm of trapezoid drive switched on at tt, M1's gate mean fell
       from 0.449 to 0.166 V, and the output was 17 dB low after 2 ns and
       within 0.1 dB only after about 100 ns.
     - Every figure depends on the drive's history, and each burst starts
       late.
     - Measured here, and fixed in the next change. The drive bench steps the
       drive from zero to the ladder's level nearest the FF P1dB and prints
       the shortfall 10 ns after the step, the time to stay within 0.5 dB and
       the settled output against the ladder's reading at that level.
     - Drive bench at every corner (``burst_*`` figures, printed).
   * - D5
     - The layout script was 1,109 lines for one core.
     - A general structure of units, trunks and tracks had grown around the
       interleave.
     - Hard to review and to change.
     - The second core's script draws each band in its own function and is
       963 lines.
     - ``make layout`` and the pa_core sign-off.

Review of the targets for the second drawn core
-----------------------------------------------

The targets set after the first drawn core were reviewed by hand calculation
by one reviewer who had no part in them. This change answers findings 14, 17
and 18 and the layout part of 16. The network and the efficiency budget
(findings 14 to 16) are the next change.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Unequal windings at the optimum termination remove the load ratio.
     - A 1.6 nH secondary with 1.65 pF on OUT and a 1.19 nH primary gives FF
       37.2 ohm at 81.2% but BO only 46.4 ohm, a ratio of 1.25.
     - Blocks pae_gain_bo.
     - Here the windings stay equal. The transformer is 0.8 of 1.7 nH and
       XCout 3.5 pF for the second core's drain capacitance (design notes,
       network for the second core). Choosing the secondary for a ratio of
       1.6 at ss_hot is the next change.
     - Drive bench (pae_gain_bo, comp_bo), efficiency split.
   * - 15
     - The ss_hot PAE budget combined terms that cannot hold together.
     - At a ratio of at least 1.6 the best lumped network passes 72.6% at
       ss_hot, and 42% drain efficiency at the ports is 99% of class B.
     - pae_p1db_ff at ss_hot may be out of reach.
     - The budget is restated at 21.2% on achievable terms. Not worked
       here; the row stays in ``signoff/pending``.
     - Efficiency split at ss_hot.
   * - 16
     - The driver target was below the gate-charge floor.
     - 0.83 wCV a side with C V of 1.14 to 1.23 pC at ss_hot gives 31 to
       33 mW against 24.8 mW.
     - Misdirects the driver work.
     - The second core takes 0.95 pF of wiring off each gate net (1153 to
       203 fF), worth about 8 mW a picofarad. The driver's own budget is the
       next change.
     - ``make parasitics``, efficiency split (driver Pdc at P1dB).
   * - 17
     - The 0.12 mm2 area row is below the core's device area.
     - The first core's MIM plates and cascode rows alone took 138,600 um2.
     - The pa_core configuration can never pass.
     - With the compact rows the devices and the plates' minimum spacing
       take about 122,600 um2, still above the row. The second core is
       202,662 um2; the row stays pending with that figure and the three
       drawings measured (design notes, area).
     - pa_core sign-off (area row), design notes.
   * - 18
     - A MODE change takes about 10 us to arrive.
     - bank_primary's 3.7 and 0.4 Mohm divider into about 6 pF needed about
       5 us, and bank_secondary's nodes charged through 27 kohm into 18.6 pF
       while OUT swung, so SA fell far below -0.3 V.
     - Breaks the load state after each MODE change.
     - ctrl holds both mode lines low while EN is low, so bank_primary's rest
       divider is now 8 kohm and draws only while enabled. Its feeds are
       7.5 kohm, SB's feed is 2.1 kohm into a 29.4 pF ground-side cap, and
       the secondary gate's feed is 5 kohm. A MODE-step deck steps MODE each
       way under drive near the FF P1dB and holds the bank nodes to the
       project row ``mode_bank_vmin``.
     - MODE-step bench at every corner; the wake bench for the gated mode
       lines.

Misses found while working the full-power efficiency
----------------------------------------------------

These findings come from the runs made while the burst start, the input, the
network and the driver were changed (design notes, burst start, where the
power goes, load of the full-power state, PAE at the full-power P1dB, and
mode-line level). No independent review was held for them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The class-AB line collapsed when drive started, and the driver's
       falling mean output stepped M1's gate through Cc.
     - At tt, 10 dBm from zero: VG_AB fell from 0.449 to 0.207 V within
       2 ns and the output was 9.5 dB short 10 ns after the step. With a
       follower alone it was still 0.99 dB short, because the 30 ohm line and
       Rb (100 ohm) held the gate back.
     - Every burst started late; the drive bench's ladder read the bias
       history.
     - A 1.2 mA follower with a held gate on VG_AB, a 1 ohm TopMetal1 strap
       and Rb at 77 ohm. Rb at 60 ohm cost about 0.6 dB of P1dB at ss_hot.
     - Project row ``burst_start`` on the drive bench at every corner.
   * - E2
     - The stress bench's bank_vmin passed only because the stage sagged at
       the top drive level.
     - With the line held, the off secondary switch's SA fell to -0.41 V at
       ff_cold. ctrl's 20 um pull-ups left the on mode line 0.19 V below
       VDDPA at the primary divider's 0.25 mA, so SA rested at 1.78 V and
       the secondary switch's gate was 0.19 V low in FF.
     - Junctions of the off switch forward-biased; FF switch loss 1.5 to
       2.2 mW higher.
     - Pull-ups of 100 um. bank_vmin is -0.298 V at ff_cold, so the row
       holds with 2 mV to spare; the bank's own swing is the remaining
       cause, with ``mode_bank_vmin``.
     - Stress bench (project row ``bank_vmin``), MODE-step bench.
   * - E3
     - FF's load is capacitive.
     - At tt the drains see 31.8 + j14.4 mS in FF and 19.3 - j1.7 mS in BO.
       Tuning FF out would give 0.81 dB more output at the same current but
       takes the load ratio that the main figure needs at ff_hot (0.3 point
       of margin).
     - Holds PAE at the FF P1dB below its limit at tt.
     - None found. Networks with higher efficiency or ratio were tried on
       the drive bench (c1, c3, c4) and each lost the main figure at ss_hot
       or the P1dB.
     - Drive bench, ``make efficiency``.
   * - E4
     - PAE at the FF P1dB at ss_hot cannot reach 22% with the plan's terms.
     - With network 70%, driver 34 mW and the stage at 90% of class B for a
       0.92 V swing on 1.62 V, 35 mW of output gives 20.4%; only every term
       at its ideal value (class B, the 72.6% ceiling) gives 22.7%. Measured
       after this change: 11.7% at 13.99 dBm, stage 28.9%, network 61.1%,
       driver 41.6 mW.
     - pae_p1db_ff at ss_hot is out of reach.
     - Listed in ``signoff/pending`` with its best figure and the bound in
       the design notes.
     - ``make efficiency``, drive bench.
   * - E5
     - The 200 ohm input termination raises the driver input pair's swing at
       the top drive level.
     - Peak against rating 1.64 to 1.82 at 16 dBm available (1.37 to 1.48
       before); return loss 7.7 to 8.0 dB at 2.4 GHz, below the 9.5 dB of a
       pure 200 ohm, because of the driver's input capacitance.
     - Stretch row only.
     - Kept for 1.3 points of PAE at the FF P1dB and 0.1 point of main
       figure at ff_hot. The return loss is printed and stated in the
       datasheet.
     - Stress bench (stretch row), stability bench (``return_loss_*_db``).
   * - E6
     - The driver runs at its gate-charge floor.
     - 58.0 mW at tt and 41.6 mW at ss_hot at the FF P1dB against 45 and
       34 mW. Loads of 36 ohm took 7.6 mW off at tt but 0.8 dB of P1dB; a
       480 um pair took only 0.3 mW off at ss_hot and 0.2 point of PAE.
     - Holds PAE at the FF P1dB down.
     - None kept; the driver is unchanged.
     - ``make efficiency`` (driver Pdc at P1dB).
   * - E7
     - The model's own sweep extrapolated the fitted VDD current past the
       transistor levels.
     - With the 200 ohm input the sweep's top levels drive the pins 2.5 dB
       harder. The fitted quadratic VDD current turned negative there at
       ss_cold with shortened levels, and at ss_hot under the swapped
       mode-line fault, so the bench stopped and the fault went uncaught.
     - The planted fault that moves the model could catch nothing.
     - The model's sweep stops at each state's last transistor level.
     - Model bench, fault ``swapped_mode_lines``.

Review of the second drawn core
-------------------------------

The second drawn core was reviewed by reading its cells, benches, pending list
and design notes and by running the whole CI on a clean clone, the burst start
and MODE step at tt and a fixed-level trapezoid sweep at tt. The plan for the
rows that still missed was then reviewed by hand calculation by one reviewer
who had no part in it (findings 19 to 23). Findings 24 and 25 come from trials
made at the review, R1 to R5 from the review's own runs, and R6 from a later
two-tone run on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 22 16

   * - No.
     - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The out-of-reach argument for PAE at the FF P1dB at ss_hot lay above
       the limit.
     - Ideal class B at 0.92 V on 1.62 V, the network's 72.6% ceiling and
       the driver at 31 to 34 mW give 22.7 to 23.2%.
     - A binding row could have been let off without a bound.
     - The load-pull map gives the measured bound. Over every load the
       network can present, ss_hot reaches 23.96% and 16.19 dBm, but only
       at loads near 48 ohm that leave the main figure near 1.7 points.
       With the main figure at 2.5 points or more at every corner the map
       gives at most 14.5% and 14.6 dBm at ss_hot (design notes, load-pull
       map). Three attempts on the stage and driver are recorded under
       ``doc/attempts/``.
     - ``make loadpull``, drive bench at ss_hot.
   * - 20
     - Scaling the map's PAE by the network efficiency scaled the input
       power too.
     - (96.5 - 4.6) / 286 x 0.682 = 21.9% where the chip gives 21.4% at tt.
     - 0.5 point, the whole margin of the tt target.
     - The map takes the chip's PAE as (efficiency x port output - Pin) /
       Pdc, and BO's back-off point at the ports as FF's P1dB output at the
       load less 4 dB over BO's efficiency.
     - ``tests/test_loadpull.py``; the map against the drive bench at tt.
   * - 21
     - The map's P1dB bound at ss_hot was neither a bound nor a prediction.
     - The largest port P1dB times its efficiency is not the largest
       product; an ideal choke leaves out 0.85 ohm a half; a sweep from
       -2 dBm reads P1dB 1.2 dB low.
     - The 15 dBm row could have been judged from a wrong number.
     - The bound is the largest product over every realisable load, the
       choke carries the winding resistance and the primary's common-mode
       leakage, and the map uses the drive bench's ladder from -8 dBm.
     - ``make loadpull``.
   * - 22
     - FF's susceptance follows from its conductance.
     - bank_primary is off in FF, so FF sits about 24 degrees off tune
       (31.8 + j14.4 mS at tt).
     - The map could return load pairs that no network presents.
     - Only parameter sets of one network are evaluated: windings, XCout
       and the ground-side cap with the kit's switch at the corner, and
       bank_primary's capacitance in BO only.
     - ``make loadpull`` (network model against the measured loads).
   * - 23
     - The map left out ff_cold.
     - The best earlier variant would have left ff_cold at 2.55 points.
     - The 3.0-point target at ff_cold.
     - The map covers all five corners.
     - ``make loadpull``.
   * - 24
     - BO's driver rest current does not move BO's PAE at the back-off point.
     - BO's driver replica at 0.6 of FF's moved the main figure from 4.57 to
       4.49 points at tt and from 2.77 to 2.63 at ff_hot.
     - The plan's first lever would have cost the main figure.
     - The levers common to both states were tried first. The driver's
       loads went from 30 to 25 ohm, which raised PAE at the FF P1dB at
       every corner that was run.
     - Drive bench at every corner.
   * - 25
     - A wider cascode alone does not lower the knee.
     - M3 at 1.5 times its width with the network unchanged lowered PAE at
       P1dB from 21.4 to 18.9% at tt.
     - A knee change on its own would cost about 2.5 points.
     - Tried with FF retuned: M3 at 4.5 mm with the primary at 0.93 of its
       inductance still lowered PAE at P1dB at tt, ss_cold and ss_hot
       (design notes, stage and driver attempts).
     - ``doc/attempts/pae_p1db_ff/cascode.txt``, drive bench.
   * - R1
     - pa_core's gain bench found its operating point only by stepping.
     - At ff_cold true gmin stepping failed and source stepping ran for
       about 16 minutes of the pa_core run's 1,138 s in CI.
     - CI time.
     - Each copy's bias and control nodes carry a ``.nodeset`` and the deck
       uses KLU. The three corners take 69 s in one job, with the same gains
       to six digits.
     - pa_core sign-off (``core_gain``).
   * - R2
     - M1's source stripes were rated by the wrong current.
     - The script compared the stripe's whole current with 0.16 mA and
       called the stripe within rating for the average. The current beyond
       the Metal2 strap is 0.6 of the stripe's, and the mean at ff_cold is
       80 mA a side, not a third of the peak.
     - Electromigration margin of the source bus.
     - M1's source stripes are 0.29 um wide over the whole finger, and the
       script prints the current beyond the strap at the peak (0.371 mA,
       over) and for the mean at ff_cold (0.229 mA, within 0.29 mA).
     - Layout script's print, ``signoff/pending`` (stripe_current).
   * - R3
     - CI ran about 70 minutes against an aim of 30.
     - pa_core's spec check 1,138 s, stepload_pa's 2,465 s, the MODE-step
       deck about 17 minutes a corner.
     - Slow landings.
     - R1, and the MODE-step deck on 12 ps trapezoidal steps. Each bench's
       wall time is recorded in the design notes.
     - CI time in the README.
   * - R4
     - The MODE-step deck ended before the return to FF had settled.
     - At tt the output was still 0.4 dB low 300 ns after MODE returned to
       FF, so ``mode_settled_ff`` read 0 at tt and ss_hot.
     - The MODE set-up time could not be stated.
     - Each state is held 1 us, drift is judged over the last 200 ns, and
       both settling times are printed. Holding BO that long let SA rest
       higher and dip to -0.49 V at ff_cold after the step back, so SA's
       feed went from 27 to 100 kohm.
     - MODE-step bench at every corner (``mode_bank_vmin``).
   * - R5
     - The drive ladder's first level read the gain low.
     - At tt the first level read 12.56 dB where the same level held from
       zero drive settles at 12.80 dB.
     - P1dB's reference was 0.24 dB low.
     - The first level is held 30 ns longer and reads 12.775 dB; the map
       uses the same ladder.
     - Drive bench, ``make loadpull``.
   * - R6
     - The model's two-tone IMD3 was given as the amplifier's.
     - The transistors' two-tone IMD3 at tt and ss_hot falls below 25 dBc.
     - Linearity misread.
     - IMD3 labelled as the model's alone.
     - Not covered: no bench runs two tones on the transistors.
