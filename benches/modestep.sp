mode change under drive, full power to back-off at 200 ns and back at 1.2 us, each state held 1 us
.include cells/driver.sp
.include cells/bias.sp
.include cells/ctrl.sp
.include cells/pa_core.sp
.include cells/stepload_pa.sp
* trapezoidal steps of at most 12 ps, about 50 a carrier cycle with the drive's edges. trtol=70 keeps the
* truncation error estimate from cutting them to the 3 ps that it chose before, and gear at 12 ps damped the
* transformer's swing and read the output 0.5 dB low.
.option method=trap reltol=1e-4 trtol=70 rshunt=1e12

* trapezoid of 1.2763 V a side, 50 ps edges: 11 dBm available, near the full-power P1dB drive
.param swing=1.2763
vsp source_p 0 pulse({-swing} {swing} 0 50p 50p 158.33p 416.67p)
vsn source_n 0 pulse({swing} {-swing} 0 50p 50p 158.33p 416.67p)

vvddpa vddpa 0 {vdd}
vvdd vdd 0 {vdd_core}
iref 0 iref 50u
ven en_source 0 {vdd}
ren en_source en 100
vmode mode_source 0 pwl(0 0 200n 0 201n {vdd} 1.2u {vdd} 1.201u 0)
rmode mode_source mode 100
rsp source_p inp 50
rsn source_n inn 50
xdut inp inn out en mode iref vddpa vdd 0 stepload_pa
rload out 0 50

* bank nodes in the schematic's and the extraction's spelling
.save v(out) v(mode) v(xdut.xcore.xprimary.sp) v(xdut.xcore.xprimary_sp) v(xdut.xcore.xprimary.sn) v(xdut.xcore.xprimary_sn)
+ v(xdut.xcore.xsecondary.sa) v(xdut.xcore.xsecondary_sa) v(xdut.xcore.xsecondary.sb) v(xdut.xcore.xsecondary_sb)
.control
tran 12p 2.2u 0 12p
write modestep.raw
.endc
.end
