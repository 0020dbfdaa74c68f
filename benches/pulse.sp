* Pulse bench: trim search and one MIP hit

.include ../circuits/channel.spice
.include detector.spice

.param tp0=1 tp1=0
.param charge=480.6e-18 thit=60u

* supply from zero, static trim levels
vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd*tp0})
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 pwl(0 0 10u {vdd*tp1})
rtp1 tp1_drive tp1 1k

* detector and 3000 e hit, 20 ns trapezoid
vdet det 0 2.5
xdet in det detector
isig det in pulse(0 {charge/18n} {thit} 2n 2n 16n 1)

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

.save v(out)
.tran 5n 68u 0 5n

.control
let target = 1.02e-6
let besterr = 1
let bestcode = -1
let bestgain = 0
let bestpeaking = 0
foreach code 0 1 2 3
  if $code = 0
    alterparam tp0=0
    alterparam tp1=0
  end
  if $code = 1
    alterparam tp0=1
    alterparam tp1=0
  end
  if $code = 2
    alterparam tp0=0
    alterparam tp1=1
  end
  if $code = 3
    alterparam tp0=1
    alterparam tp1=1
  end
  reset
  run

  * measure baseline, peak and peak time without meas, which can fail
  let before = (time gt 58u) * (time lt 59.99u)
  let base = mean(v(out) * before) / mean(before)
  let after = time gt 60u
  let shifted = (v(out) - base) * after
  let peak = vecmax(shifted)
  let tpeak = vecmax((shifted ge peak) * time)
  let peaking = tpeak - 60u - 10n
  let gain = peak * 1e3 / (480.6e-18 * 1e15)
  let peaking_us = peaking * 1e6
  echo "gain_code$code = $&gain"
  echo "peaking_code$code = $&peaking_us"
  let err = abs(peaking - target)
  if err < besterr
    let besterr = err
    let bestcode = $code
    let bestgain = gain
    let bestpeaking = peaking_us
  end
  destroy all
end

echo "code = $&bestcode"
echo "gain_mv_fc = $&bestgain"
echo "peaking_us = $&bestpeaking"
.endc

.end
