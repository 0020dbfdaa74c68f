* Charge preamplifier core

.subckt csa in amp_out fb pz vdd vss vbp vcp vcn vbn vsf vfb vped

* input device
* low-Vt for headroom; 45/0.5 at 3 uA is the series-noise optimum of the
* budget sweep, and in sits about 0.3 V below vdd
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=8
+ ad=6.5 as=7.3 pd=52 ps=59

* folded cascode
* sink deep in strong inversion (Vdsat about 0.4 V), so its gm and noise
* stay low against M1; 4 uA
xmsink fold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode, 1 uA, short for a fast fold node
xmcn h vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* load source, 1 uA, long for output resistance
xmsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp h vcp src vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* dominant pole at h, 200 fF. 100 fF gave 78 degrees at rest but a 17 %
* overshoot of fb on a full-scale hit, when the reset current raises the loop gain.
xcc h vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* follower
* low-Vt and wide so that h stays below vdd - 0.3 V at 1.62 V; 2 uA
xmsf vdd h amp_out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsfb amp_out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feed back the charge
* one 25 fF unit, top plate on in
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xmf in vfb fb vss csa_reset_stack

* Cancel the pole-zero
* Each Mpz stack copies Mf and each C1 unit copies Cf, so pz carries 50 times
* the reset current and C1 is 50 Cf.
xmpz01 pz vfb fb vss csa_reset_stack_5
xmpz06 pz vfb fb vss csa_reset_stack_5
xmpz11 pz vfb fb vss csa_reset_stack_5
xmpz16 pz vfb fb vss csa_reset_stack_5
xmpz21 pz vfb fb vss csa_reset_stack_5
xmpz26 pz vfb fb vss csa_reset_stack_5
xmpz31 pz vfb fb vss csa_reset_stack_5
xmpz36 pz vfb fb vss csa_reset_stack_5
xmpz41 pz vfb fb vss csa_reset_stack_5
xmpz46 pz vfb fb vss csa_reset_stack_5
xc1_01 pz fb csa_mim_unit_5
xc1_06 pz fb csa_mim_unit_5
xc1_11 pz fb csa_mim_unit_5
xc1_16 pz fb csa_mim_unit_5
xc1_21 pz fb csa_mim_unit_5
xc1_26 pz fb csa_mim_unit_5
xc1_31 pz fb csa_mim_unit_5
xc1_36 pz fb csa_mim_unit_5
xc1_41 pz fb csa_mim_unit_5
xc1_46 pz fb csa_mim_unit_5

* pedestal
* about 30 pA into in, so mf stays biased with no detector leakage
xmped in vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-up kick
* fold sits near vdd only while the loop is railed with in low. The detector
* then lets kick_gate fall and a current-limited kick charges in. At rest fold
* is about 0.6 V and the detector holds kick_gate high.
xmkd kick_detect fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 80 nA up against about 40 nA down, so kick_gate rises at a set rate
xmkdl kick_gate vbp kick_detect vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp1 kick_gate vsf kick_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp2 kick_mid vsf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold the kick about 1 us after the loop takes over, so fb is pulled to
* its rest level by the kick current instead of by the leakage alone
xckd kick_gate vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
* limit of about 80 nA, so the kick can never outrun the reset for long
xmklim kick_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkick in kick_gate kick_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends csa

* Reset unit
* Four 1/4 devices in series in weak-inversion saturation. Mf sees about 0.9 V
* of drain voltage and each Mpz about 0.3 V, and the stack of four holds their
* current ratio within about 2 % over that difference (3.5 % for two in series).
.subckt csa_reset_stack drain gate source body
xm1 drain gate mid1 body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid1 gate mid2 body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 mid2 gate mid3 body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 mid3 gate source body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends csa_reset_stack

.subckt csa_reset_stack_5 drain gate source body
x1 drain gate source body csa_reset_stack
x2 drain gate source body csa_reset_stack
x3 drain gate source body csa_reset_stack
x4 drain gate source body csa_reset_stack
x5 drain gate source body csa_reset_stack
.ends csa_reset_stack_5

* Pole-zero capacitor units
.subckt csa_mim_unit_5 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends csa_mim_unit_5
