transducer gain of pa_core at 2.4 GHz from a source with the driver's output resistance, both load states
.include cells/ctrl.sp
.include cells/bias.sp
.include cells/pa_core.sp
.include cells/xfmr.sp
.include cells/pa_core_paths.sp
.option method=gear reltol=1e-4 rshunt=1e12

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
