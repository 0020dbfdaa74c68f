* Channel ENC by .noise

* The deck's isig must carry ac 1 and trim.spice must have run.
vsupply_value supply_value 0 dc {vdd}
rsupply_value supply_value 0 1meg

* KLU breaks .noise
.options klu=0

.save v(out) v(xch.fb) v(supply_value)

.control
let op_out_error_mv = 1e3
let op_fb_error_mv = 1e3

* Hold supply and trim levels static for the operating point
op
let supply = v(supply_value)
let tp0_level = supply * bit0
let tp1_level = supply * bit1
alter vdd dc = $&supply
alter vdd_in dc = $&supply
alter vtp0 dc = $&tp0_level
alter vtp1 dc = $&tp1_level
op

* Compare the operating point with the powered-up transient
let op_out_error_mv = 1e3 * abs(v(out) - trim_base)
let op_fb_error_mv = 1e3 * abs(v(xch.fb) - trim_base_fb)
echo "noise_code = $&trim_code"
echo "noise_op_error_mv = $&op_out_error_mv"
echo "noise_op_fb_error_mv = $&op_fb_error_mv"

* Integrate the output noise over the bench band
save all
noise v(out) isig dec 20 10 100meg 1
echo "noise_gain_mv_fc = $&trim_gain"
set filetype=ascii
write noise_parts.raw all

* Refer the noise to the input only where the trim search found a pulse
if trim_gain > 0
  let gain_v_per_c = trim_gain * 1e12
  let enc = onoise_total / gain_v_per_c / 1.602177e-19
  if op_out_error_mv < 1
    if op_fb_error_mv < 5
      echo "enc_e = $&enc"
    else
      echo "operating point of fb differs from the powered-up state"
    end
  else
    echo "operating point of out differs from the powered-up state"
  end
else
  echo "no pulse at any trim code, so no ENC"
end
.endc
