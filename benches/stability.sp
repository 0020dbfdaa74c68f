* Stability bench

.include ../circuits/channel.spice
.include detector.spice

.param tp0=1 tp1=0

* dc supply and trim levels for the small-signal runs
vdd vdd 0 dc {vdd}
vdd_in vdd_in 0 dc {vdd}
vtp0 tp0_drive 0 dc {vdd*tp0}
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 dc {vdd*tp1}
rtp1 tp1_drive tp1 1k

vdet det 0 2.5
xdet in det detector
isig det in dc 0 pwl(0 0 2u 0 2.002u 26.7n 2.018u 26.7n 2.02u 0
+ 8u 0 8.002u 267n 8.018u 267n 8.02u 0)

* channel opened at its two joints, wired as in the channel cell
vtest test_in 0 dc 0
xcsa in amp_out fb pz test_in vdd_in vdd 0 vbp vcp vcn vbn vsf vfb vped csa
xshaper pz sum inn out vref vota tp0 tp1 vdd 0 shaper
xbias vdd_in vdd 0 vbp vcp vcn vbn vsf vfb vref vota vped bias
cwire_pz pz 0 10f
cwire_out out 0 10f
cwire_vfb vfb 0 10f
cwire_vref vref 0 5f
cload out 0 0.5p

* Tian probe between the follower and fb
vprobe amp_out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
* Tian probe between sum and the OTA input
vshaper_probe sum inn dc 0 ac 0
ishaper_probe 0 inn dc 0 ac 0

.control
let csa_worst = 360
let shaper_worst = 360
let shaper_found = 1
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alterparam tp0 = $&bit0
  alterparam tp1 = $&bit1
  reset

  * preamplifier loop, Tian's two injections
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 100 1g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 100 1g
  let tv = -{$voltage_run}.v(amp_out) / {$voltage_run}.v(fb)
  let ti = -i(vprobe) / (i(vprobe) + 1)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac csa_ugf when loop_db=0
  meas ac csa_phase find loop_deg when loop_db=0
  * Wrap the crossing phase into one turn, because the reset and the
  * dominant pole take the phase at 100 Hz near 180 degrees, where counting
  * turns from the first point is ambiguous
  let csa_wrapped = csa_phase - 360 * floor(csa_phase / 360)
  let csa_pm = csa_wrapped - 180
  echo "csa_pm_code$code = $&csa_pm"
  if csa_pm < csa_worst
    let csa_worst = csa_pm
  end

  * shaper loop, Tian's two injections
  alter iprobe acmag = 0
  alter vshaper_probe acmag = 1
  ac dec 20 100 1g
  set shaper_voltage_run = $curplot
  alter vshaper_probe acmag = 0
  alter ishaper_probe acmag = 1
  ac dec 20 100 1g
  alter ishaper_probe acmag = 0
  let shaper_tv = -{$shaper_voltage_run}.v(sum) / {$shaper_voltage_run}.v(inn)
  let shaper_ti = -i(vshaper_probe) / (i(vshaper_probe) + 1)
  let shaper_loop = (shaper_tv * shaper_ti - 1) / (shaper_tv + shaper_ti + 2)

  * Find the phase at unity gain without meas, which keeps an old value when it fails
  let freq = real(frequency)
  let shaper_db = db(shaper_loop)
  let shaper_deg = 180 / pi * cph(shaper_loop)
  let below = shaper_db le 0
  let late = vecmin(freq * below + 1e12 * (1 - below))
  let early = vecmax(freq * (freq lt late))
  let db_late = mean(shaper_db * (freq eq late)) * length(freq)
  let db_early = mean(shaper_db * (freq eq early)) * length(freq)
  let deg_late = mean(shaper_deg * (freq eq late)) * length(freq)
  let deg_early = mean(shaper_deg * (freq eq early)) * length(freq)
  let crossing_deg = deg_early + (deg_late - deg_early) * db_early / (db_early - db_late)
  let shaper_wrapped = crossing_deg - 360 * floor(crossing_deg / 360)
  let shaper_pm = shaper_wrapped - 180
  if (late gt 1e11) | (shaper_db[0] le 0)
    echo "no shaper unity-gain crossing at code $code"
    let shaper_found = 0
  end
  echo "shaper_pm_code$code = $&shaper_pm"
  if shaper_pm lt shaper_worst
    let shaper_worst = shaper_pm
  end
end
echo "csa_pm_deg = $&csa_worst"
if shaper_found = 1
  echo "shaper_pm_deg = $&shaper_worst"
end

* Compare the fb edge of a full-scale hit with ten times that of a MIP
* The MIP edge stands in for Q / Cf, because the extracted core keeps no
* capacitor names.
alterparam tp0=1
alterparam tp1=0
reset
tran 1n 14u 0 1n
let small = (time gt 2u) * (time lt 8u)
let large = time gt 8u
let small_rest = mean(v(fb) * (time gt 1.5u) * (time lt 2u)) / mean((time gt 1.5u) * (time lt 2u))
let large_rest = mean(v(fb) * (time gt 7.5u) * (time lt 8u)) / mean((time gt 7.5u) * (time lt 8u))
let small_drop = small_rest - vecmin(v(fb) + 10 * (1 - small))
let large_drop = large_rest - vecmin(v(fb) + 10 * (1 - large))
let fb_overshoot_pct = 100 * (large_drop / (10 * small_drop) - 1)
echo "fb_mip_step_v = $&small_drop"
echo "fb_step_v = $&large_drop"
echo "fb_overshoot_pct = $&fb_overshoot_pct"
.endc

.end
