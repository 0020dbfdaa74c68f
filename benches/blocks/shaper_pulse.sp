Shaper pulse response
* Run from this folder, whose .spiceinit finds the kit under $PDK_ROOT
.lib sky130.lib.spice tt
.include ../../circuits/shaper.spice
.options noinit

.param electron=1.602e-19 copies=50
.param small={copies*3000*electron/18n} large={copies*30000*electron/18n}

* Supplies and references
vdd vdd 0 1.8
vref vref 0 0.85
ibias vdd vota 2u
xbias vota vota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtp0 tp0 0 1.8
vtp1 tp1 0 0

* Preamplifier stand-in
* It has no rise time, no wiring on pz and a fixed tail bias, so at tt the
* peak comes about 0.1 us earlier and about 3 % higher than in the channel.
* One plate with the area of the 50 units of C1
vfb fb 0 0.5
xc1 fb pz sky130_fd_pr__cap_mim_m3_1 w=24.952 l=24.952

* Rest current and hits, sunk from pz
ipz pz 0 27.5n
ismall pz 0 pwl(0 0 10u 0 10.002u {small} 10.018u {small} 10.020u 0)
ilarge pz 0 pwl(0 0 30u 0 30.002u {large} 30.018u {large} 30.020u 0)

xdut pz sum sum out vref vota tp0 tp1 vdd 0 shaper
cload out 0 0.5p

.control
set num_threads=1
save v(out)

* Keep results in the constant plot, which every later plot can see
setplot const
let peaking_codes = vector(4) * 0 - 1
let gain_codes = vector(4) * 0
let baseline_v = 0
let peak_3000e_mv = 0
let peak_30000e_mv = 0

foreach code 0 1 2 3
  echo "shaper_pulse: code $code"

  * Set the trim levels
  if $code = 0
    alter vtp0 dc = 0
    alter vtp1 dc = 0
  end
  if $code = 1
    alter vtp0 dc = 1.8
    alter vtp1 dc = 0
  end
  if $code = 2
    alter vtp0 dc = 0
    alter vtp1 dc = 1.8
  end
  if $code = 3
    alter vtp0 dc = 1.8
    alter vtp1 dc = 1.8
  end
  tran 2n 45u 0 5n

  * Measure the baseline and both peaks
  let before_small = (time gt 9u) * (time lt 9.99u)
  let before_large = (time gt 29u) * (time lt 29.99u)
  let base = mean(v(out) * before_small) / mean(before_small)
  let base_large = mean(v(out) * before_large) / mean(before_large)
  let top_small = vecmax(v(out) * (time gt 10u) * (time lt 20u))
  let top_large = vecmax(v(out) * (time gt 30u) * (time lt 40u))
  let gain_codes[$code] = (top_small - base) * 1e3 / (3000 * 1.602e-19 * 1e15)

  * Interpolate the peak time where the slope first turns negative
  let slope = deriv(v(out))
  let falling = (time gt 10.3u) * (time lt 20u) * (slope le 0)
  let late = vecmin(time * falling + (1 - falling))
  if late < 1
    let early = vecmax(time * (time lt late))
    let slope_late = mean(slope * (time eq late)) * length(time)
    let slope_early = mean(slope * (time eq early)) * length(time)
    let crossing = early + (late - early) * slope_early / (slope_early - slope_late)
    let peaking_codes[$code] = (crossing - 10.01u) * 1e6
  end

  * Keep the code 1 figures
  if $code = 1
    let baseline_v[0] = base
    let peak_3000e_mv[0] = (top_small - base) * 1e3
    let peak_30000e_mv[0] = (top_large - base_large) * 1e3
  end
end

* Report
setplot const
let gain_mv_fc = peak_3000e_mv / (3000 * 1.602e-19 * 1e15)
let gain_30000e_mv_fc = peak_30000e_mv / (30000 * 1.602e-19 * 1e15)
let linearity_pct = (gain_30000e_mv_fc / gain_mv_fc - 1) * 100
echo baseline_v = $&baseline_v
echo peak_3000e_mv = $&peak_3000e_mv
echo peak_30000e_mv = $&peak_30000e_mv
echo gain_mv_fc = $&gain_mv_fc
echo gain_30000e_mv_fc = $&gain_30000e_mv_fc
echo linearity_pct = $&linearity_pct
foreach code 0 1 2 3
  let peaking = peaking_codes[$code]
  let gain = gain_codes[$code]
  if peaking > 0
    echo peaking_code{$code}_us = $&peaking
  else
    echo "shaper_pulse: no peak found at code $code"
  end
  echo gain_code{$code}_mv_fc = $&gain
end
let peaking = peaking_codes[1]
if peaking > 0
  echo peaking_us = $&peaking
end
.endc

.end
