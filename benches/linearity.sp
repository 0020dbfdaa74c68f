* Linearity bench

.include setup.spice
.include trim.spice

.param electrons=3000

* one hit at 60 us, 20 ns trapezoid of the given charge
isig det in pulse(0 {hit*electrons*1.602177e-19/18n} 60u 2n 2n 16n 1)

.save v(out)
.tran 20n 66u 0 20n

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
