* Peaking trim search

* The deck's first hit must be 3000 e at 60 us. Each code is powered up from
* zero and the one whose peaking time lies nearest 1.02 us is kept, with its
* tp0 and tp1 set for the deck's own runs.
.save v(out) v(xch.fb)

.control
let trim_target = 1.02e-6
let trim_error = 1
let trim_code = -1
let trim_gain = 0
let trim_peaking = 0
let trim_base = 0
let trim_base_fb = 0

foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alterparam tp0 = $&bit0
  alterparam tp1 = $&bit1
  reset
  tran 20n 68u 0 20n

  * Measure baseline, peak and peak time without meas, which can fail
  let before = (time gt 58u) * (time lt 59.99u)
  let base = mean(v(out) * before) / mean(before)
  let base_fb = mean(v(xch.fb) * before) / mean(before)
  let shifted = (v(out) - base) * (time gt 60u)
  let peak = vecmax(shifted)

  * Interpolate the peak time where the slope first turns negative
  let slope = deriv(v(out))
  let falling = (time gt 60.3u) * (slope le 0)
  let late = vecmin(time * falling + (1 - falling))
  let early = vecmax(time * (time lt late))
  let slope_late = mean(slope * (time eq late)) * length(time)
  let slope_early = mean(slope * (time eq early)) * length(time)
  let crossing = early + (late - early) * slope_early / (slope_early - slope_late)
  let peaking = crossing - 60u - 10n
  let gain = peak * 1e3 / (480.6e-18 * 1e15)
  let peaking_us = peaking * 1e6
  echo "gain_code$code = $&gain"
  echo "peaking_code$code = $&peaking_us"
  let error = abs(peaking - trim_target)
  if late > 0.5
    echo "no peak found at code $code"
    let error = 1
  end
  if peak le 0
    echo "no pulse at code $code"
    let error = 1
  end
  if error < trim_error
    let trim_error = error
    let trim_code = $code
    let trim_gain = gain
    let trim_peaking = peaking_us
    let trim_base = base
    let trim_base_fb = base_fb
  end
  destroy all
end

* Apply the chosen code
let bit1 = floor(trim_code / 2)
let bit0 = trim_code - 2 * bit1
alterparam tp0 = $&bit0
alterparam tp1 = $&bit1
reset
echo "code = $&trim_code"
.endc
