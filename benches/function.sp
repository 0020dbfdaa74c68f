* Function bench: power-up, then a MIP and a full-scale hit

.include ../circuits/channel.spice
.include detector.spice

* supply ramps from zero, code 1
vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

* detector, 3000 e at 60 us and 30000 e at 90 us
vdet det 0 2.5
xdet in det detector
isig det in pwl(0 0 60u 0 60.002u 26.7n 60.018u 26.7n 60.02u 0
+ 90u 0 90.002u 267n 90.018u 267n 90.02u 0)

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

.save v(out) v(in) v(xch.fb) v(xch.pz) v(xch.xcsa.h) v(xch.vref)
.tran 5n 110u 0 5n

.control
run

* rest levels just before the first hit
let rest = (time gt 58u) * (time lt 59.99u)
let base = mean(v(out) * rest) / mean(rest)
let in_v = mean(v(in) * rest) / mean(rest)
let h_v = mean(v(xch.xcsa.h) * rest) / mean(rest)
let fb_v = mean(v(xch.fb) * rest) / mean(rest)
let pz_v = mean(v(xch.pz) * rest) / mean(rest)
let vref_v = mean(v(xch.vref) * rest) / mean(rest)
echo "rest_in_v = $&in_v"
echo "rest_h_v = $&h_v"
echo "rest_fb_v = $&fb_v"
echo "rest_pz_v = $&pz_v"
echo "rest_out_v = $&base"
echo "rest_vref_v = $&vref_v"

* MIP peak above baseline
let mip = (time gt 60u) * (time lt 75u)
let mip_mv = vecmax((v(out) - base) * mip) * 1e3
echo "mip_mv = $&mip_mv"

* full-scale excursions
let full = (time gt 90u) * (time lt 105u)
let base2 = mean(v(out) * ((time gt 88u) * (time lt 89.99u))) / mean((time gt 88u) * (time lt 89.99u))
let full_mv = vecmax((v(out) - base2) * full) * 1e3
let fb_low = vecmin(v(xch.fb) + 10 * (1 - full))
let pzfb = vecmin(v(xch.pz) - v(xch.fb) + 10 * (1 - full))
let h_low = vecmin(v(xch.xcsa.h) + 10 * (1 - full))
let out_high = vecmax(v(out) * full)
echo "full_scale_mv = $&full_mv"
echo "full_fb_min_v = $&fb_low"
echo "full_pz_fb_min_v = $&pzfb"
echo "full_h_min_v = $&h_low"
echo "full_out_max_v = $&out_high"
.endc

.end
