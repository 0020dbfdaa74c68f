* Peaking trim search

* The search steps test_in at 60 us by 3000 e over the injection capacitor,
* with the detector hit off, and powers the channel up at each code. The code
* whose peaking lies nearest 1.02 us is kept. The deck's own hit must be
* 3000 e at 60 us with its current scaled by hit. It runs once more at the
* chosen code and gives trim_gain, trim_peaking, trim_base and trim_base_fb,
* so every figure that depends on the gain comes from a detector hit.
* fixed_code from 0 to 3 skips the search, and search_by_test=0 searches with
* the detector hit instead.
.param fixed_code=-1 search_by_test=1
.csparam fixed_code = {fixed_code}
.csparam search_by_test = {search_by_test}

.save v(out) v(xch.fb) i(vin_hold)

.control
let trim_target = 1.02e-6
let trim_error = 1
let trim_code = -1
let trim_gain = 0
let trim_peaking = 0
let trim_base = 0
let trim_base_fb = 0
let trim_found = 0
let test_gain = 0
let test_peaking = 0
let test_found = 0
let cinj = 0
let test_step_v = 0
let run_code = -1
let run_test = -1

* Measure the injection capacitance at 1 MHz with in held at AC ground
* The supplies are at zero in this operating point, which leaves the
* capacitances between test_in and in as they are.
alter cin_hold = 1
alter vtest acmag = 1
ac lin 1 1meg 1meg
let cinj = imag(i(vin_hold)) / (2 * pi * 1meg)
destroy all
alter cin_hold = 1e-21
alter vtest acmag = 0
if cinj gt 0
  let test_step_v = 480.6e-18 / cinj
else
  echo "injection capacitor not measured"
end

* Take the fixed code in place of the search
if fixed_code ge 0
  if fixed_code le 3
    let trim_code = fixed_code
  else
    echo "fixed code out of range"
  end
end

* Run the search, then the missing source at the chosen code
* Passes 0 to 3 are the search codes, pass 4 the test charge and pass 5 the
* detector hit at the chosen code.
foreach pass 0 1 2 3 4 5
  let run_test = -1
  if $pass lt 4
    if (fixed_code lt 0) & (test_step_v gt 0)
      let run_code = $pass
      let run_test = search_by_test
    end
  end
  if $pass = 4
    if (trim_code ge 0) & (test_step_v gt 0) & ((fixed_code ge 0) | (search_by_test = 0))
      let run_code = trim_code
      let run_test = 1
    end
  end
  if $pass = 5
    if (trim_code ge 0) & ((fixed_code ge 0) | (search_by_test = 1))
      let run_code = trim_code
      let run_test = 0
    end
  end

  if run_test ge 0
    let bit1 = floor(run_code / 2)
    let bit0 = run_code - 2 * bit1
    let hit_scale = 1 - run_test
    let step = test_step_v * run_test
    alterparam tp0 = $&bit0
    alterparam tp1 = $&bit1
    alterparam hit = $&hit_scale
    alterparam test_step = $&step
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
    let found = (late lt 0.5) & (peak gt 0)
    if found = 0
      echo "no pulse at code $&run_code"
    end

    * Keep the best code of the search
    if $pass lt 4
      echo "gain_code$pass = $&gain"
      echo "peaking_code$pass = $&peaking_us"
      let error = abs(peaking - trim_target)
      if (found = 1) & (error lt trim_error)
        let trim_error = error
        let trim_code = $pass
        if run_test = 1
          let test_gain = gain
          let test_peaking = peaking_us
          let test_found = 1
        else
          let trim_gain = gain
          let trim_peaking = peaking_us
          let trim_base = base
          let trim_base_fb = base_fb
          let trim_found = 1
        end
      end
    end

    * Keep the chosen code's other source
    if ($pass = 4) & (found = 1)
      let test_gain = gain
      let test_peaking = peaking_us
      let test_found = 1
    end
    if ($pass = 5) & (found = 1)
      let trim_gain = gain
      let trim_peaking = peaking_us
      let trim_base = base
      let trim_base_fb = base_fb
      let trim_found = 1
    end
    destroy all
  end
end

* Apply the chosen code with the deck's own hit
let bit1 = floor(trim_code / 2)
let bit0 = trim_code - 2 * bit1
alterparam tp0 = $&bit0
alterparam tp1 = $&bit1
alterparam hit = 1
alterparam test_step = 0
reset
echo "code = $&trim_code"
.endc
