* Recovery bench

.include setup.spice
.include trim.spice

* 3000 e at 60 us and 30000 e at 80 us
isig det in pwl(0 0 60u 0 60.002u {hit*26.7n} 60.018u {hit*26.7n} 60.02u 0
+ 80u 0 80.002u {hit*267n} 80.018u {hit*267n} 80.02u 0)

.save v(out)
.tran 20n 96u 0 20n

.control
run
let rest = (time gt 58u) * (time lt 59.99u)
let base = mean(v(out) * rest) / mean(rest)
let shifted = v(out) - base

* Measure both peaks and the undershoot that follows each
let small = (time gt 60u) * (time lt 79.99u)
let small_peak = vecmax(shifted * small)
let small_tpeak = vecmax((shifted * small ge small_peak) * time)
let small_low = vecmin(shifted + 10 * (1 - small * (time gt small_tpeak)))
let large = (time gt 80u) * (time le 96u)
let large_peak = vecmax(shifted * large)
let large_tpeak = vecmax((shifted * large ge large_peak) * time)
let large_low = vecmin(shifted + 10 * (1 - large * (time gt large_tpeak)))
let small_undershoot_pct = -100 * small_low / small_peak
let large_undershoot_pct = -100 * large_low / large_peak
echo "small_undershoot_pct = $&small_undershoot_pct"
echo "large_undershoot_pct = $&large_undershoot_pct"
if small_undershoot_pct > large_undershoot_pct
  let undershoot_pct = small_undershoot_pct
else
  let undershoot_pct = large_undershoot_pct
end
echo "undershoot_pct = $&undershoot_pct"

* Measure the output 15 us after the full-scale hit
let late = (time ge 94.9u) * (time le 95.1u)
let tail = mean(shifted * late) / mean(late)
let residual_signed_pct = 100 * tail / large_peak
let residual_pct = abs(residual_signed_pct)
let peak_mv = large_peak * 1e3
echo "full_scale_mv = $&peak_mv"
echo "residual_signed_pct = $&residual_signed_pct"
echo "residual_pct = $&residual_pct"
.endc

.end
