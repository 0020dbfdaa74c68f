Bias start-up bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.param vsupply=1.8
.temp 27

* Ramp both supplies
* vdd_load is the input rail, which also feeds the pedestal gate reference.
vdd_bias vdd_bias 0 pwl(0 0 10u {vsupply})
vdd_load vdd_load 0 pwl(0 0 10u {vsupply})

xbias vdd_load vdd_bias 0 vbp vcp vcn vbn vsf vfb vref vota vped bias

.include bias_loads.spice

.control
set num_threads=1
save v(vbn) v(vbp) v(vcn) v(vcp) v(vsf) v(vota) v(vfb) v(vref) v(vped)
+ v(xbias.rsense) v(xbias.nsink) v(xbias.nbias) v(xbias.pbias) v(xbias.nfollow) v(xbias.fb_raw) v(xbias.ref_raw)
+ v(vdd_load) v(fold) v(psrc_drain) i(vdd_bias) i(vsink_meter) i(vncas_drain) i(vpcas_drain) i(vsf_drain) i(vtail_drain)
+ @m.xload_mf.xm1.msky130_fd_pr__nfet_01v8[id] @m.xload_ped.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xstart.msky130_fd_pr__nfet_01v8[id] v(xbias.core_good) v(xbias.rearm) v(xbias.hold)

* Ramp the supply
echo "running the supply ramp to 80 us"
tran 10n 80u 0 20n
echo "ramp done"

* Print the release time
meas tran release_time when v(xbias.hold)=0.9 fall=1

* Print the settled lines
meas tran vbn_settled find v(vbn) at=80u
meas tran vbp_settled find v(vbp) at=80u
meas tran vcn_settled find v(vcn) at=80u
meas tran vcp_settled find v(vcp) at=80u
meas tran vsf_settled find v(vsf) at=80u
meas tran vota_settled find v(vota) at=80u
meas tran vfb_settled find v(vfb) at=80u
meas tran vref_settled find v(vref) at=80u
meas tran vped_settled find v(vped) at=80u

* Print the load currents
meas tran i_sink find i(vsink_meter) at=80u
let incas = -i(vncas_drain)
meas tran i_ncas find incas at=80u
meas tran i_pcas find i(vpcas_drain) at=80u
let isf = -i(vsf_drain)
meas tran i_sf find isf at=80u
let itail = -i(vtail_drain)
meas tran i_tail find itail at=80u
meas tran i_mf find @m.xload_mf.xm1.msky130_fd_pr__nfet_01v8[id] at=80u
meas tran i_ped find @m.xload_ped.msky130_fd_pr__pfet_01v8[id] at=80u
meas tran sink_vds find v(fold) at=80u
let src_vsd = v(vdd_load) - v(psrc_drain)
meas tran source_vsd find src_vsd at=80u

* Print the supply and start-up currents
let ibias = -i(vdd_bias)
meas tran i_bias find ibias at=80u
meas tran i_start find @m.xbias.xstart.msky130_fd_pr__nfet_01v8[id] at=80u

* Print the hold error of each filtered line
* A held line relaxes to its raw node over milliseconds, so the raw node is its final value.
let hold_vbn = v(vbn) - v(xbias.nsink)
let hold_vbp = v(vbp) - v(xbias.pbias)
let hold_vsf = v(vsf) - v(xbias.nfollow)
let hold_vota = v(vota) - v(xbias.nfollow)
let hold_vfb = v(vfb) - v(xbias.fb_raw)
let hold_vref = v(vref) - v(xbias.ref_raw)
meas tran vbn_hold_error find hold_vbn at=80u
meas tran vbp_hold_error find hold_vbp at=80u
meas tran vsf_hold_error find hold_vsf at=80u
meas tran vota_hold_error find hold_vota at=80u
meas tran vfb_hold_error find hold_vfb at=80u
meas tran vref_hold_error find hold_vref at=80u

* Find when each line last left its band
foreach line vbn vbp vfb vref vcn vcp vsf vota vped
  let final = v($line)[length(v($line))-1]
  let outside = abs(v($line) - final) gt 1m
  let last = vecmax(time * outside)
  echo "t_$line = $&last"
end
foreach line vbn vbp vfb vref
  let final = v($line)[length(v($line))-1]
  let outside = abs(v($line) - final) gt 0.3m
  let last = vecmax(time * outside)
  echo "t_fine_$line = $&last"
end

* Find when the reference current settles
let rfinal = v(xbias.rsense)[length(v(xbias.rsense))-1]
let routside = abs(v(xbias.rsense) - rfinal) gt 0.05*rfinal
let rlast = vecmax(time * routside)
echo "t_rsense = $&rlast"
.endc
.end
