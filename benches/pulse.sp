* Pulse bench

.include setup.spice
.include trim.spice

* 3000 e hit at 60 us, 20 ns trapezoid
isig det in pulse(0 {480.6e-18/18n} 60u 2n 2n 16n 1)

.save v(out)
.tran 20n 68u 0 20n

* Report the chosen code
.control
echo "gain_mv_fc = $&trim_gain"
echo "peaking_us = $&trim_peaking"
.endc

.end
