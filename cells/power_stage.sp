.subckt power_stage INP INN DP DN VG_AB VG_CAS EN_B VSS

* input coupling and class-ab gate feed
* 20 pf passes about 0.87 of the driver swing against the gate and its miller part
* four 5 pf plates each, as the kit's mim stops at 8 pf
* the gate takes the top plate, so the bottom plate's substrate capacitance loads the driver instead
XCcp GP INP cap_cmim w=57.7u l=57.7u m=4
XCcn GN INN cap_cmim w=57.7u l=57.7u m=4
* 77 ohm against Cc and the gate gives about 1.9 ns. At burst start the driver's mean output falls about
* 0.3 V and steps the gate mean with it, so the gate must be back within the first 10 ns. 60 ohm
* loaded the driver enough to cost 0.5 dB of P1dB at ss_hot, 100 ohm left the gate late there.
XRbp GP VG_AB VSS rppd w=20u l=5.6u
XRbn GN VG_AB VSS rppd w=20u l=5.6u
* the shared feed point carries the gates' even-order current, so it is held here rather than by the bias output
XCab VG_AB VSS cap_cmim w=51.6u l=51.6u m=2 $ 8 pf

* common source pair
* 2 mm reaches the 106 ma peak of ss_hot with about 0.26 v of gate swing, where 1 mm needed 0.35 v
* rest at 4.8 ua/um, 9.6 ma a side, gm/id 16 (gm/id table sg13_lv_nmos_l130n, vgs 0.46 v)
XM1 XP GP VSS VSS sg13_lv_nmos w=2000u l=0.13u ng=400 as=381.5p ad=380p ps=2162.6u pd=2152u
XM2 XN GN VSS VSS sg13_lv_nmos w=2000u l=0.13u ng=400 as=381.5p ad=380p ps=2162.6u pd=2152u

* common gate pair
* 4 mm keeps m1's drain near 0.3 v at the ss_hot current peak, with the gate 25 mv below vddpa
* the hv model puts a fixed 35 ohm in every instance's gate, which at 2.4 ghz shows up as a
* gate pole and as drain conductance. Each side is therefore eighty separate 50 um devices,
* and the layout must draw them as separate devices too.
XM3 DP CGP XP VSS sg13_hv_nmos w=50u l=0.45u ng=10 m=80 as=11p ad=9.5p ps=64.4u pd=53.8u
XM4 DN CGN XN VSS sg13_hv_nmos w=50u l=0.45u ng=10 m=80 as=11p ad=9.5p ps=64.4u pd=53.8u

* cascode gate decoupling and feed
* 10 pf a side holds the common mode and 15 pf across the pair the differential swing.
* Any swing left on the gates shows up as drain conductance, which costs back-off efficiency.
XCgp CGP VSS cap_cmim w=57.7u l=57.7u m=2
XCgn CGN VSS cap_cmim w=57.7u l=57.7u m=2
XCgd CGP CGN cap_cmim w=57.7u l=57.7u m=3
* 1 kohm against the caps and gates settles in about 20 ns at wake-up
XRgp CGP VG_CAS VSS rppd w=1u l=3.6u
XRgn CGN VG_CAS VSS rppd w=1u l=3.6u

* cascode gate pull-down when disabled
* 10 um discharges 10 pf within tens of ns and leaks little when off
XMsp CGP EN_B VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMsn CGN EN_B VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* drain to gate stabiliser
* 2.4 kohm and 45 ff load each drain with about 0.3 ms, a third of the loss of a 1 kohm and 0.1 pf network
XRfp DP FP VSS rsil w=2u l=700u
XCfp FP GP cap_cmim w=5.5u l=5.5u
XRfn DN FN VSS rsil w=2u l=700u
XCfn FN GN cap_cmim w=5.5u l=5.5u
.ends power_stage
