* Startup bench: reference and output settling after a supply ramp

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

.save v(out) v(xch.xbias.rsense)
.tran 20n 200u

.control
run

* settled values over the last 10 us
let last = time gt 190u
let ref_final = mean(v(xch.xbias.rsense) * last) / mean(last)
let out_final = mean(v(out) * last) / mean(last)
echo "ref_final_v = $&ref_final"
echo "out_final_v = $&out_final"

* last time outside each band
let ref_out = abs(v(xch.xbias.rsense) - ref_final) gt (0.05 * abs(ref_final))
let out_out = abs(v(out) - out_final) gt 1e-3
let ref_us = vecmax(ref_out * time) * 1e6
let out_us = vecmax(out_out * time) * 1e6
echo "reference_settle_us = $&ref_us"
echo "out_settle_us = $&out_us"

* a reference that never started prints no figure
if ref_final > 0.02
  if ref_us > out_us
    let startup_us = ref_us
  else
    let startup_us = out_us
  end
  echo "startup_us = $&startup_us"
else
  echo "reference did not start"
end
.endc

.end
