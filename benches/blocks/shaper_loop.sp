Shaper loop gain
* Run from this folder, whose .spiceinit finds the kit under $PDK_ROOT
.lib sky130.lib.spice tt
.include ../../circuits/shaper.spice
.options noinit

* Shared supplies and references
vdd vdd 0 1.8
vref vref 0 0.85
vtp0 tp0 0 1.8
vtp1 tp1 0 0
vfb fb 0 0.5

* Fixture around one shaper, with its own bias so the copies stay apart
.subckt fixture sum inn out tp0 tp1 fb vref vdd
ibias vdd vota 2u
xbias vota vota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 fb pz sky130_fd_pr__cap_mim_m3_1 w=24.952 l=24.952
ipz pz 0 27.5n
xdut pz sum inn out vref vota tp0 tp1 vdd 0 shaper
cload out 0 0.5p
.ends fixture

* Break the loop between sum and inn in two identical copies
* Tian's method needs a voltage and a current injection at the same point.
* Running them in two copies at once keeps both in one AC plot.
vinjectv innv sumv dc 0 ac 1
xvoltage sumv innv outv tp0 tp1 fb vref vdd fixture
vinjecti inni sumi dc 0 ac 0
iinject 0 sumi dc 0 ac 1
xcurrent sumi inni outi tp0 tp1 fb vref vdd fixture

.control
set num_threads=1

* Keep results in the constant plot, which every later plot can see
setplot const
let margins = vector(4) * 0 - 1
let crossovers = vector(4) * 0 - 1

foreach code 0 1 2 3
  echo "shaper_loop: code $code"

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
  ac dec 40 10 1g

  * Combine the two injections into the loop gain
  let voltage_ratio = -v(sumv) / v(innv)
  let into_amplifier = -i(vinjecti)
  let current_ratio = (1 - into_amplifier) / into_amplifier
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)

  * Interpolate the last unity crossing and its phase in log frequency
  let frequency_hz = real(frequency)
  let f_low = vecmax(frequency_hz * (loop_mag ge 1))
  let f_high = vecmin(frequency_hz + (frequency_hz le f_low) * 1e30)
  if f_low > 0
    if f_high < 1e29
      let weight_low = (frequency_hz eq f_low) * length(frequency_hz)
      let weight_high = (frequency_hz eq f_high) * length(frequency_hz)
      let mag_low = mean(loop_mag * weight_low)
      let mag_high = mean(loop_mag * weight_high)
      let step = ln(mag_low) / (ln(mag_low) - ln(mag_high))
      let phase = mean(loop_phase * weight_low) * (1 - step) + mean(loop_phase * weight_high) * step
      let margins[$code] = 180 + phase
      let crossovers[$code] = f_low * (f_high / f_low) ^ step / 1e6
    end
  end

  * Measure the OTA in place at code 1
  if $code = 1
    let ota_mag = mag(v(outv) / v(innv))
    let ota_dc_gain_db = db(ota_mag[0])
    echo ota_dc_gain_db = $&ota_dc_gain_db
    let f_low = vecmax(frequency_hz * (ota_mag ge 1))
    let f_high = vecmin(frequency_hz + (frequency_hz le f_low) * 1e30)
    if f_low > 0
      if f_high < 1e29
        let weight_low = (frequency_hz eq f_low) * length(frequency_hz)
        let weight_high = (frequency_hz eq f_high) * length(frequency_hz)
        let mag_low = mean(ota_mag * weight_low)
        let mag_high = mean(ota_mag * weight_high)
        let step = ln(mag_low) / (ln(mag_low) - ln(mag_high))
        let ota_ugf_mhz = f_low * (f_high / f_low) ^ step / 1e6
        echo ota_ugf_mhz = $&ota_ugf_mhz
      end
    end
  end
end

* Report
setplot const
let worst = 360
foreach code 0 1 2 3
  let margin = margins[$code]
  let crossover = crossovers[$code]
  if margin > 0
    echo shaper_pm_code{$code}_deg = $&margin
    echo crossover_code{$code}_mhz = $&crossover
    if margin < worst
      let worst = margin
    end
  else
    echo "shaper_loop: no unity crossing at code $code"
    let worst = -1
  end
end
if worst > 0
  echo shaper_pm_deg = $&worst
end
.endc

.end
