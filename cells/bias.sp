.subckt bias IREF EN EN_B MODE_I MODE_B VG_DRV VG_AB VG_CAS VDD VDDPA GND

* reference, 5 uA a finger of 1u/2u
XMref IREF IREF GND GND sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 50 uA, long l for matching
XCref IREF GND cap_cmim w=58u l=58u $ 5 pf against switching kicks, free since IREF never stops

* driver replica, 25 uA (FF) or 20 uA (BO) into a 1:10 mirror
* the mirror is on VDDPA, because an lv copy at VDD 1.08 V kept only 0.28 V of
* headroom and ran 6 to 9% low at the slow corners. the hv copy keeps about 0.9 V.
* the driver's drains rest 0.15 to 0.45 V above the diode's own vds, so the driver
* draws 1 to 4% more than the replica at the slow corners, 17% at tt and a third at ff.
XNdrv drv_sink IREF GND GND sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 4 units
XNdrv_step drv_step IREF GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fifth unit, FF only
XSdrv drv_gate EN drv_sink GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ enable, a few mv at 20 uA
XSdrv_mode drv_step_on MODE_B drv_step GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, 5 uA
XSdrv_step drv_gate EN drv_step_on GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XPdrv drv_gate drv_gate VDDPA VDDPA sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 unit, long l so the copy's larger vsd costs little
XPdrv_out VG_DRV drv_gate VDDPA VDDPA sg13_hv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u $ 10 copies, 250 uA
XPdrv_off drv_gate EN VDDPA VDDPA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the mirror off while disabled
XMdrv VG_DRV VG_DRV drv_foot GND sg13_lv_nmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ 3 fingers of the driver, 1/40 of a side
XFdrv drv_foot EN GND GND sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ 4000u footer scaled 1/80, it carries both sides
XDdrv VG_DRV EN_B GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static load only

* class-AB replica loop
* the m1 copy sits under an m3 copy gated from VG_CAS, so its drain rests where
* m1's drain does. the lv pmos diode on top tracks VDDPA and leaves the m3 copy
* at least 0.45 v of vds at every corner, which an hv pmos or a follower did not.
XPab_diode ab_top ab_top VDDPA VDDPA sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 units, vsd stays near vsg
XPab_copy ab_fold ab_top VDDPA VDDPA sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 5 units, 25 uA against the sink
XPab_cas ab_error GND ab_fold VDDPA sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ keeps the lv copy under 1.2 v
XCab ab_top VG_CAS ab_mid GND sg13_hv_nmos w=20u l=0.45u ng=4 as=4.4p ad=3.8p ps=25.36u pd=21.52u $ m3 copy, 4000u/200 in its 5 um fingers
XMab ab_mid VG_AB GND GND sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ two fingers of m1, 2000u/200, about 48 uA

XNab ab_sink IREF GND GND sg13_lv_nmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.48u pd=8.28u $ 30 uA in both states
XNab_step ab_step IREF GND GND sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 10 uA more in FF, so BO is 0.75
XSab ab_error EN ab_sink GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few mv at 30 uA
XSab_mode ab_step_on MODE_B ab_step GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, 10 uA
XSab_step ab_error EN ab_step_on GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XDab_error ab_error EN_B GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, keeps XNab_out off

* class-AB output stage
* at 300 uA it also charges the line at wake-up, so the class-AB line needs no boost branch
XNab_out VG_AB ab_error GND GND sg13_lv_nmos w=150u l=0.5u ng=30 as=30p ad=28.5p ps=172u pd=161.4u $ 1.5 mA, the pull-up's and the follower's
XPab_out VG_AB ab_pull_gate VDDPA VDDPA sg13_hv_pmos w=240u l=0.5u ng=30 as=49.4p ad=45.6p ps=279.4u pd=250.8u $ 30 units of its own diode, 300 uA

* pull-up bias of the output stage
* its own 10 uA diode at short l, because 300 uA of long-l copies on pbias slowed the wake timer
XNab_pull ab_pull_sink IREF GND GND sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units
XSab_pull ab_pull_gate EN ab_pull_sink GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, 10 uA
XPab_pull ab_pull_gate ab_pull_gate VDDPA VDDPA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 unit
XPab_pull_off ab_pull_gate EN VDDPA VDDPA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output pmos off while disabled
XCab_miller ab_error ab_zero cap_cmim w=26u l=26u $ about 1 pf
XRab_zero ab_zero VG_AB GND rppd w=1u l=19u b=0 $ 5 kohm, zero against the output pole
XDab VG_AB EN_B GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lines empty through their own 2 kohm

