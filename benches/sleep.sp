supply current, EN low, no drive, both load states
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
ren_ff en_ff 0 100
rmode_ff mode_ff 0 100
rsp_ff inp_ff 0 50
rsn_ff inn_ff 0 50
xff inp_ff inn_ff out_ff en_ff mode_ff iref_ff vddpa_ff vdd_ff 0 stepload_pa
rload_ff out_ff 0 50

* back-off copy
vvddpa_bo vddpa_bo 0 {vdd}
vvdd_bo vdd_bo 0 {vdd_core}
iref_bo 0 iref_bo 50u
ren_bo en_bo 0 100
vmode_bo mode_source_bo 0 {vdd}
rmode_bo mode_source_bo mode_bo 100
rsp_bo inp_bo 0 50
rsn_bo inn_bo 0 50
xbo inp_bo inn_bo out_bo en_bo mode_bo iref_bo vddpa_bo vdd_bo 0 stepload_pa
rload_bo out_bo 0 50

.control
tran 2n 5u 0 5n
let i_ff = -i(vvddpa_ff) - i(vvdd_ff)
let i_bo = -i(vvddpa_bo) - i(vvdd_bo)
meas tran mean_ff avg i_ff from=4u to=5u
meas tran mean_bo avg i_bo from=4u to=5u
let idd_off_ff = 1e6 * mean_ff
let idd_off_bo = 1e6 * mean_bo
let idd_off = idd_off_ff
if idd_off_bo > idd_off_ff
  let idd_off = idd_off_bo
end
echo "idd_off_ff_ua = $&idd_off_ff"
echo "idd_off_bo_ua = $&idd_off_bo"
echo "idd_off_ua = $&idd_off"
.endc
.end
