* Baseline bench

.include setup.spice

.save v(out)
.tran 20n 60u

.control
run
let rest = (time gt 58u)
let baseline_mv = 1e3 * mean(v(out) * rest) / mean(rest)
echo "baseline_mv = $&baseline_mv"
.endc

.end
