disable timing, EN falling at 1 us with no drive, both load states
.include cells/driver.sp
.include cells/bias.sp
.include cells/ctrl.sp
.include cells/pa_core.sp
.include cells/stepload_pa.sp
.option method=gear reltol=1e-4 rshunt=1e12

* EN edge of 1 ns, falling at 1 us
ven en_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* full-power copy
vvddpa_ff vddpa_ff 0 {vdd}
vvdd_ff vdd_ff 0 {vdd_core}
iref_ff 0 iref_ff 50u
ren_ff en_source en_ff 100
rmode_ff mode_ff 0 100
rsp_ff inp_ff 0 50
rsn_ff inn_ff 0 50
xff inp_ff inn_ff out_ff en_ff mode_ff iref_ff vddpa_ff vdd_ff 0 stepload_pa
rload_ff out_ff 0 50

* back-off copy
vvddpa_bo vddpa_bo 0 {vdd}
vvdd_bo vdd_bo 0 {vdd_core}
iref_bo 0 iref_bo 50u
ren_bo en_source en_bo 100
vmode_bo mode_source_bo 0 {vdd}
rmode_bo mode_source_bo mode_bo 100
rsp_bo inp_bo 0 50
rsn_bo inn_bo 0 50
xbo inp_bo inn_bo out_bo en_bo mode_bo iref_bo vddpa_bo vdd_bo 0 stepload_pa
rload_bo out_bo 0 50

.save v(en_ff) v(en_bo) i(vvddpa_ff) i(vvdd_ff) i(vvddpa_bo) i(vvdd_bo)
.control
tran 2n 6u 0 5n
let failed = 0
let worst_2ua = 0
let worst_ratio = 0

foreach state ff bo
  let current = -i(vvddpa_{$state}) - i(vvdd_{$state})
  let enable = v(en_{$state})

  * a failed meas keeps the vector's old value, so every result starts from -1 and is checked
  let en_high = -1
  let edge = -1
  let final = -1
  let previous = -1
  let below_2ua = -1
  let before = -1
  let peak = -1

  * EN edge at half swing
  meas tran en_high avg enable from=0.5u to=0.9u
  let en_half = en_high / 2
  meas tran edge when enable=$&en_half fall=1

  * final current over the last microsecond, and the one before it
  meas tran final avg current from=5u to=6u
  meas tran previous avg current from=4u to=5u

  * quiescent current before the edge, and the largest current after it
  meas tran before avg current from=0.9u to=1u
  meas tran peak max current from=1u to=1.1u

  * last crossing of 2 uA
  meas tran below_2ua when current=2u cross=last

  if en_high < 0 | edge < 0 | final <= 0 | previous <= 0 | below_2ua < 0 | before <= 0 | peak <= 0
    echo "Error: a measure failed in the $state state"
    let failed = 1
  else
    let drift_na = 1e9 * abs(final - previous)
    let time_2ua = 1e9 * (below_2ua - edge)
    let final_ua = 1e6 * final
    let before_ma = 1e3 * before
    let peak_ma = 1e3 * peak
    let ratio = peak / before

    * the last crossings are only the disable times if the current has come to rest below the limit
    if final > 2u
      echo "Error: the current stays above 2 uA in the $state state"
      let failed = 1
    end
    * the last crossing is the disable time only if the current has come to rest, here within 1% of the 2 uA
    if drift_na > 20
      echo "Error: the final current of the $state state still moves by $&drift_na nA a microsecond"
      let failed = 1
    end

    echo "disable_2ua_{$state}_ns = $&time_2ua"
    echo "disable_final_{$state}_ua = $&final_ua"
    echo "disable_drift_{$state}_na = $&drift_na"
    echo "disable_before_{$state}_ma = $&before_ma"
    echo "disable_peak_{$state}_ma = $&peak_ma"
    echo "disable_peak_over_quiescent_{$state} = $&ratio"
    if time_2ua > worst_2ua
      let worst_2ua = time_2ua
    end
    if ratio > worst_ratio
      let worst_ratio = ratio
    end
  end
end

if failed
  quit 1
end
echo "disable_2ua_ns = $&worst_2ua"
echo "disable_peak_over_quiescent = $&worst_ratio"
.endc
.end
