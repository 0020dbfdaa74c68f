* Channel bias generator

.subckt bias vdd_in vdd vss vbp vcp vcn vbn vsf vfb vref vota vped

* Set the reference current
xcore_ndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; core diode, 0.42 uA per branch
xcore_k1 pbias nbias rsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one of four units, K = 4
xcore_k2 pbias nbias rsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one of four units, K = 4
xcore_k3 pbias nbias rsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one of four units, K = 4
xcore_k4 pbias nbias rsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one of four units, K = 4
xcore_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=4 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 ; 0.42 uA at the source's L, trimmed for 1.0 uA there
xcore_pmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.43 l=4 ad=0.1247 as=0.1247 pd=1.44 ps=1.44 ; equal branch currents
xcore_res rsense vss vss sky130_fd_pr__res_high_po w=0.35 l=226 ; about 226 kOhm for 0.32 uA per branch

* Start the core
* Pull kick up while timer_a is low. Once the core runs, xstart_sense holds
* kick low and xstart carries no current.
xstart pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls the core on
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns the pull-up
xstart_pull kick timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up

* Sense the core current
* A copy of the core current pulls core_good up against a chain whose gates are
* at vdd. A dip deep enough to stop the core (1.0 V at ss_cold) lets the chain
* pull core_good down, as a core that drops out does. A shallower dip leaves it
* high and does not re-arm the timers. kick also pulls core_good down, because
* the chain alone cannot hold it low while vdd returns.
xgood_src core_good pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; wide, so it outruns the chain even at ff, high resistors, 0 C and 1.98 V, where the reference is lowest and the chain strongest
xgood_kick core_good kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink01 core_good vdd good_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 20 in series
xgood_sink02 good_mid1 vdd good_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink03 good_mid2 vdd good_mid3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink04 good_mid3 vdd good_mid4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink05 good_mid4 vdd good_mid5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink06 good_mid5 vdd good_mid6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink07 good_mid6 vdd good_mid7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink08 good_mid7 vdd good_mid8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink09 good_mid8 vdd good_mid9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink10 good_mid9 vdd good_mid10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink11 good_mid10 vdd good_mid11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink12 good_mid11 vdd good_mid12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink13 good_mid12 vdd good_mid13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink14 good_mid13 vdd good_mid14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink15 good_mid14 vdd good_mid15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink16 good_mid15 vdd good_mid16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink17 good_mid16 vdd good_mid17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink18 good_mid17 vdd good_mid18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink19 good_mid18 vdd good_mid19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgood_sink20 good_mid19 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Re-arm the timers
* Empty both timer capacitors while core_good is low, so that a restart after a
* dip runs the same sequence as a power-up.
xrearm_p rearm core_good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so core_good trips near 0.6 V
xrearm_n rearm core_good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_a timer_a rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm_b timer_b rearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Time the boost
* The fb boost ends first and the pedestal boost last, so vfb is settling while
* the pedestal still pulls fb down. A weaker pedestal then settles fb (below).
xtimer_a_src timer_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 70 nA at tt
xtimer_a_cap timer_a vss sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 ; 0.8 pF, scaled with the reference current
xboost_p boost timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xboost_n boost timer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xboost_b_p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xboost_b_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xfb_boost_n fb_boost timer_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong lvt, so the fb boost ends first
xfb_boost_p fb_boost timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_boost_b_p fb_boost_b fb_boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_boost_b_n fb_boost_b fb_boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpedestal_boost_p pedestal_boost timer_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, so the pedestal boost ends last
xpedestal_boost_n pedestal_boost timer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Time the hold
* timer_b is held empty while boosting and then charges from the reference. Its
* source kicks pbias when timer_b reaches vdd, after the release. hold also
* stays high while steady is low, so the lines stay shorted through a slow ramp.
xtimer_b_src1 timer_b_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the next, from the reference
xtimer_b_src2 timer_b_feed pbias timer_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above
xtimer_b_gate timer_b boost timer_b_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xtimer_b_clear timer_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xtimer_b_cap vdd timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.1 l=12.1 ad=3.51 as=3.51 pd=24.78 ps=24.78 ; gate capacitor, no MIM corner, scaled with the reference current and 6 % shorter for the settling pedestal
xhold_p hold timer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the hold trips near the NMOS threshold, earlier when hot
xhold_n hold timer_b hold_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_steady_n hold_mid steady vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with xhold_n, so hold falls only when both inputs are high
xhold_steady_p hold steady vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak like xhold_p, so the NAND keeps its trip point
xhold_b_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xhold_b_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current