* burst follower
* when drive starts, the stage gates' rectified charge (about 11 pC) pulls the line down 0.24 V within
* a cycle, and 300 uA of pull-up took about 50 ns to restore it. The follower adds 1.2 mA from VDD,
* 60 copies of a 20 uA diode that sits on the line. Its gate is held through 25 kohm into 2 pF, and
* with the hold the replica loop keeps 86 to 94 degrees. With its gate on the diode alone the loop
* kept only 58 to 68 degrees and 11.4 dB of gain margin, and after EN fell the supply peaked 1.1%
* over quiescent at ff_cold.
XPab_ref ab_ref pbias VDDPA VDDPA sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 units of the shared bias, 20 uA
XNab_ref ab_ref ab_ref VG_AB GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 unit
XRab_hold ab_ref ab_hold GND rhigh w=0.5u l=9u $ 25 kohm
XCab_hold ab_hold GND cap_cmim w=36u l=36u $ about 2 pf, 50 ns with XRab_hold
XSab_hold ab_hold wake_b ab_ref VDDPA sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ shorts XRab_hold in the wake window
XDab_hold ab_hold EN_B GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, holds the follower off while disabled
XNab_burst VDD ab_hold VG_AB GND sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u $ 60 units, 1.2 mA

* shared pmos bias, 10 uA
XNpbias pbias_sink IREF GND GND sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2 units
XSpbias pbias EN pbias_sink GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, 10 uA
XPpbias pbias pbias VDDPA VDDPA sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 units of 8u/2u

* cascode gate, 50 uA through about 0.4 kohm below VDDPA
XPcas_top cas_top EN_B VDDPA VDDPA sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ about 250 ohm on, part of the drop
XRcas cas_top VG_CAS GND rppd w=2u l=1u b=0 $ about 150 ohm, so the cascode gate sits about 25 mv below VDDPA
XScas VG_CAS EN cas_sink GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ also shields the lv sink from VDDPA
XNcas cas_sink IREF GND GND sg13_lv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ short l keeps the boost copy small, about 50 uA
XDcas VG_CAS EN_B GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the stage pulls its own gates

* wake timer
* a mirrored 5 uA charges 2 pf, so the window follows IREF and the inverter
* threshold rather than an rc product.
XPramp wake_ramp pbias VDDPA VDDPA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 unit, 5 uA
XCramp wake_ramp GND cap_cmim w=36u l=36u $ about 2 pf, 300 ns to the threshold
XSreset wake_ramp EN_B GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ empties 2 pf in about 5 ns
XNramp ramp_low wake_ramp GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long l limits crowbar current
XPramp_inv ramp_low wake_ramp VDDPA VDDPA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold near 0.8 v

* window logic, sized by fan-out
XNnand_en wake_n EN nand_mid GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNnand_ramp nand_mid ramp_low GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPnand_en wake_n EN VDDPA VDDPA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPnand_ramp wake_n ramp_low VDDPA VDDPA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNwake wake wake_n GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPwake wake wake_n VDDPA VDDPA sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNwake_b wake_b wake GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPwake_b wake_b wake VDDPA VDDPA sg13_hv_pmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* hold lags wake by two stages, so the cascode line is let go before its boost
* branch collapses
XNhold hold wake_b GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPhold hold wake_b VDDPA VDDPA sg13_hv_pmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNhold_b hold_b hold GND GND sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPhold_b hold_b hold VDDPA VDDPA sg13_hv_pmos w=24u l=0.45u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* cascode boost, 20 copies of the slow path at 1 mA
XPcas_boost cas_fast_top hold_b VDDPA VDDPA sg13_hv_pmos w=800u l=0.45u ng=80 as=155p ad=152p ps=894.2u pd=830.4u $ 20 times XPcas_top
XRcas_boost cas_fast_top cas_fast GND rppd w=2u l=1u b=0 m=20 $ 20 copies of XRcas, so no offset when the window closes
XScas_boost cas_fast hold cas_fast_sink GND sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ 20 times XScas
XNcas_boost cas_fast_sink cas_fast_gate GND GND sg13_lv_nmos w=80u l=0.5u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u $ 20 times XNcas, 1 mA
XScas_sample cas_fast_gate wake IREF GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sampled gate keeps the drain step off IREF
XDcas_boost cas_fast_gate hold_b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XScas_line VG_CAS wake_b cas_fast VDDPA sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u $ pmos, as the line sits near VDDPA

.ends bias
