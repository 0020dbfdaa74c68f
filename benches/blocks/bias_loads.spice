* Stand-in loads of the bias lines

* Load vbn and vcn
* Stand in for M1 with a current source that follows the supply ramp.
ifold vdd_load fold pwl(0 0 10u 3u)
vsink_meter fold sink_drain 0
xload_sink sink_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ncas ncas_drain vcn fold 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncas_drain ncas_drain 0 1.2

* Load vbp and vcp
xload_src psrc_drain vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pcas pcas_drain vcp psrc_drain vdd_load sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpcas_drain pcas_drain 0 1.1

* Load vsf
xload_sf sf_drain vsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsf_drain sf_drain 0 0.5

* Load vota and vref
xload_tail tail_drain vota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtail_drain tail_drain 0 0.35
xload_ota ota_drain vref tail_drain 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vota_drain ota_drain 0 1.0

* Load vfb with the reset stacks
* Hang Mf and the 50 Mpz stacks on vfb, because they set its start-up time.
vfb_hold fb_hold 0 0.5
vin_hold in_hold 0 1.5
vpz_hold pz_hold 0 0.87
xload_mf in_hold vfb fb_hold 0 bias_reset_stack
xload_mpz01 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz06 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz11 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz16 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz21 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz26 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz31 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz36 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz41 pz_hold vfb fb_hold 0 bias_reset_stack_5
xload_mpz46 pz_hold vfb fb_hold 0 bias_reset_stack_5

* Load vped
vped_drain ped_drain 0 1.5
xload_ped ped_drain vped vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
