* Recovery bench: output 15 us after a full-scale hit

.include ../circuits/channel.spice
.include detector.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

* 30000 e at 60 us
vdet det 0 2.5
xdet in det detector
isig det in pulse(0 267n 60u 2n 2n 16n 1)

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

.save v(out)
.tran 5n 76u 0 5n

.control
run
let rest = (time gt 58u) * (time lt 59.99u)
let base = mean(v(out) * rest) / mean(rest)
let hit = (time gt 60u) * (time lt 70u)
let peak = vecmax((v(out) - base) * hit)

* hit starts at 60 us, so 15 us after it is 75.01 us
let late = (time ge 74.9u) * (time le 75.1u)
let tail = mean(v(out) * late) / mean(late) - base
let residual_signed_pct = 100 * tail / peak
let residual_pct = abs(residual_signed_pct)
let peak_mv = peak * 1e3
echo "full_scale_mv = $&peak_mv"
echo "residual_signed_pct = $&residual_signed_pct"
echo "residual_pct = $&residual_pct"
.endc

.end
