* Ripple record: 20 mV at 10 kHz on the supply after power-up

.include ../../circuits/channel.spice
.include ../detector.spice

vdd vdd_dc 0 pwl(0 0 10u {vdd})
vrip vdd vdd_dc sin(0 20m 10k 80u)
vdd_in vdd_in 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

vdet det 0 2.5
xdet in det detector

vtest test_in 0 dc 0
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p

.save v(out) v(xch.vfb) v(xch.xbias.hold)
.tran 50n 400u

.control
run
let before = (time gt 60u) * (time lt 79u)
let after = (time gt 200u) * (time lt 400u)
let base = mean(v(out) * before) / mean(before)
let out_high = vecmax(v(out) * after + (1 - after) * (-10))
let out_low = vecmin(v(out) * after + (1 - after) * 10)
let hold_max = vecmax(v(xch.xbias.hold) * after)
let vfb_first = mean(v(xch.vfb) * (time gt 190u) * (time lt 200u)) / mean((time gt 190u) * (time lt 200u))
let vfb_last = mean(v(xch.vfb) * (time gt 390u) * (time lt 400u)) / mean((time gt 390u) * (time lt 400u))
let out_pp_mv = 1e3 * (out_high - out_low)
let vfb_drift_mv = 1e3 * (vfb_last - vfb_first)
echo "out_pp_mv = $&out_pp_mv"
echo "hold_max_v = $&hold_max"
echo "vfb_drift_mv = $&vfb_drift_mv"
.endc
.end
