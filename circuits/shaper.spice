* Shaper with trimmed CR-RC feedback

.subckt shaper pz sum inn out vref vota tp0 tp1 vdd vss

* Every resistor piece is the same unit, heads included, so each trim step is
* an exact ratio of the whole. R1 C1 = R2 C2 is about 0.65 us, not the 1.02 us peaking
* time, because the closed-loop pole of the OTA and the rise of the preamplifier
* supply the rest.

* R1 base 0.76, pz to sum
xr1_01 pz r1_01 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_02 r1_01 r1_02 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_03 r1_02 r1_03 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_04 r1_03 r1_04 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_05 r1_04 r1_05 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_06 r1_05 r1_06 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_07 r1_06 r1_07 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_08 r1_07 r1_08 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_09 r1_08 r1_09 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_10 r1_09 r1_10 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit

* R1 segment 0.24, shorted by tp1
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_25 r1_24 r1_25 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit

* R1 segment 0.12, shorted by tp0
xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit
xr1_28 r1_27 sum vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ R1/25, one trim unit

* R2 base 0.76, out to sum
xr2_01 out r2_01 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_02 r2_01 r2_02 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_03 r2_02 r2_03 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_04 r2_03 r2_04 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_05 r2_04 r2_05 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_06 r2_05 r2_06 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_07 r2_06 r2_07 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_08 r2_07 r2_08 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_09 r2_08 r2_09 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_10 r2_09 r2_10 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit

* R2 segment 0.24, shorted by tp1
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit

* R2 segment 0.12, shorted by tp0
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit
xr2_28 r2_27 sum vss sky130_fd_pr__res_high_po w=0.35 l=80.0 $ R2/25, one trim unit

* Trim switches at the summing node
xs1_24 r1_19 tp1 r1_25 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 % of R1 when on at 1.62 V
xs1_12 r1_25 tp0 sum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 % of R1 when on at 1.62 V
xs2_24 r2_19 tp1 r2_25 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 % of R2 when on at 1.62 V
xs2_12 r2_25 tp0 sum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.6 % of R2 when on at 1.62 V

* Feedback and load capacitors
xc2 sum out sky130_fd_pr__cap_mim_m3_1 w=12.50 l=12.50 $ 48 mV/fC at the channel peak, bottom plate on out
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ limits the OTA noise bandwidth to about 2 MHz

* OTA
xtail tail vota vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the bias device, 2 uA
xin out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for gm, keeps the tail above 0.3 V
xref mirror vref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xin
xload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm for low noise, mirror node near out
xout out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xload

.ends shaper
