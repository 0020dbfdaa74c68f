Bias start-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/bias.spice
.param vsupply=1.8
.temp 27

* Ramp both supplies
vdd_bias vdd_bias 0 pwl(0 0 10u {vsupply})
vdd_load vdd_load 0 pwl(0 0 10u {vsupply})

xbias vdd_bias 0 vbp vcp vcn vbn vsf vfb vref vota vped bias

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

* Load vfb with the mf stack
vfb_hold fb_hold 0 0.5
vin_hold in_hold 0 1.5
xload_mf in_hold vfb mf_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mf_b mf_mid vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Add the Mpz gates
* Hang the 50 Mpz stacks on vfb as well, because they set its start-up time.
vpz_hold pz_hold 0 0.87
xload_mpz01 pz_hold vfb mpz_mid01 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz01b mpz_mid01 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz02 pz_hold vfb mpz_mid02 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz02b mpz_mid02 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz03 pz_hold vfb mpz_mid03 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz03b mpz_mid03 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz04 pz_hold vfb mpz_mid04 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz04b mpz_mid04 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz05 pz_hold vfb mpz_mid05 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz05b mpz_mid05 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz06 pz_hold vfb mpz_mid06 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz06b mpz_mid06 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz07 pz_hold vfb mpz_mid07 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz07b mpz_mid07 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz08 pz_hold vfb mpz_mid08 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz08b mpz_mid08 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz09 pz_hold vfb mpz_mid09 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz09b mpz_mid09 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz10 pz_hold vfb mpz_mid10 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz10b mpz_mid10 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz11 pz_hold vfb mpz_mid11 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz11b mpz_mid11 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz12 pz_hold vfb mpz_mid12 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz12b mpz_mid12 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz13 pz_hold vfb mpz_mid13 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz13b mpz_mid13 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz14 pz_hold vfb mpz_mid14 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz14b mpz_mid14 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz15 pz_hold vfb mpz_mid15 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz15b mpz_mid15 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz16 pz_hold vfb mpz_mid16 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz16b mpz_mid16 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz17 pz_hold vfb mpz_mid17 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz17b mpz_mid17 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz18 pz_hold vfb mpz_mid18 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz18b mpz_mid18 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz19 pz_hold vfb mpz_mid19 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz19b mpz_mid19 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz20 pz_hold vfb mpz_mid20 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz20b mpz_mid20 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz21 pz_hold vfb mpz_mid21 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz21b mpz_mid21 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz22 pz_hold vfb mpz_mid22 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz22b mpz_mid22 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz23 pz_hold vfb mpz_mid23 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz23b mpz_mid23 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz24 pz_hold vfb mpz_mid24 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz24b mpz_mid24 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz25 pz_hold vfb mpz_mid25 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz25b mpz_mid25 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz26 pz_hold vfb mpz_mid26 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz26b mpz_mid26 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz27 pz_hold vfb mpz_mid27 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz27b mpz_mid27 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz28 pz_hold vfb mpz_mid28 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz28b mpz_mid28 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz29 pz_hold vfb mpz_mid29 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz29b mpz_mid29 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz30 pz_hold vfb mpz_mid30 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz30b mpz_mid30 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz31 pz_hold vfb mpz_mid31 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz31b mpz_mid31 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz32 pz_hold vfb mpz_mid32 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz32b mpz_mid32 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz33 pz_hold vfb mpz_mid33 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz33b mpz_mid33 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz34 pz_hold vfb mpz_mid34 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz34b mpz_mid34 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz35 pz_hold vfb mpz_mid35 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz35b mpz_mid35 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz36 pz_hold vfb mpz_mid36 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz36b mpz_mid36 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz37 pz_hold vfb mpz_mid37 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz37b mpz_mid37 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz38 pz_hold vfb mpz_mid38 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz38b mpz_mid38 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz39 pz_hold vfb mpz_mid39 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz39b mpz_mid39 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz40 pz_hold vfb mpz_mid40 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz40b mpz_mid40 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz41 pz_hold vfb mpz_mid41 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz41b mpz_mid41 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz42 pz_hold vfb mpz_mid42 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz42b mpz_mid42 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz43 pz_hold vfb mpz_mid43 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz43b mpz_mid43 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz44 pz_hold vfb mpz_mid44 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz44b mpz_mid44 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz45 pz_hold vfb mpz_mid45 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz45b mpz_mid45 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz46 pz_hold vfb mpz_mid46 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz46b mpz_mid46 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz47 pz_hold vfb mpz_mid47 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz47b mpz_mid47 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz48 pz_hold vfb mpz_mid48 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz48b mpz_mid48 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz49 pz_hold vfb mpz_mid49 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz49b mpz_mid49 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz50 pz_hold vfb mpz_mid50 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_mpz50b mpz_mid50 vfb fb_hold 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load vped
vped_drain ped_drain 0 1.5
xload_ped ped_drain vped vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vbn) v(vbp) v(vcn) v(vcp) v(vsf) v(vota) v(vfb) v(vref) v(vped)
+ v(xbias.rsense) v(xbias.nsink) v(xbias.nbias) v(xbias.pbias) v(xbias.nfollow) v(xbias.fb_raw) v(xbias.ref_raw)
+ v(vdd_load) v(fold) v(psrc_drain) i(vdd_bias) i(vsink_meter) i(vncas_drain) i(vpcas_drain) i(vsf_drain) i(vtail_drain)
+ @m.xload_mf.msky130_fd_pr__nfet_01v8[id] @m.xload_ped.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xstart.msky130_fd_pr__nfet_01v8[id]

* Ramp the supply
echo "running the supply ramp to 80 us"
tran 10n 80u 0 20n
echo "ramp done"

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
meas tran i_mf find @m.xload_mf.msky130_fd_pr__nfet_01v8[id] at=80u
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
