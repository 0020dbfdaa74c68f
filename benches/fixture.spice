* Channel bench fixture

.include detector.spice

.param tp0=1 tp1=0 ileak=0.5n

* supplies from zero, static trim levels
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_in vdd_in 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd*tp0})
rtp0 tp0_drive tp0 1k
vtp1 tp1_drive 0 pwl(0 0 10u {vdd*tp1})
rtp1 tp1_drive tp1 1k

* detector on a fixed bias, channel, next stage
vdet det 0 2.5
xdet in det detector ileak={ileak}
vtest test_drive 0 dc 0
rtest test_drive test_in 1k
xch in out tp0 tp1 test_in vdd_in vdd 0 channel
cload out 0 0.5p