* Sense a rising supply
* xrise_cap drives its displacement current through xrise_diode while vdd rises,
* and steady stays low while the mirrored copy exceeds the reference copy. When
* vdd stops, the diode node decays logarithmically, and its last e-fold near
* the threshold sets the tail. After a 10 us ramp steady returns 16 to 22 us
* after the ramp at tt, ss_cold and ff_hot_rc_high, before the hold ends.
xrise_cap rise_sense vdd sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4 ; 2 pF, 3.2 nA on a 1 ms ramp to 1.62 V
xrise_diode rise_sense rise_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt at L=1, 32 mV per e-fold at ss_cold against 39 mV for a long nfet, so a shorter tail
xrise_mirror steady rise_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; trips near 1.2 nA of sense current at ss_cold and 2.3 nA at ff_hot
xrise_ref1 steady pbias rise_ref_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the next, about 40 nA at ss_cold
xrise_ref2 rise_ref_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above

* Clamp the sense current
* Add a parallel diode while a smaller copy still exceeds its reference, so a
* fast edge leaves the sense node barely above the slow-ramp level.
xclamp_mirror surge rise_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 ; two thirds of xrise_mirror, so the clamp stays above the threshold
xclamp_ref1 surge pbias clamp_ref_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as xrise_ref1
xclamp_ref2 clamp_ref_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above
xclamp_inv_p surge_b surge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xclamp_inv_n surge_b surge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=1 limits crowbar current
xclamp_sw rise_sense surge_b clamp_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xclamp_diode clamp_mid rise_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times xrise_diode, a bounded sink rather than a short, which would empty the node

* Make the sink gate
* Copy the csa sink (1/8 at 4 uA) at a twentieth of its current: four
* minimum-width units in series stand in for the long diode.
xsink_src nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.2 uA
xsink_diode1 nsink nsink sink_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series
xsink_diode2 sink_mid1 nsink sink_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series
xsink_diode3 sink_mid2 nsink sink_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series
xsink_diode4 sink_mid3 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series

* Bias the follower and tail
xsf_src nfollow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.40 uA, trimmed for 2.0 uA in both loads
xsf_diode nfollow nfollow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1:5 of the follower and tail sinks at their L

* Bias the NMOS cascode
* Its noise reaches the input through the output conductance of M1 and the
* sink, so the line is filtered like vbn.
xcn_src cn_raw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.21 uA
xcn_diode cn_raw cn_raw cn_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; density of the csa cascode at its L
xcn_triode1 cn_mid cn_raw cn_low1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight, together the sink Vdsat plus 0.1 V
xcn_triode2 cn_low1 cn_raw cn_low2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode3 cn_low2 cn_raw cn_low3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode4 cn_low3 cn_raw cn_low4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode5 cn_low4 cn_raw cn_low5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode6 cn_low5 cn_raw cn_low6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode7 cn_low6 cn_raw cn_low7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight
xcn_triode8 cn_low7 cn_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of eight

* Bias the PMOS cascode
xcp_sink vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.18 uA
xcp_diode vcp vcp cp_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; density of the csa cascode at its L
xcp_triode1 cp_mid vcp cp_high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the next, source Vdsat plus about 30 mV at ss, 1.62 V, 0 C
xcp_triode2 cp_high vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above
xcp_cap vcp vdd sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.2 pF against kickback

