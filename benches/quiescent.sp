quiescent power, EN high, no drive, both load states
* EN rises at 20 ns, so the operating point is taken with every branch off
.include cells/driver.sp
.include cells/bias.sp
.include cells/ctrl.sp
.include cells/pa_core.sp
.include cells/stepload_pa.sp
.option method=gear reltol=1e-4 rshunt=1e12

* full-power copy
vvddpa_ff vddpa_ff 0 {vdd}
vvdd_ff vdd_ff 0 {vdd_core}
iref_ff 0 iref_ff 50u
ven_ff en_source_ff 0 pwl(0 0 20n 0 21n {vdd})
ren_ff en_source_ff en_ff 100
rmode_ff mode_ff 0 100
rsp_ff inp_ff 0 50
rsn_ff inn_ff 0 50
xff inp_ff inn_ff out_ff en_ff mode_ff iref_ff vddpa_ff vdd_ff 0 stepload_pa
rload_ff out_ff 0 50

* back-off copy
vvddpa_bo vddpa_bo 0 {vdd}
vvdd_bo vdd_bo 0 {vdd_core}
iref_bo 0 iref_bo 50u
ven_bo en_source_bo 0 pwl(0 0 20n 0 21n {vdd})
ren_bo en_source_bo en_bo 100
vmode_bo mode_source_bo 0 {vdd}
rmode_bo mode_source_bo mode_bo 100
rsp_bo inp_bo 0 50
rsn_bo inn_bo 0 50
xbo inp_bo inn_bo out_bo en_bo mode_bo iref_bo vddpa_bo vdd_bo 0 stepload_pa
rload_bo out_bo 0 50

.control
tran 1n 2u 0 2n
let p_ff = -v(vddpa_ff) * i(vvddpa_ff) - v(vdd_ff) * i(vvdd_ff) + 50u * v(iref_ff)
let p_bo = -v(vddpa_bo) * i(vvddpa_bo) - v(vdd_bo) * i(vvdd_bo) + 50u * v(iref_bo)
meas tran mean_ff avg p_ff from=1.8u to=2u
meas tran mean_bo avg p_bo from=1.8u to=2u
let pdc_ff = 1e3 * mean_ff
let pdc_bo = 1e3 * mean_bo
let pdc = pdc_ff
if pdc_bo > pdc_ff
  let pdc = pdc_bo
end
echo "pdc_ff_mw = $&pdc_ff"
echo "pdc_bo_mw = $&pdc_bo"
echo "pdc_mw = $&pdc"
.endc
.end
