* Baseline bench: idle output after power-up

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

.save v(out)
.tran 20n 60u

.control
run
let rest = (time gt 58u)
let baseline_mv = 1e3 * mean(v(out) * rest) / mean(rest)
echo "baseline_mv = $&baseline_mv"
.endc

.end
