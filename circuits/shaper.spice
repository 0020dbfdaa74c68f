* Trimmed CR-RC shaper

.subckt shaper pz sum inn out vref vota tp0 tp1 vdd vss

* R1 C1 and R2 C2 set the peaking time. Each chain is one repeated unit, so
* the codes are exact ratios of 31, 22, 25 and 16 units for codes 0 to 3
* (1.41, 1, 1.14 and 0.73 of code 1). tp0 shorts the larger segment, so code 2
* falls between codes 1 and 0. The low-passive corners take code 0 and the
* high-passive corners code 3.

* R1, pz to sum
* 28.8 kOhm units, 633 kOhm at code 1 against C1 of 1.26 pF
xr1_01 pz r1_01 vss shaper_r1_unit
xr1_02 r1_01 r1_02 vss shaper_r1_unit
xr1_03 r1_02 r1_03 vss shaper_r1_unit
xr1_04 r1_03 r1_04 vss shaper_r1_unit
xr1_05 r1_04 r1_05 vss shaper_r1_unit
xr1_06 r1_05 r1_06 vss shaper_r1_unit
xr1_07 r1_06 r1_07 vss shaper_r1_unit
xr1_08 r1_07 r1_08 vss shaper_r1_unit
xr1_09 r1_08 r1_09 vss shaper_r1_unit
xr1_10 r1_09 r1_10 vss shaper_r1_unit
xr1_11 r1_10 r1_11 vss shaper_r1_unit
xr1_12 r1_11 r1_12 vss shaper_r1_unit
xr1_13 r1_12 r1_13 vss shaper_r1_unit
xr1_14 r1_13 r1_14 vss shaper_r1_unit
xr1_15 r1_14 r1_15 vss shaper_r1_unit
xr1_16 r1_15 r1_16 vss shaper_r1_unit

* R1 segment of six units, shorted by tp1
xr1_17 r1_16 r1_17 vss shaper_r1_unit
xr1_18 r1_17 r1_18 vss shaper_r1_unit
xr1_19 r1_18 r1_19 vss shaper_r1_unit
xr1_20 r1_19 r1_20 vss shaper_r1_unit
xr1_21 r1_20 r1_21 vss shaper_r1_unit
xr1_22 r1_21 r1_22 vss shaper_r1_unit

* R1 segment of nine units, shorted by tp0
xr1_23 r1_22 r1_23 vss shaper_r1_unit
xr1_24 r1_23 r1_24 vss shaper_r1_unit
xr1_25 r1_24 r1_25 vss shaper_r1_unit
xr1_26 r1_25 r1_26 vss shaper_r1_unit
xr1_27 r1_26 r1_27 vss shaper_r1_unit
xr1_28 r1_27 r1_28 vss shaper_r1_unit
xr1_29 r1_28 r1_29 vss shaper_r1_unit
xr1_30 r1_29 r1_30 vss shaper_r1_unit
xr1_31 r1_30 sum vss shaper_r1_unit

* R2, out to sum
* 120 kOhm units, 2.65 MOhm at code 1 against C2
xr2_01 out r2_01 vss shaper_r2_unit
xr2_02 r2_01 r2_02 vss shaper_r2_unit
xr2_03 r2_02 r2_03 vss shaper_r2_unit
xr2_04 r2_03 r2_04 vss shaper_r2_unit
xr2_05 r2_04 r2_05 vss shaper_r2_unit
xr2_06 r2_05 r2_06 vss shaper_r2_unit
xr2_07 r2_06 r2_07 vss shaper_r2_unit
xr2_08 r2_07 r2_08 vss shaper_r2_unit
xr2_09 r2_08 r2_09 vss shaper_r2_unit
xr2_10 r2_09 r2_10 vss shaper_r2_unit
xr2_11 r2_10 r2_11 vss shaper_r2_unit
xr2_12 r2_11 r2_12 vss shaper_r2_unit
xr2_13 r2_12 r2_13 vss shaper_r2_unit
xr2_14 r2_13 r2_14 vss shaper_r2_unit
xr2_15 r2_14 r2_15 vss shaper_r2_unit
xr2_16 r2_15 r2_16 vss shaper_r2_unit

* R2 segment of six units, shorted by tp1
xr2_17 r2_16 r2_17 vss shaper_r2_unit
xr2_18 r2_17 r2_18 vss shaper_r2_unit
xr2_19 r2_18 r2_19 vss shaper_r2_unit
xr2_20 r2_19 r2_20 vss shaper_r2_unit
xr2_21 r2_20 r2_21 vss shaper_r2_unit
xr2_22 r2_21 r2_22 vss shaper_r2_unit

* R2 segment of nine units, shorted by tp0
xr2_23 r2_22 r2_23 vss shaper_r2_unit
xr2_24 r2_23 r2_24 vss shaper_r2_unit
xr2_25 r2_24 r2_25 vss shaper_r2_unit
xr2_26 r2_25 r2_26 vss shaper_r2_unit
xr2_27 r2_26 r2_27 vss shaper_r2_unit
xr2_28 r2_27 r2_28 vss shaper_r2_unit
xr2_29 r2_28 r2_29 vss shaper_r2_unit
xr2_30 r2_29 r2_30 vss shaper_r2_unit
xr2_31 r2_30 sum vss shaper_r2_unit

* Tap switches
* The taps rest near vref, 0.70 to 0.97 V over the corners, where a lone NMOS
* is nearly off at 1.62 V. The PMOS carries the gate there. Worst on-resistance
* is 1.4 kOhm in R1 and 4.4 kOhm in R2 (ss_cold), under 1 % of the six-unit
* segments.
xs1_tp1n r1_16 tp1 r1_22 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_tp1p r1_16 tp1_b r1_22 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1_tp0n r1_22 tp0 sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_tp0p r1_22 tp0_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_tp1n r2_16 tp1 r2_22 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_tp1p r2_16 tp1_b r2_22 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_tp0n r2_22 tp0 sum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_tp0p r2_22 tp0_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch gate inverters
xinv0n tp0_b tp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p tp0_b tp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n tp1_b tp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p tp1_b tp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Feedback capacitor
* One 0.30 pF plate with its bottom plate on out. It gives about 52 mV/fC at
* tt with the drawn preamplifier.
xc2 sum out sky130_fd_pr__cap_mim_m3_1 w=12.0 l=12.0

* OTA
* The tail is 1.5 times the follower sink, about 3.1 uA at tt, which cuts the
* OTA's share of the peaking from about 0.12 us to 0.07 us. The slow corners
* have the least bias current, so this share widens the corner spread.
* out carries no load of its own beyond the next stage.
xtail tail vota vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref mirror vref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The loads are wide for a low Vdsat, so that out keeps its swing on the
* baseline that the leakage raises at ss, 1.62 V, low passives.
xload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends shaper

* Resistor units
.subckt shaper_r1_unit a b body
xr a b body sky130_fd_pr__res_high_po w=0.35 l=28.0
.ends shaper_r1_unit

.subckt shaper_r2_unit a b body
xr a b body sky130_fd_pr__res_high_po w=0.35 l=120.3
.ends shaper_r2_unit
