* Supply bench

.include setup.spice

.csparam supply = {vdd}
.csparam tp0_level = {vdd*tp0}
.csparam tp1_level = {vdd*tp1}

.save v(out) v(xch.fb)
.tran 20n 60u 0 20n

.control
let tran_out = 0
let tran_fb = 0
let op_out_error_mv = 1e3
let op_fb_error_mv = 1e3

echo "running the power-up at the fixture's code"
run
let rest = (time gt 58u) * (time lt 59.99u)
let tran_out = mean(v(out) * rest) / mean(rest)
let tran_fb = mean(v(xch.fb) * rest) / mean(rest)
destroy all

* Hold supply and trim levels static for the operating point
alter vdd dc = $&supply
alter vdd_in dc = $&supply
alter vtp0 dc = $&tp0_level
alter vtp1 dc = $&tp1_level
op
let op_out_error_mv = 1e3 * abs(v(out) - tran_out)
let op_fb_error_mv = 1e3 * abs(v(xch.fb) - tran_fb)
echo "supply_op_error_mv = $&op_out_error_mv"
echo "supply_op_fb_error_mv = $&op_fb_error_mv"

* Drive each supply alone
echo "running ac on vdd"
alter vdd acmag = 1
ac dec 20 100 10meg
set vdd_run = $curplot
echo "running ac on vdd_in"
alter vdd acmag = 0
alter vdd_in acmag = 1
ac dec 20 100 10meg
alter vdd_in acmag = 0
let freq = real(frequency)
let vdd_gain = abs({$vdd_run}.v(out))
let vdd_in_gain = abs(v(out))

set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt vdd_gain vdd_in_gain

* Take the worst over 1 kHz to 1 MHz and the values at three frequencies
let band = (freq gt 0.999e3) * (freq lt 1.001e6)
let vdd_worst = vecmax(vdd_gain * band)
let vdd_in_worst = vecmax(vdd_in_gain * band)
let at_10k = (freq gt 0.999e4) * (freq lt 1.001e4)
let at_100k = (freq gt 0.999e5) * (freq lt 1.001e5)
let at_1meg = (freq gt 0.999e6) * (freq lt 1.001e6)
let vdd_10k = mean(vdd_gain * at_10k) / mean(at_10k)
let vdd_100k = mean(vdd_gain * at_100k) / mean(at_100k)
let vdd_1meg = mean(vdd_gain * at_1meg) / mean(at_1meg)
let vdd_in_10k = mean(vdd_in_gain * at_10k) / mean(at_10k)
let vdd_in_100k = mean(vdd_in_gain * at_100k) / mean(at_100k)
let vdd_in_1meg = mean(vdd_in_gain * at_1meg) / mean(at_1meg)

* Print figures only from the powered-up operating point
if (op_out_error_mv lt 1) & (op_fb_error_mv lt 5)
  echo "supply_rejection = $&vdd_worst"
  echo "vdd_out_10k = $&vdd_10k"
  echo "vdd_out_100k = $&vdd_100k"
  echo "vdd_out_1meg = $&vdd_1meg"
  echo "vdd_in_rejection = $&vdd_in_worst"
  echo "vdd_in_out_10k = $&vdd_in_10k"
  echo "vdd_in_out_100k = $&vdd_in_100k"
  echo "vdd_in_out_1meg = $&vdd_in_1meg"
else
  echo "operating point differs from the powered-up state, so no figure"
end
.endc

.end
