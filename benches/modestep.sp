mode change under drive, full power to back-off at 200 ns and back at 500 ns
.include cells/driver.sp
.include cells/bias.sp
.include cells/ctrl.sp
.include cells/pa_core.sp
.include cells/stepload_pa.sp
.option method=gear reltol=1e-4 rshunt=1e12

* trapezoid of 1.2763 V a side, 50 ps edges: 11 dBm available, near the full-power P1dB drive
.param swing=1.2763
vsp source_p 0 pulse({-swing} {swing} 0 50p 50p 158.33p 416.67p)
vsn source_n 0 pulse({swing} {-swing} 0 50p 50p 158.33p 416.67p)

vvddpa vddpa 0 {vdd}
vvdd vdd 0 {vdd_core}
iref 0 iref 50u
ven en_source 0 {vdd}
ren en_source en 100
vmode mode_source 0 pwl(0 0 200n 0 201n {vdd} 500n {vdd} 501n 0)
rmode mode_source mode 100
rsp source_p inp 50
rsn source_n inn 50
xdut inp inn out en mode iref vddpa vdd 0 stepload_pa
rload out 0 50

* bank nodes in the schematic's and the extraction's spelling
.save v(out) v(mode) v(xdut.xcore.xprimary.sp) v(xdut.xcore.xprimary_sp) v(xdut.xcore.xprimary.sn) v(xdut.xcore.xprimary_sn)
+ v(xdut.xcore.xsecondary.sa) v(xdut.xcore.xsecondary_sa) v(xdut.xcore.xsecondary.sb) v(xdut.xcore.xsecondary_sb)
.control
tran 2p 800n 0 8p
write modestep.raw
.endc
.end
