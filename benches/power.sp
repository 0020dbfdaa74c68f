* Power bench: idle supply power after power-up

.include ../circuits/channel.spice
.include detector.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

vdet det 0 2.5
xdet in det detector

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

.save v(vdd) i(vdd)
.tran 20n 60u

.control
run
meas tran supply_avg avg i(vdd) from=50u to=60u
let power_uw = -supply_avg * v(vdd)[length(time)-1] * 1e6
let supply_ua = -supply_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
