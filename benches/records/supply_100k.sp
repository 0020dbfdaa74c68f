* Supply ripple record: 1 mV at 100 kHz on vdd

.include ../../circuits/channel.spice
.include ../detector.spice

.param ripple=1m
.csparam ripple = {ripple}

* ripple from 60 us on vdd alone, vdd_in quiet
vdd vdd_dc 0 pwl(0 0 10u {vdd})
vripple vdd vdd_dc sin(0 {ripple} 100k 60u)
vdd_in vdd_in 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 dc 0
rtp1 tp1_drive tp1 1k
vtest test_drive 0 dc 0
rtest test_drive test_in 1k

vdet det 0 2.5
xdet in det detector
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p

.save v(out)
.tran 10n 160u 0 10n

.control
run

* Resample six whole periods from 100 us
linearize v(out)
let window = (time ge 100u) * (time lt 159.99u)
let share = mean(window)
let t = (time - 100u) * window
let y = v(out) * window
let s = sin(2 * pi * 100k * (time - 60u)) * window
let c = cos(2 * pi * 100k * (time - 60u)) * window

* Fit offset, drift and the two quadratures together
* The drift after power-up is not orthogonal to the sine over the window, so
* it is fitted with it rather than left in the projection.
let t_mean = mean(t) / share
let y_mean = mean(y) / share
let dt = (t - t_mean) * window
let dy = (y - y_mean) * window
let stt = mean(dt * dt) / share
let sts = mean(dt * s) / share
let sss = mean(s * s) / share
let sty = mean(dt * dy) / share
let ssy = mean(s * dy) / share
let determinant = stt * sss - sts * sts
let sine_part = (stt * ssy - sts * sty) / determinant
let cosine_part = mean(c * dy) / mean(c * c)
let drift_mv_per_us = 1e-3 * (sss * sty - sts * ssy) / determinant
let amplitude = sqrt(sine_part * sine_part + cosine_part * cosine_part)
let ripple_out_uv = 1e6 * amplitude
let ripple_gain = amplitude / ripple
echo "out_drift_mv_per_us = $&drift_mv_per_us"
echo "ripple_out_uv = $&ripple_out_uv"
echo "ripple_gain = $&ripple_gain"
.endc

.end
