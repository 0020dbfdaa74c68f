* core_good margin record: bias cell alone after power-up

.include ../../circuits/bias.spice

* Ramp both supplies
* vdd_load is the input rail, which also feeds the loads of the block bench.
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_load vdd_load 0 pwl(0 0 10u {vdd})

xbias vdd_load vdd 0 vbp vcp vcn vbn vsf vfb vref vota vped bias

.include ../blocks/bias_loads.spice

* Copy the re-arm inverter
* The copy has its input tied to its output, so it sits at its switching point,
* which is taken as the trip point. It draws its own mismatch, and because
* core_good only drives gates, the margin has the same spread as in the cell.
xtrip_p trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrip_n trip trip 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vdd) v(trip) v(xbias.core_good) v(xbias.rearm) v(xbias.hold)
.tran 20n 90u

.control
set num_threads=1
echo "running the power-up to 90 us"
run
echo "power-up done"

* Find the release
* A cell that stays re-armed never releases, so the release is printed only when
* hold falls after the ramp, and the figures below do not depend on it.
let half = v(vdd)[length(time) - 1] / 2
let released = (v(xbias.hold) lt half) * (time gt 10u)
if vecmax(released) > 0
  let release_us = vecmin(time * released + (1 - released)) * 1e6
  echo "release_us = $&release_us"
else
  echo "hold never fell"
end

* Print the settled levels
let last = length(time) - 1
let core_good_v = v(xbias.core_good)[last]
let rearm_v = v(xbias.rearm)[last]
let trip_v = v(trip)[last]
echo "core_good_v = $&core_good_v"
echo "rearm_v = $&rearm_v"
echo "trip_v = $&trip_v"

* Print the extremes after the sequence
* The hold ends by about 58 us on the samples that release at ff, 0 C and
* 1.98 V, so the window starts at 60 us. The margin is
* taken from the lowest core_good in it, because a cell that keeps re-arming
* can end the run on a high core_good.
let after = time gt 60u
let core_good_low_v = vecmin(v(xbias.core_good) * after + (1 - after) * 10)
let rearm_high_v = vecmax(v(xbias.rearm) * after)
let margin_v = core_good_low_v - trip_v
echo "core_good_low_v = $&core_good_low_v"
echo "rearm_high_v = $&rearm_high_v"
echo "margin_v = $&margin_v"
.endc
.end
