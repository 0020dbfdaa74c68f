* Charge channel

.include csa.spice
.include shaper.spice
.include bias.spice

.subckt channel in out tp0 tp1 test_in vdd_in vdd vss
xcsa in fb fb pz test_in vdd_in vdd vss vbp vcp vcn vbn vsf vfb vped csa
xshaper pz sum sum out vref vota tp0 tp1 vdd vss shaper
xbias vdd_in vdd vss vbp vcp vcn vbn vsf vfb vref vota vped bias

* wire loads between cells
cwire_pz pz vss 10f
cwire_out out vss 10f
cwire_vfb vfb vss 10f
cwire_vref vref vss 5f
.ends channel
