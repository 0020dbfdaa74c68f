Shaper output noise
* Run from this folder, whose .spiceinit finds the kit under $PDK_ROOT
.lib sky130.lib.spice tt
.include ../../circuits/shaper.spice

* KLU breaks .noise
.options klu=0 noinit

.param electron=1.602e-19 copies=50
.param small={copies*3000*electron/18n}

* Supplies and references
vdd vdd 0 1.8
vref vref 0 dc 0.85 ac 0
ibias vdd vota 2u
* The diode's own noise reaches out through the tail and adds about 2 e
xbias vota vota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtp0 tp0 0 1.8
vtp1 tp1 0 0

* Preamplifier stand-in
* One plate with the area of the 50 units of C1
vfb fb 0 0.5
xc1 fb pz sky130_fd_pr__cap_mim_m3_1 w=24.952 l=24.952

* Rest current and a 3000 e hit, sunk from pz
ipz pz 0 27.5n
ismall pz 0 pwl(0 0 10u 0 10.002u {small} 10.018u {small} 10.020u 0)

xdut pz sum sum out vref vota tp0 tp1 vdd 0 shaper
cload out 0 0.5p

.control
set num_threads=1

* Measure the gain at code 1
echo "shaper_noise: gain transient"
tran 2n 25u 0 5n
let before = (time gt 9u) * (time lt 9.99u)
let base = mean(v(out) * before) / mean(before)
let top = vecmax(v(out) * (time gt 10u) * (time lt 20u))
let gain_v_c = (top - base) / (3000 * 1.602e-19)

* Integrate the output noise
echo "shaper_noise: noise from 10 Hz to 100 MHz"
noise v(out) vref dec 20 10 100meg
setplot noise2
let shaper_noise_uv = onoise_total * 1e6
let shaper_enc_e = onoise_total / tran1.gain_v_c / 1.602e-19
let gain_mv_fc = tran1.gain_v_c * 1e-12

echo gain_mv_fc = $&gain_mv_fc
echo shaper_noise_uv = $&shaper_noise_uv
echo shaper_enc_e = $&shaper_enc_e
.endc

.end
