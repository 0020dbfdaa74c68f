* Startup bench

.include setup.spice

.param window=100u
.csparam supply = {vdd}
.csparam window = {window}

.save v(out) v(xch.fb) v(xch.xbias.rsense)
.tran 50n {window}

.control
let window_us = window * 1e6
echo "running the supply ramp to $&window_us us"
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
  setplot $ramp_plot
  let ref_op = $ref_op
  let out_op = $out_op
  let fb_op = $fb_op
  echo "op_reference_v = $&ref_op"
  echo "op_out_v = $&out_op"
  echo "op_fb_v = $&fb_op"
  let ref_end = v(xch.xbias.rsense)[length(time) - 1]
  echo "end_reference_v = $&ref_end"

  * Find when each signal last left its band
  let ref_outside = abs(v(xch.xbias.rsense) - ref_op) gt (0.05 * abs(ref_op))
  let out_outside = abs(v(out) - out_op) gt 1m
  let fb_outside = abs(v(xch.fb) - fb_op) gt 5m
  let reference_settle_us = vecmax(ref_outside * time) * 1e6
  let out_settle_us = vecmax(out_outside * time) * 1e6
  let fb_settle_us = vecmax(fb_outside * time) * 1e6
  echo "reference_settle_us = $&reference_settle_us"
  echo "out_settle_us = $&out_settle_us"
  echo "fb_settle_us = $&fb_settle_us"

  * Print no figure for a reference that is off in either run
  if (ref_op < 0.02) or (ref_end < 0.02)
    echo "reference did not start"
  else
    let startup_us = reference_settle_us
    if out_settle_us > startup_us
      let startup_us = out_settle_us
    end
    if fb_settle_us > startup_us
      let startup_us = fb_settle_us
    end
    echo "startup_us = $&startup_us"
  end
end
.endc

.end
