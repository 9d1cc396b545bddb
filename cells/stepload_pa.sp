* top level: leaf cells come from their own files or from the signed-off netlist
.include xfmr.sp
.include wire_loads.sp
.include pa_core_paths.sp

.subckt stepload_pa INP INN OUT EN MODE IREF VDDPA VDD GND

* control and bias
xctrl EN MODE en_b mode_i mode_b VDDPA GND ctrl
xbias IREF EN en_b mode_i mode_b vg_drv vg_ab vg_cas VDD VDDPA GND bias

* signal path
xdriver INP INN drive_p drive_n vg_drv_driver EN vdd_driver GND driver
xcore core_inp core_inn core_dp core_dn OUT vg_ab_core vg_cas_core en_b_core mode_i_core mode_b_core core_vss pa_core
xxfmr dp dn vdd_tap OUT GND xfmr

* driver to stage, 150 um of Metal5 a side
xw_inp drive_p core_inp wire r=0.3 c=60f
xw_inn drive_n core_inn wire r=0.3 c=60f

* drawn drain buses of the core, then the drains to the transformer ports; 0.15 ohm of thick metal and vias a side
* only capacitance is extracted, so the core's bus resistance is added here from pa_core_paths.sp
xr_dp core_dp core_dp_pin Rparasitic r={pa_core_r_drain_p}
xr_dn core_dn core_dn_pin Rparasitic r={pa_core_r_drain_n}
xw_dp core_dp_pin dp wire r=0.15 c=120f
xw_dn core_dn_pin dn wire r=0.15 c=120f
xw_tap VDDPA vdd_tap wire r=0.05 c=50f

* ground return of the core: drawn source buses, then its ground trunks to the pin
* pa_core's ground port is not named GND, because ngspice would tie it to node 0 and short this out
xr_vss core_vss core_vss_trunk Rparasitic r={pa_core_r_source}
xw_vss core_vss_trunk GND Rparasitic r={pa_core_r_ground}
xw_vdd VDD vdd_driver wire r=0.2 c=80f

* bias and control lines, 300 um of Metal2
* VG_AB runs on a 10 um TopMetal1 strap instead, because at burst start it carries about 2 mA into the stage gates
xw_vg_drv vg_drv vg_drv_driver wire r=30 c=40f
xw_vg_ab vg_ab vg_ab_core wire r=1 c=60f
xw_vg_cas vg_cas vg_cas_core wire r=30 c=40f
xw_en_b en_b en_b_core wire r=30 c=40f
xw_mode_i mode_i mode_i_core wire r=30 c=40f
xw_mode_b mode_b mode_b_core wire r=30 c=40f
.ends stepload_pa