* Replicate the reset device
* Run 50 copies of the mf stack, diode-connected, at about four times its rest
* current, so fb sits about 45 mV above fb_level.
xfb_src fb_raw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 100 nA
xfb_rep01 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep06 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep11 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep16 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep21 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep26 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep31 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep36 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep41 fb_raw fb_raw fb_level vss bias_reset_stack_5
xfb_rep46 fb_raw fb_raw fb_level vss bias_reset_stack_5
xref_src1 ref_raw pbias ref_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the next, 43 nA
xref_src2 ref_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above
xref_shift1 ref_raw ref_raw fb_level vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four, weak inversion, 0.35 V shift
xref_shift2 ref_raw ref_raw fb_level vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four, weak inversion, 0.35 V shift
xref_shift3 ref_raw ref_raw fb_level vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four, weak inversion, 0.35 V shift
xref_shift4 ref_raw ref_raw fb_level vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of four, weak inversion, 0.35 V shift
xlevel_src fb_level pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 90 nA stiffens fb_level
xlevel fb_level fb_level vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=4 ad=2.552 as=2.552 pd=18.18 ps=18.18 ; 0.51 V at 0.24 uA

* Boost at power-up
xboost_fb_src boost_fb_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 uA slews fb_raw and the reset gates
xboost_fb_sw fb_raw fb_boost_b boost_fb_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xboost_ref_src boost_ref_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 uA slews ref_raw and vref
xboost_ref_sw ref_raw boost_b boost_ref_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xboost_level boost_level_feed fb_level vss vss sky130_fd_pr__nfet_01v8 w=35.2 l=4 ad=10.21 as=10.21 pd=71.1 ps=71.1 ; four times xlevel, so both boosts lift fb_level little
xboost_level_sw fb_level boost boost_level_feed vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum

* Make the pedestal gate
* Use L=2 units at four times the pedestal density, because an L=8 diode at 30 pA
* per unit takes about 10 us to settle. The two lengths agree within 11 mV of gate
* voltage at tt, ss and ff. The diodes and every pedestal copy sit on vdd_in
* with the pedestal itself, so that ripple on vdd leaves those currents alone.
xped_diode01 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode02 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode03 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode04 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode05 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode06 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode07 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode08 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode09 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode10 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode11 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode12 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode13 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode14 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode15 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_diode16 vped vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of 16, 0.14 nA
xped_sink1 vped fb_level ped_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the next, 2.2 nA off xlevel
xped_sink2 ped_sink fb_level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with the one above
xped_pre_src ped_pre nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.35 uA pulls vped down while boosting
xped_pre_sw vped pedestal_boost ped_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum

