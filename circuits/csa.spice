* Charge preamplifier core

.subckt csa in amp_out fb pz vdd vss vbp vcp vcn vbn vsf vfb vped

* Sense the detector
* Low-Vt for headroom. 45/0.5 at 3 uA is the series-noise optimum of the
* budget sweep.
xm1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.5 nf=8
+ ad=6.5 as=7.3 pd=52 ps=59

* Fold the input current
* The 4 uA sink works deep in strong inversion (Vdsat about 0.4 V), so its gm
* and noise stay low against M1.
xmsink fold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* short cascode for a fast fold node, 1 uA
xmcn h vcn fold vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* long load source for output resistance, 1 uA
xmsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp h vcp src vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Set the dominant pole at h
* 100 fF gave 78 degrees at rest but a 17 % overshoot of fb on a full-scale
* hit, when the reset current raises the loop gain, so it is 200 fF.
xcc h vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Drive fb
* The 2 uA follower is low-Vt and wide so that h stays below vdd - 0.3 V at
* 1.62 V.
xmsf vdd h amp_out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsfb amp_out vsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feed back the charge
* Cf is one 25 fF unit with its top plate on in.
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xmf in vfb fb vss csa_reset_stack

* Cancel the pole-zero
* Each Mpz stack carries about 0.956 of the Mf current at rest, because its
* drain sits at pz (0.3 V of Vds) and that of Mf at in (about 1 V). Against the
* 50 C1 units, 56 Mpz stacks keep the undershoot after a hit within 1 % at
* every corner, so the count is set by a sweep of it rather than by C1.
xmpz01 pz vfb fb vss csa_reset_stack_8
xmpz09 pz vfb fb vss csa_reset_stack_8
xmpz17 pz vfb fb vss csa_reset_stack_8
xmpz25 pz vfb fb vss csa_reset_stack_8
xmpz33 pz vfb fb vss csa_reset_stack_8
xmpz41 pz vfb fb vss csa_reset_stack_8
xmpz49 pz vfb fb vss csa_reset_stack_8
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
* About 30 pA into in keeps Mf biased with no detector leakage.
xmped in vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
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
xmklim kick_src vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkick in kick_gate kick_src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends csa

* Reset unit
* Two 1/4 devices in series in weak-inversion saturation. The stack halves the
* drain-voltage dependence of one device.
.subckt csa_reset_stack drain gate source body
xm1 drain gate mid body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid gate source body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends csa_reset_stack

.subckt csa_reset_stack_8 drain gate source body
x1 drain gate source body csa_reset_stack
x2 drain gate source body csa_reset_stack
x3 drain gate source body csa_reset_stack
x4 drain gate source body csa_reset_stack
x5 drain gate source body csa_reset_stack
x6 drain gate source body csa_reset_stack
x7 drain gate source body csa_reset_stack
x8 drain gate source body csa_reset_stack
.ends csa_reset_stack_8

* Pole-zero capacitor units
.subckt csa_mim_unit_5 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends csa_mim_unit_5
