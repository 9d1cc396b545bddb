.subckt bank_primary DP DN MODE_I MODE_B VSS

* series capacitors
* 2.3 pf a side with the switch on sets the back-off load near 54 ohm at ss_hot
XCp DP SP cap_cmim w=39.1u l=39.1u
XCn DN SN cap_cmim w=39.1u l=39.1u

* centred switch, on in back-off
* 4 mm keeps its loss near 2% of the back-off output with its drain and source at 0.1 vddpa
* forty 100 um devices, as the layout draws them, so the model's fixed 35 ohm a gate stays small
XMsw SP GATE SN VSS sg13_hv_nmos w=100u l=0.45u ng=20 m=40 as=20.5p ad=19p ps=118.2u pd=107.6u

* drain and source level
* the divider between the two mode lines rests the drain and source at 0.1 vddpa in back-off
* and 0.9 vddpa in full power. At 0 V the drains' common-mode swing forward-biased the
* junctions of the on switch. At 8 kohm it follows MODE in about 50 ns, and it draws
* 0.22 ma only while EN is high, because ctrl holds both mode lines low otherwise.
XRrest_i REST MODE_I VSS rppd w=0.5u l=13.8u $ 7.2 kohm
XRrest_b REST MODE_B VSS rppd w=0.5u l=1.5u $ 0.8 kohm
XRsp SP REST VSS rhigh w=0.5u l=2.5u $ 7.5 kohm against about 5 pf, far above the bank reactance
XRsn SN REST VSS rhigh w=0.5u l=2.5u $ as XRsp

* gate feed
XRg GATE MODE_I VSS rhigh w=0.5u l=2.5u $ 7.5 kohm against the switch's 8 pf of gate
.ends bank_primary
