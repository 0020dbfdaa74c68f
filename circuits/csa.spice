* Charge preamplifier core

.subckt csa in amp_out fb pz test_in vdd_in vdd vss vbp vcp vcn vbn vsf vfb vped

* Sense the detector
* Low-Vt for headroom. 45/0.5 at 2.4 uA is near the series-noise optimum of
* the budget sweep. Its source and well are on vdd_in, because in follows
* that rail and the detector turns any ripple on it into charge.
xm1 fold in vdd_in vdd_in sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=8
+ ad=6.5 as=7.3 pd=52 ps=59

* Fold the input current
* The 3.3 uA sink works deep in strong inversion (Vdsat about 0.4 V), so its gm
* and noise stay low against M1.
xmsink fold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* short cascode for a fast fold node, 0.8 uA
xmcn h vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* long load source for output resistance, 0.8 uA
xmsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cascode is wide for a low Vdsat, so that both load devices stay
* saturated with h at its highest rest level (no leakage, ss, 1.62 V, 0 C).
xmcp h vcp src vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Set the dominant pole at h
* 100 fF gave 78 degrees at rest but a 17 % overshoot of fb on a full-scale
* hit, when the reset current raises the loop gain, so it is 200 fF.
xcc h vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Drive fb
* The 1.6 uA follower is low-Vt and wide, in weak inversion, to keep h low.
xmsf vdd h amp_out vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsfb amp_out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feed back the charge
* Cf is one 25 fF unit with its top plate on in.
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xmf in vfb fb vss csa_reset_stack

* Inject the test charge
* About 3.5 fF with its wiring at tt, so 3000 e takes a step of about 137 mV
* on test_in and 30000 e about 1.37 V. It lies in the Cf and C1 array.
xcinj in test_in sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* Cancel the pole-zero
* 50 Mpz stacks against 50 C1 units. A cascode that held the Mf drain at the
* level of pz was tried and dropped, because its source node follows fb and
* its few fF, which no Mpz copy carries, added 11 % to a full-scale hit.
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

* Add the pedestal
* About 100 pA into in keeps Mf biased with no detector leakage, which holds
* the rest level of fb within 80 mV from 0 to 1 nA and lets the reset settle
* within the start-up window. Three units match the pedestal gate's diodes.
xmped1 in vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmped2 in vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmped3 in vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Kick the loop at power-up
* fold sits near vdd only while the loop is railed with in low. The detector
* then lets kick_gate fall and a current-limited kick charges in. At rest fold
* is about 0.6 V and the detector holds kick_gate high.
xmkd kick_detect fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 80 nA up against 40 nA down, so kick_gate rises at a set rate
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
xmklim kick_src vbp vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkick in kick_gate kick_src vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends csa

* Reset unit
* Two 1/4 devices in series in weak-inversion saturation. The stack halves the
* drain-voltage dependence of one device.
.subckt csa_reset_stack drain gate source body
xm1 drain gate mid body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid gate source body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
