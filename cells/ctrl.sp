.subckt ctrl EN MODE EN_B MODE_I MODE_B VDDPA GND

* enable
XNen EN_B EN GND GND sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPen EN_B EN VDDPA VDDPA sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ raises EN_B in about 2 ns, so the wake timer re-arms in time

* mode
XNmode_b MODE_B MODE GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rhigh-fed gates only
XPmode_b MODE_B MODE VDDPA VDDPA sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNmode_i MODE_I MODE_B GND GND sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPmode_i MODE_I MODE_B VDDPA VDDPA sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends ctrl
