* Noise bench: trim search, then .noise at out through the shaper

.include ../circuits/channel.spice
.include detector.spice

.param tp0=1 tp1=0
.param charge=480.6e-18

* supply from zero for the transients
vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd*tp0})
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 pwl(0 0 10u {vdd*tp1})
rtp1 tp1_drive tp1 1k

vdet det 0 2.5
xdet in det detector
isig det in dc 0 ac 1 pulse(0 {charge/18n} 60u 2n 2n 16n 1)

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

* supply value for the control block
vsupply_value supply_value 0 dc {vdd}
rsupply_value supply_value 0 1meg

* KLU breaks .noise
.options klu=0

.save v(out) v(supply_value)
.tran 5n 68u 0 5n

.control
let target = 1.02e-6
let op_error_mv = 1e3
let besterr = 1
let bestcode = -1
let bestgain = 0
let bestbase = 0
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
  let before = (time gt 58u) * (time lt 59.99u)
  let base = mean(v(out) * before) / mean(before)
  let shifted = (v(out) - base) * (time gt 60u)
  let peak = vecmax(shifted)
  let tpeak = vecmax((shifted ge peak) * time)
  let err = abs(tpeak - 60u - 10n - target)
  if err < besterr
    let besterr = err
    let bestcode = $code
    let bestgain = peak / 480.6e-18
    let bestbase = base
  end
  destroy all
end

* chosen code, with static supply and trim levels for the operating point
let level0 = 0
let level1 = 0
if bestcode = 1
  let level0 = 1
end
if bestcode = 2
  let level1 = 1
end
if bestcode = 3
  let level0 = 1
  let level1 = 1
end
op
let supply = v(supply_value)
let tp0_level = supply * level0
let tp1_level = supply * level1
alter vdd dc = $&supply
alter vtp0 dc = $&tp0_level
alter vtp1 dc = $&tp1_level
op

* the operating point must be the powered-up state of the transient
let op_out = v(out)
let op_error_mv = 1e3 * abs(op_out - bestbase)
echo "noise_code = $&bestcode"
echo "noise_op_error_mv = $&op_error_mv"

* the transient save list would leave .noise with nothing to keep
save all
noise v(out) isig dec 20 10 100meg 1
let gain_mv_fc_noise = bestgain * 1e-12
echo "noise_gain_mv_fc = $&gain_mv_fc_noise"
let enc = onoise_total / bestgain / 1.602177e-19
set filetype=ascii
write noise_parts.raw all
if op_error_mv < 5
  echo "enc_e = $&enc"
else
  echo "operating point differs from the powered-up state"
end
.endc

.end
