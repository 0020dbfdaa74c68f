* Pulse bench

.include setup.spice
.include trim.spice

* 3000 e hit at 60 us, 20 ns trapezoid
isig det in pulse(0 {hit*480.6e-18/18n} 60u 2n 2n 16n 1)

.save v(out)
.tran 20n 68u 0 20n

* Report the detector hit at the chosen code
.control
if trim_found = 1
  echo "gain_mv_fc = $&trim_gain"
  echo "peaking_us = $&trim_peaking"
else
  echo "no detector pulse at the chosen code"
end

* Compare the test charge with the detector hit
let cinj_ff = cinj * 1e15
let test_step_mv = test_step_v * 1e3
echo "cinj_ff = $&cinj_ff"
echo "test_step_mv = $&test_step_mv"
if (trim_found = 1) & (test_found = 1)
  let gain_difference = abs(test_gain / trim_gain - 1)
  let peaking_difference = abs(test_peaking / trim_peaking - 1)
  let test_charge_pct = 100 * gain_difference
  if peaking_difference gt gain_difference
    let test_charge_pct = 100 * peaking_difference
  end
  echo "test_gain_mv_fc = $&test_gain"
  echo "test_peaking_us = $&test_peaking"
  echo "test_charge_pct = $&test_charge_pct"
else
  echo "no test charge figure without both pulses"
end
.endc

.end
