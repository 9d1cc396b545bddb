transducer gain of pa_core at 2.4 GHz from a source with the driver's output resistance, both load states
.include cells/ctrl.sp
.include cells/bias.sp
.include cells/pa_core.sp
.include cells/xfmr.sp
.include cells/pa_core_paths.sp
* KLU, because the default solver spent 25 of its 33 s of analysis at tt ordering the two extracted copies
.option klu method=gear reltol=1e-4 rshunt=1e12

* the driver's 30 ohm rppd loads, 1 V differential
vsp source_p 0 dc 0 ac 0.5
vsn source_n 0 dc 0 ac 0.5 180

* full-power copy: control, bias and the core with the transformer into 50 ohm
vvddpa_ff vddpa_ff 0 {vdd}
vvdd_ff vdd_ff 0 {vdd_core}
iref_ff 0 iref_ff 50u
ren_ff vddpa_ff en_ff 100
rmode_ff mode_ff 0 100
xctrl_ff en_ff mode_ff en_b_ff mode_i_ff mode_b_ff vddpa_ff 0 ctrl
xbias_ff iref_ff en_ff en_b_ff mode_i_ff mode_b_ff vg_drv_ff vg_ab_ff vg_cas_ff vdd_ff vddpa_ff 0 bias
rsp_ff source_p inp_ff 30
rsn_ff source_n inn_ff 30
xcore_ff inp_ff inn_ff dp_ff dn_ff out_ff vg_ab_ff vg_cas_ff en_b_ff mode_i_ff mode_b_ff vss_ff pa_core
rdp_ff dp_ff dp_pin_ff {pa_core_r_drain_p}
rdn_ff dn_ff dn_pin_ff {pa_core_r_drain_n}
rvss_ff vss_ff 0 {pa_core_r_source + pa_core_r_ground}
xxfmr_ff dp_pin_ff dn_pin_ff vddpa_ff out_ff 0 xfmr
rload_ff out_ff 0 50

* bias and control nodes near their operating point
* from ngspice's own start Newton failed at every corner, and at ff_cold gmin stepping failed too and source
* stepping took about 16 minutes. Each value is the mean of tt, ss_hot and ff_cold, relative to VDDPA where
* that spreads less.
.nodeset v(en_b_ff)=0 v(iref_ff)=0.48 v(mode_b_ff)={vdd-0.04} v(mode_i_ff)=0.06 v(vg_ab_ff)=0.45
+ v(vg_cas_ff)={vdd-0.02} v(vg_drv_ff)=0.58
.nodeset v(xctrl_ff.mode_b_mid)={vdd-0.02} v(xctrl_ff.mode_i_mid)=0.47
.nodeset v(xbias_ff.ab_error)=0.48 v(xbias_ff.ab_fold)=1.18 v(xbias_ff.ab_hold)=1.04 v(xbias_ff.ab_mid)={vdd-0.92} v(xbias_ff.ab_pull_gate)={vdd-0.80}
+ v(xbias_ff.ab_pull_sink)={vdd-1.03} v(xbias_ff.ab_ref)=1.04 v(xbias_ff.ab_sink)=0.44 v(xbias_ff.ab_step)=0.38 v(xbias_ff.ab_step_on)=0.43
+ v(xbias_ff.ab_top)={vdd-0.65} v(xbias_ff.ab_zero)=0.45 v(xbias_ff.cas_fast)=1.26 v(xbias_ff.cas_fast_gate)=0 v(xbias_ff.cas_fast_sink)=0
+ v(xbias_ff.cas_fast_top)=1.26 v(xbias_ff.cas_sink)={vdd-1.03} v(xbias_ff.cas_top)={vdd-0.01} v(xbias_ff.drv_foot)=0.01 v(xbias_ff.drv_gate)={vdd-1.10}
+ v(xbias_ff.drv_sink)={vdd-1.17} v(xbias_ff.drv_step)={vdd-1.17} v(xbias_ff.drv_step_on)={vdd-1.14} v(xbias_ff.hold)=0 v(xbias_ff.hold_b)={vdd}
+ v(xbias_ff.nand_mid)={vdd-0.44} v(xbias_ff.pbias)={vdd-0.95} v(xbias_ff.pbias_sink)={vdd-1.07} v(xbias_ff.ramp_low)=0 v(xbias_ff.wake)=0
+ v(xbias_ff.wake_b)={vdd} v(xbias_ff.wake_n)={vdd} v(xbias_ff.wake_ramp)={vdd}

