Design review
=============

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
     - Drive bench (pae_gain_bo and comp_bo at every corner). The variant
       without the current steps, for the datasheet, is not built yet.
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
     - Model bench, not built yet (pending).
   * - 8
     - The sg13_hv rating is stated for L of 0.6 um or more.
     - M3 and the bank switches are at L = 0.45 um, and the off
       bank_secondary switch reaches 3.2 to 3.7 V from drain to gate at ff
       with full drive.
     - Stretch row only.
     - Every device is reported against its rating, and L = 0.6 um is
       weighed where a device's peak passes 3.0 V.
     - Stress bench (overstress, stretch).
   * - 9
     - Sign-off omits wire resistance in the drain and source paths of the
       drawn core.
     - At ss_hot each side peaks at 106 mA with 1.12 V of available swing.
       One ohm of drain and source wiring a side drops 0.106 V and costs
       about 0.9 dB, which takes the 15.8 dBm budget to about 14.9 dBm. A
       capacitance-only extraction prints the same P1dB for 0.1 and 1 ohm.
     - Would hide a p1db_ff and pae_p1db_ff failure once the core is drawn.
     - The schematic carries estimated series resistance in the drain paths
       (``cells/wire_loads.sp``). Once the core is drawn, the drain, source
       and ground path resistances are computed from the drawn widths, vias
       and the kit's sheet resistances and added at pa_core's ports in every
       bench that uses the extracted core.
     - Schematic: drive bench. Drawn core: not built yet (pending).

Two further points had no worked failing case and were added as checks. The
differential two-port cannot see a common-mode loop through the centre tap and
the cascode gates, so the stability bench kicks both drains with a common-mode
pulse in each state (goal ``cm_decay_db`` of at least 40 dB). The 50 ps
trapezoid carries a third harmonic about 10 dB below the carrier, which may
flatter P1dB, so one tt drive run is repeated with a sine and the difference is
recorded in the design notes.
