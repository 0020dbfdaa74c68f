* Drift record: line and output drift from the awake time to 2 ms

.include ../../circuits/channel.spice
.include ../detector.spice

.csparam supply = {vdd}

vdd vdd 0 pwl(0 0 10u {vdd})
vdd_in vdd_in 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

vdet det 0 2.5
xdet in det detector

vtest test_in 0 dc 0
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p

.save v(out) v(xch.fb) v(xch.vfb) v(xch.vbn) v(xch.xbias.rsense)
.tran 50n 2m

.control
echo "running the supply ramp and 2 ms of idle"
run
set ramp_plot = $curplot

* Find the operating point with static supply and trim
echo "running the operating point"
alter vdd dc = $&supply
alter vdd_in dc = $&supply
alter vtp0 dc = $&supply
op
strcmp op_missing $curplot $ramp_plot
if $op_missing = 0
  echo "operating point did not converge"
else
  set ref_op = $&v(xch.xbias.rsense)
  set out_op = $&v(out)
  set fb_op = $&v(xch.fb)
  set vfb_op = $&v(xch.vfb)
  set vbn_op = $&v(xch.vbn)
  setplot $ramp_plot
  let ref_op = $ref_op
  let out_op = $out_op
  let fb_op = $fb_op
  let vfb_op = $vfb_op
  let vbn_op = $vbn_op

  * Find the awake time as the startup bench does
  let asleep = ((abs(v(xch.xbias.rsense) - ref_op) gt (0.05 * abs(ref_op))) + (abs(v(out) - out_op) gt 1m) + (abs(v(xch.fb) - fb_op) gt 5m)) gt 0
  let awake_time = vecmax(asleep * time)
  let awake_us = awake_time * 1e6
  echo "awake_us = $&awake_us"

  * Print each signal at the awake time and at 2 ms, against the operating point
  let last = length(time) - 1
  meas tran out_at_awake find v(out) at=$&awake_time
  meas tran fb_at_awake find v(xch.fb) at=$&awake_time
  meas tran vfb_at_awake find v(xch.vfb) at=$&awake_time
  meas tran vbn_at_awake find v(xch.vbn) at=$&awake_time
  let out_drift_mv = (v(out)[last] - out_at_awake) * 1e3
  let fb_drift_mv = (v(xch.fb)[last] - fb_at_awake) * 1e3
  let vfb_drift_mv = (v(xch.vfb)[last] - vfb_at_awake) * 1e3
  let vbn_drift_mv = (v(xch.vbn)[last] - vbn_at_awake) * 1e3
  let out_end_error_mv = (v(out)[last] - out_op) * 1e3
  let fb_end_error_mv = (v(xch.fb)[last] - fb_op) * 1e3
  let vfb_end_error_mv = (v(xch.vfb)[last] - vfb_op) * 1e3
  let vbn_end_error_mv = (v(xch.vbn)[last] - vbn_op) * 1e3
  echo "out_drift_mv = $&out_drift_mv"
  echo "fb_drift_mv = $&fb_drift_mv"
  echo "vfb_drift_mv = $&vfb_drift_mv"
  echo "vbn_drift_mv = $&vbn_drift_mv"
  echo "out_end_error_mv = $&out_end_error_mv"
  echo "fb_end_error_mv = $&fb_end_error_mv"
  echo "vfb_end_error_mv = $&vfb_end_error_mv"
  echo "vbn_end_error_mv = $&vbn_end_error_mv"

  * Print the widest swing of each signal after the awake time
  let after = time ge awake_time
  let out_swing_mv = vecmax(abs(v(out) - out_at_awake) * after) * 1e3
  let fb_swing_mv = vecmax(abs(v(xch.fb) - fb_at_awake) * after) * 1e3
  let vfb_swing_mv = vecmax(abs(v(xch.vfb) - vfb_at_awake) * after) * 1e3
  let vbn_swing_mv = vecmax(abs(v(xch.vbn) - vbn_at_awake) * after) * 1e3
  echo "out_swing_mv = $&out_swing_mv"
  echo "fb_swing_mv = $&fb_swing_mv"
  echo "vfb_swing_mv = $&vfb_swing_mv"
  echo "vbn_swing_mv = $&vbn_swing_mv"
end
.endc

.end
