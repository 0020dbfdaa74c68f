* Noise bench

.include setup.spice
.include trim.spice

* 3000 e hit at 60 us for the transient, unit AC current for .noise
isig det in dc 0 ac 1 pulse(0 {hit*480.6e-18/18n} 60u 2n 2n 16n 1)

.tran 20n 68u 0 20n

.include enc.spice

.end
