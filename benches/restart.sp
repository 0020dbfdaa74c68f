* Restart bench

.include ../circuits/channel.spice
.include detector.spice

.param dip_start=55u dip_edge=0.3u dip_length=5u dip_level=0 ileak=0.5n

* Simulate this long after the supply starts to return
.param window=60.7u
.csparam supply = {vdd}
.csparam dip_start = {dip_start}
.csparam dip_return = {dip_start + dip_edge + dip_length}
.csparam stop = {dip_start + dip_edge + dip_length + window}

* Ramp the supply, then dip it
* tp0 is a logic level from the same supply, so it dips too.
vdd vdd 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level}
+ {dip_start + dip_edge + dip_length} {dip_level} {dip_start + 2 * dip_edge + dip_length} {vdd})
vdd_in vdd_in 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level}
+ {dip_start + dip_edge + dip_length} {dip_level} {dip_start + 2 * dip_edge + dip_length} {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level}
+ {dip_start + dip_edge + dip_length} {dip_level} {dip_start + 2 * dip_edge + dip_length} {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

vdet det 0 2.5
xdet in det detector ileak={ileak}

vtest test_in 0 dc 0
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p

.save v(out) v(xch.fb) v(xch.xbias.rsense)
.tran 50n {dip_start + dip_edge + dip_length + window}

.control
let stop_us = stop * 1e6
echo "running the power-up and the supply dip to $&stop_us us"
run
set dip_plot = $curplot

* Find the operating point with static supply and trim
echo "running the operating point"
alter vdd dc = $&supply
alter vdd_in dc = $&supply
alter vtp0 dc = $&supply
op
strcmp op_missing $curplot $dip_plot
if $op_missing = 0
  echo "operating point did not converge"
else
  set ref_op = $&v(xch.xbias.rsense)
  set out_op = $&v(out)
  set fb_op = $&v(xch.fb)
  setplot $dip_plot
  let ref_op = $ref_op
  let out_op = $out_op
  let fb_op = $fb_op
  echo "op_reference_v = $&ref_op"
  echo "op_out_v = $&out_op"
  echo "op_fb_v = $&fb_op"
  let ref_end = v(xch.xbias.rsense)[length(time) - 1]
  echo "end_reference_v = $&ref_end"

  * Mark the samples where the channel is not awake
  let ref_outside = abs(v(xch.xbias.rsense) - ref_op) gt (0.05 * abs(ref_op))
  let out_outside = abs(v(out) - out_op) gt 1m
  let fb_outside = abs(v(xch.fb) - fb_op) gt 5m
  let asleep = (ref_outside + out_outside + fb_outside) gt 0

  * Check that the channel was awake before the dip
  let before = time lt dip_start
  let after = time gt dip_return
  let awake_before_us = vecmax(asleep * before * time) * 1e6
  echo "awake_before_us = $&awake_before_us"
  let restart_us = vecmax(asleep * after * time) * 1e6 - dip_return * 1e6
  if restart_us < 0
    let restart_us = 0
  end

  * Print no figure for a reference that is off or a channel that never woke
  if (ref_op < 0.02) or (ref_end < 0.02)
    echo "reference did not restart"
  else
    if awake_before_us > (dip_start * 1e6 - 2)
      echo "channel was not awake before the dip"
    else
      echo "restart_us = $&restart_us"
    end
  end
end
.endc

.end