* Settle fb from below
* The boost leaves fb anywhere between its rails, and above its level it falls
* only at the leakage rate, so the hold could end with fb still moving and the
* reset gates would carry that step onto the filtered vfb. A pedestal of about
* 1 nA stays on after the boost until timer_b is about two thirds of the way to
* the hold's trip point. It brings fb down at about 50 mV/us to some 50 mV
* below its level without loading the follower through the Mpz stacks, and fb
* then rises to its level at the reset's own rate while the lines are still
* shorted.
xped_hold_src1 ped_hold pbias ped_hold_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series, about 20 nA
xped_hold_src2 ped_hold_m1 pbias ped_hold_m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_hold_src3 ped_hold_m2 pbias ped_hold_m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_hold_src4 ped_hold_m3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_hold_det ped_hold timer_b vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide lvt against 20 nA, so it trips well below the hold
xped_settle_sw vped ped_hold ped_settle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xped_settle_src1 ped_settle nbias ped_settle_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one of four in series, about 20 nA from vped
xped_settle_src2 ped_settle_m1 nbias ped_settle_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_settle_src3 ped_settle_m2 nbias ped_settle_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_settle_src4 ped_settle_m3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias the filter gates
* Each gate sits one 40 pA diode drop above its raw node. A filter device a twelfth
* of that diode is then about 4.4 GOhm, and a quarter (fb and ref) about 2.2 GOhm.
* The gates are precharged while boosting, so they settle from above.
xgate_nbias_src gate_nbias vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_nbias_diode gate_nbias gate_nbias nbias nbias sky130_fd_pr__nfet_01v8 w=5.04 l=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; twelve filter devices
xgate_nbias_pre gate_nbias_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_nbias_pre_sw gate_nbias boost_b gate_nbias_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xgate_nsink_src gate_nsink vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_nsink_diode gate_nsink gate_nsink nsink nsink sky130_fd_pr__nfet_01v8 w=5.04 l=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; twelve filter devices
xgate_nsink_pre gate_nsink_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_nsink_pre_sw gate_nsink boost_b gate_nsink_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xgate_cn_src gate_cn vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_cn_diode gate_cn gate_cn cn_raw cn_raw sky130_fd_pr__nfet_01v8 w=5.04 l=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; twelve filter devices
xgate_cn_pre gate_cn_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_cn_pre_sw gate_cn boost_b gate_cn_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xgate_pbias_src gate_pbias vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_pbias_diode gate_pbias gate_pbias pbias pbias sky130_fd_pr__nfet_01v8 w=5.04 l=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; twelve filter devices
xgate_pbias_pre gate_pbias_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_pbias_pre_sw gate_pbias boost_b gate_pbias_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xgate_fb_src gate_fb vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_fb_diode gate_fb gate_fb fb_raw fb_raw sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four filter devices
xgate_fb_pre gate_fb_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_fb_pre_sw gate_fb boost_b gate_fb_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum
xgate_ref_src gate_ref vped vdd_in vdd_in sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pedestal copy, 40 pA
xgate_ref_diode gate_ref gate_ref ref_raw ref_raw sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; four filter devices
xgate_ref_pre gate_ref_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA precharge
xgate_ref_pre_sw gate_ref boost_b gate_ref_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, minimum

* Filter the lines
* Tie the switch bodies to the line and the filter device bodies to the raw node
* (isolated wells), so that no junction leaks onto a held line. The p switch
* cancels the charge that the n switch leaves on the line at release.
xvbn_res nsink gate_nsink vbn nsink sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvbn_swn nsink hold vbn vbn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvbn_swp nsink hold_b vbn vbn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvbn_cap vbn vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF, pole near 43 Hz
xvsf_res nfollow gate_nbias vsf nfollow sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvsf_swn nfollow hold vsf vsf sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvsf_swp nfollow hold_b vsf vsf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvsf_cap vsf vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.2 pF
xvota_res nfollow gate_nbias vota nfollow sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvota_swn nfollow hold vota vota sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvota_swp nfollow hold_b vota vota sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvota_cap vota vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.2 pF
xvcn_res cn_raw gate_cn vcn cn_raw sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvcn_swn cn_raw hold vcn vcn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvcn_swp cn_raw hold_b vcn vcn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvcn_cap vcn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 0.2 pF
xvbp_res pbias gate_pbias vbp pbias sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvbp_swn pbias hold vbp vbp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvbp_swp pbias hold_b vbp vbp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvbp_cap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, pole near 57 Hz
xvfb_res fb_raw gate_fb vfb fb_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvfb_swn fb_raw hold vfb vfb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvfb_swp fb_raw hold_b vfb vfb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvfb_cap vfb vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF beside about 1 pF of reset gates, pole near 47 Hz
xvref_res ref_raw gate_ref vref ref_raw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; filter device
xvref_swn ref_raw hold vref vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvref_swp ref_raw hold_b vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, least charge
xvref_cap vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, pole near 70 Hz

.ends bias

* Reset replica unit
* The same two-device stack as Mf and each Mpz in the csa cell.
.subckt bias_reset_stack drain gate source body
xm1 drain gate mid body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid gate source body sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_reset_stack

.subckt bias_reset_stack_5 drain gate source body
x1 drain gate source body bias_reset_stack
x2 drain gate source body bias_reset_stack
x3 drain gate source body bias_reset_stack
x4 drain gate source body bias_reset_stack
x5 drain gate source body bias_reset_stack
.ends bias_reset_stack_5