* back-off copy
vvddpa_bo vddpa_bo 0 {vdd}
vvdd_bo vdd_bo 0 {vdd_core}
iref_bo 0 iref_bo 50u
ren_bo vddpa_bo en_bo 100
rmode_bo vddpa_bo mode_bo 100
xctrl_bo en_bo mode_bo en_b_bo mode_i_bo mode_b_bo vddpa_bo 0 ctrl
xbias_bo iref_bo en_bo en_b_bo mode_i_bo mode_b_bo vg_drv_bo vg_ab_bo vg_cas_bo vdd_bo vddpa_bo 0 bias
rsp_bo source_p inp_bo 30
rsn_bo source_n inn_bo 30
xcore_bo inp_bo inn_bo dp_bo dn_bo out_bo vg_ab_bo vg_cas_bo en_b_bo mode_i_bo mode_b_bo vss_bo pa_core
rdp_bo dp_bo dp_pin_bo {pa_core_r_drain_p}
rdn_bo dn_bo dn_pin_bo {pa_core_r_drain_n}
rvss_bo vss_bo 0 {pa_core_r_source + pa_core_r_ground}
xxfmr_bo dp_pin_bo dn_pin_bo vddpa_bo out_bo 0 xfmr
rload_bo out_bo 0 50

* bias and control nodes, as in the full-power copy
.nodeset v(en_b_bo)=0 v(iref_bo)=0.48 v(mode_b_bo)=0.06 v(mode_i_bo)={vdd-0.04} v(vg_ab_bo)=0.44
+ v(vg_cas_bo)={vdd-0.02} v(vg_drv_bo)=0.56
.nodeset v(xctrl_bo.mode_b_mid)=0.45 v(xctrl_bo.mode_i_mid)={vdd-0.02}
.nodeset v(xbias_bo.ab_error)=0.48 v(xbias_bo.ab_fold)=1.15 v(xbias_bo.ab_hold)=1.02 v(xbias_bo.ab_mid)={vdd-0.91} v(xbias_bo.ab_pull_gate)={vdd-0.80}
+ v(xbias_bo.ab_pull_sink)={vdd-1.03} v(xbias_bo.ab_ref)=1.02 v(xbias_bo.ab_sink)=0.44 v(xbias_bo.ab_step)=0 v(xbias_bo.ab_step_on)=0.48
+ v(xbias_bo.ab_top)={vdd-0.61} v(xbias_bo.ab_zero)=0.44 v(xbias_bo.cas_fast)=1.26 v(xbias_bo.cas_fast_gate)=0 v(xbias_bo.cas_fast_sink)=0
+ v(xbias_bo.cas_fast_top)=1.26 v(xbias_bo.cas_sink)={vdd-1.03} v(xbias_bo.cas_top)={vdd-0.01} v(xbias_bo.drv_foot)=0.01 v(xbias_bo.drv_gate)={vdd-1.05}
+ v(xbias_bo.drv_sink)={vdd-1.13} v(xbias_bo.drv_step)=0 v(xbias_bo.drv_step_on)={vdd-1.05} v(xbias_bo.hold)=0 v(xbias_bo.hold_b)={vdd}
+ v(xbias_bo.nand_mid)={vdd-0.44} v(xbias_bo.pbias)={vdd-0.95} v(xbias_bo.pbias_sink)={vdd-1.07} v(xbias_bo.ramp_low)=0 v(xbias_bo.wake)=0
+ v(xbias_bo.wake_b)={vdd} v(xbias_bo.wake_n)={vdd} v(xbias_bo.wake_ramp)={vdd}

.control
ac lin 1 2.4g 2.4g
* 1 V across 60 ohm makes 1/480 W available, and OUT delivers |v(out)|^2/100 W into 50 ohm
let gain_ff = db(v(out_ff) / (v(source_p) - v(source_n))) + 10 * log10(4.8)
let gain_bo = db(v(out_bo) / (v(source_p) - v(source_n))) + 10 * log10(4.8)
let core_gain_ff_db = real(gain_ff)
let core_gain_bo_db = real(gain_bo)
echo "core_gain_ff_db = $&core_gain_ff_db"
echo "core_gain_bo_db = $&core_gain_bo_db"
.endc
.end
