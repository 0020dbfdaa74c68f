* Function bench

.include setup.spice
.include trim.spice

* 3000 e at 60 us and 30000 e at 90 us
isig det in pwl(0 0 60u 0 60.002u {hit*26.7n} 60.018u {hit*26.7n} 60.02u 0
+ 90u 0 90.002u {hit*267n} 90.018u {hit*267n} 90.02u 0)

.save v(out) v(in) v(xch.fb) v(xch.pz) v(xch.xcsa.h) v(xch.vref)
.tran 20n 110u 0 20n

.control
run

* Print the rest levels just before the first hit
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

* Measure the MIP above baseline
let mip = (time gt 60u) * (time lt 75u)
let mip_mv = vecmax((v(out) - base) * mip) * 1e3
echo "mip_mv = $&mip_mv"

* Print the full-scale excursions
let full = (time gt 90u) * (time lt 105u)
let before_full = (time gt 88u) * (time lt 89.99u)
let base_full = mean(v(out) * before_full) / mean(before_full)
let full_mv = vecmax((v(out) - base_full) * full) * 1e3
let fb_low = vecmin(v(xch.fb) + 10 * (1 - full))
let pz_fb = vecmin(v(xch.pz) - v(xch.fb) + 10 * (1 - full))
let h_low = vecmin(v(xch.xcsa.h) + 10 * (1 - full))
let out_high = vecmax(v(out) * full)
echo "full_scale_mv = $&full_mv"
echo "full_fb_min_v = $&fb_low"
echo "full_pz_fb_min_v = $&pz_fb"
echo "full_h_min_v = $&h_low"
echo "full_out_max_v = $&out_high"
.endc

.end
