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

* feedback
* one 25 fF unit; top plate on in
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* reset in weak-inversion saturation, a stack of two 1/4 units
* The stack halves the drain-voltage dependence of the unit, which otherwise
* shifts the mf to mpz ratio by about 3 % when a full-scale hit moves fb.
xmf_a in vfb mf_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf_b mf_mid vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pole-zero network
* 50 copies of the mf stack (same units, same gate and source) and 50 units
* of cf, so the pz current is 50 times the reset current and C1 is 50 Cf
xmpz1a pz vfb pz_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz1b pz_mid1 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz2a pz vfb pz_mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz2b pz_mid2 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz3a pz vfb pz_mid3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz3b pz_mid3 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz4a pz vfb pz_mid4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz4b pz_mid4 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz5a pz vfb pz_mid5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz5b pz_mid5 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz6a pz vfb pz_mid6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz6b pz_mid6 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz7a pz vfb pz_mid7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz7b pz_mid7 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz8a pz vfb pz_mid8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz8b pz_mid8 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz9a pz vfb pz_mid9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz9b pz_mid9 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz10a pz vfb pz_mid10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz10b pz_mid10 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz11a pz vfb pz_mid11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz11b pz_mid11 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz12a pz vfb pz_mid12 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz12b pz_mid12 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz13a pz vfb pz_mid13 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz13b pz_mid13 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz14a pz vfb pz_mid14 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz14b pz_mid14 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz15a pz vfb pz_mid15 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz15b pz_mid15 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz16a pz vfb pz_mid16 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz16b pz_mid16 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz17a pz vfb pz_mid17 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz17b pz_mid17 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz18a pz vfb pz_mid18 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz18b pz_mid18 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz19a pz vfb pz_mid19 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz19b pz_mid19 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz20a pz vfb pz_mid20 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz20b pz_mid20 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz21a pz vfb pz_mid21 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz21b pz_mid21 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz22a pz vfb pz_mid22 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz22b pz_mid22 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz23a pz vfb pz_mid23 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz23b pz_mid23 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz24a pz vfb pz_mid24 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz24b pz_mid24 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz25a pz vfb pz_mid25 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz25b pz_mid25 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz26a pz vfb pz_mid26 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz26b pz_mid26 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz27a pz vfb pz_mid27 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz27b pz_mid27 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz28a pz vfb pz_mid28 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz28b pz_mid28 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz29a pz vfb pz_mid29 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz29b pz_mid29 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz30a pz vfb pz_mid30 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz30b pz_mid30 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz31a pz vfb pz_mid31 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz31b pz_mid31 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz32a pz vfb pz_mid32 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz32b pz_mid32 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz33a pz vfb pz_mid33 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz33b pz_mid33 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz34a pz vfb pz_mid34 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz34b pz_mid34 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz35a pz vfb pz_mid35 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz35b pz_mid35 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz36a pz vfb pz_mid36 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz36b pz_mid36 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz37a pz vfb pz_mid37 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz37b pz_mid37 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz38a pz vfb pz_mid38 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz38b pz_mid38 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz39a pz vfb pz_mid39 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz39b pz_mid39 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz40a pz vfb pz_mid40 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz40b pz_mid40 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz41a pz vfb pz_mid41 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz41b pz_mid41 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz42a pz vfb pz_mid42 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz42b pz_mid42 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz43a pz vfb pz_mid43 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz43b pz_mid43 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz44a pz vfb pz_mid44 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz44b pz_mid44 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz45a pz vfb pz_mid45 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz45b pz_mid45 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz46a pz vfb pz_mid46 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz46b pz_mid46 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz47a pz vfb pz_mid47 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz47b pz_mid47 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz48a pz vfb pz_mid48 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz48b pz_mid48 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz49a pz vfb pz_mid49 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz49b pz_mid49 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz50a pz vfb pz_mid50 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpz50b pz_mid50 vfb fb vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_1 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_2 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_3 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_4 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_5 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_6 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_7 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_8 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_9 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_10 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_11 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_12 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_13 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_14 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_15 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_16 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_17 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_18 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_19 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_20 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_21 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_22 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_23 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_24 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_25 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_26 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_27 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_28 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_29 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_30 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_31 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_32 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_33 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_34 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_35 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_36 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_37 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_38 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_39 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_40 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_41 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_42 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_43 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_44 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_45 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_46 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_47 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_48 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_49 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1_50 pz fb sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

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

* wire loads
cwire_in in vss 10f
cwire_h h vss 5f
cwire_fb fb vss 20f
cwire_pz pz vss 20f

.ends csa
