* Linearity bench: nine hits from 300 to 30000 e

.include ../circuits/channel.spice
.include detector.spice

.param electrons=3000

vdd vdd 0 pwl(0 0 10u {vdd})
vtp0 tp0_drive 0 pwl(0 0 10u {vdd})
rtp0 tp0_drive tp0 1k
vtp1 tp1 0 0

* one hit at 60 us, 20 ns trapezoid of the given charge
vdet det 0 2.5
xdet in det detector
isig det in pulse(0 {electrons*1.602177e-19/18n} 60u 2n 2n 16n 1)

xch in out tp0 tp1 vdd 0 channel
cload out 0 0.5p

.save v(out)
.tran 5n 66u 0 5n

.control
foreach electrons 300 533 949 1687 3000 5335 9487 16870 30000
  alterparam electrons = $electrons
  reset
  run
  let rest = (time gt 58u) * (time lt 59.99u)
  let base = mean(v(out) * rest) / mean(rest)
  let hit = time gt 60u
  let peak_mv = 1e3 * vecmax((v(out) - base) * hit)
  echo "linearity_hit $electrons $&peak_mv"
  destroy all
end
.endc

.end
