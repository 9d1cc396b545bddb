.subckt ctrl EN MODE EN_B MODE_I MODE_B VDDPA GND

* enable
XNen EN_B EN GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a third of XPen for a mid-rail threshold
XPen EN_B EN VDDPA VDDPA sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ small, so its edge current into the mode gates stays within the disable row; the wake timer still re-arms after 20 ns low

* mode lines, both low while EN is low
* each line feeds the primary bank's 8 kohm rest divider, so neither draws while disabled
* MODE_B = nor(MODE, EN_B)
XNmode_b MODE_B MODE GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ sinks the divider's 0.25 ma within 30 mv
XNmode_b_en MODE_B EN_B GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as XNmode_b
XPmode_b mode_b_mid MODE VDDPA VDDPA sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ two in series keep the line within 40 mv of VDDPA at 0.25 ma; at 20 um the on line sat 0.19 V low at ff_cold, and SA and the secondary gate with it
XPmode_b_en MODE_B EN_B mode_b_mid VDDPA sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ as XPmode_b
* MODE_I = nor(MODE_B, EN_B)
XNmode_i MODE_I MODE_B GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as XNmode_b
XNmode_i_en MODE_I EN_B GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as XNmode_b
XPmode_i mode_i_mid MODE_B VDDPA VDDPA sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ as XPmode_b
XPmode_i_en MODE_I EN_B mode_i_mid VDDPA sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ as XPmode_b

.ends ctrl
