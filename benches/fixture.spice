* Channel bench fixture

.include detector.spice

* hit scales the deck's detector current, test_step is the test charge step in V
.param tp0=1 tp1=0 ileak=0.5n hit=1 test_step=0

* supplies from zero, static trim levels
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_in vdd_in 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd*tp0})
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 pwl(0 0 10u {vdd*tp1})
rtp1 tp1_drive tp1 1k

* test charge step at 60 us, 20 ns edge
vtest test_drive 0 pwl(0 0 60u 0 60.02u {test_step}) ac 0
rtest test_drive test_in 1k

* Injection capacitor probe
* cin_hold is negligible until the trim search raises it for one AC point,
* when it holds in at AC ground, so the current in vin_hold is that of every
* capacitance from test_in to in, the core's wiring included.
vin_hold in_hold 0 dc 0
cin_hold in in_hold 1e-21

* detector on a fixed bias, channel, next stage
vdet det 0 2.5
xdet in det detector ileak={ileak}
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p
