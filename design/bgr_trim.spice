* bgr_trim: 5-bit trim string and tap selector
.subckt bgr_trim VDD VSS OTOP OBOT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTAP

* Trim string
* Each step is one res_high_po w=8.71 l=19.655, 763 ohm, with the head and the body of seventeen
* strings of three R_U (w=1.41 l=18) in parallel, 3/17 of R_U, for a step of 0.2% of 1.200 V. It
* keeps R_U's 5% share of head, so it keeps the tc of R2 and a fixed ratio to R1. A 5.73 um unit
* would carry 8% of head and tilt the curve at the end codes.
xr0 tap1 OBOT VSS sky130_fd_pr__res_high_po w=8.71 l=19.655 $ 763 ohm, 2.38 mV at 27 C
xr1 tap2 tap1 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr2 tap3 tap2 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr3 tap4 tap3 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr4 tap5 tap4 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr5 tap6 tap5 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr6 tap7 tap6 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr7 tap8 tap7 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr8 tap9 tap8 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr9 tap10 tap9 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr10 tap11 tap10 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr11 tap12 tap11 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr12 tap13 tap12 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr13 tap14 tap13 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr14 tap15 tap14 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr15 tap16 tap15 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr16 tap17 tap16 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr17 tap18 tap17 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr18 tap19 tap18 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr19 tap20 tap19 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr20 tap21 tap20 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr21 tap22 tap21 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr22 tap23 tap22 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr23 tap24 tap23 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr24 tap25 tap24 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr25 tap26 tap25 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr26 tap27 tap26 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr27 tap28 tap27 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr28 tap29 tap28 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr29 tap30 tap29 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655
xr30 OTOP tap30 VSS sky130_fd_pr__res_high_po w=8.71 l=19.655

* Selector tree, PMOS only
* The tree's n-well is tied to OTOP, apart from the inverters' well on VDD. Every diffusion
* then sits within 74 mV of its well at 27 C, so the junction leakage stays inside the string. On a
* VDD well the 124 diffusions add 0.4 nA to the current in R2 at 125 C and move VTAP by 66 uV.
* Level 0, TRIM0
xsw0_0 sel0_0 TRIM0 OBOT OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, 9 kohm at slow_cold and still on below 1 V at start-up
xsw0_1 sel0_0 trim0_b tap1 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_2 sel0_1 TRIM0 tap2 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_3 sel0_1 trim0_b tap3 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_4 sel0_2 TRIM0 tap4 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_5 sel0_2 trim0_b tap5 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_6 sel0_3 TRIM0 tap6 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_7 sel0_3 trim0_b tap7 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_8 sel0_4 TRIM0 tap8 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_9 sel0_4 trim0_b tap9 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_10 sel0_5 TRIM0 tap10 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_11 sel0_5 trim0_b tap11 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_12 sel0_6 TRIM0 tap12 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_13 sel0_6 trim0_b tap13 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_14 sel0_7 TRIM0 tap14 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_15 sel0_7 trim0_b tap15 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_16 sel0_8 TRIM0 tap16 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_17 sel0_8 trim0_b tap17 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_18 sel0_9 TRIM0 tap18 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_19 sel0_9 trim0_b tap19 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_20 sel0_10 TRIM0 tap20 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_21 sel0_10 trim0_b tap21 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_22 sel0_11 TRIM0 tap22 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_23 sel0_11 trim0_b tap23 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_24 sel0_12 TRIM0 tap24 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_25 sel0_12 trim0_b tap25 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_26 sel0_13 TRIM0 tap26 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_27 sel0_13 trim0_b tap27 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_28 sel0_14 TRIM0 tap28 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_29 sel0_14 trim0_b tap29 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_30 sel0_15 TRIM0 tap30 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw0_31 sel0_15 trim0_b OTOP OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Level 1, TRIM1
xsw1_0 sel1_0 TRIM1 sel0_0 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_1 sel1_0 trim1_b sel0_1 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_2 sel1_1 TRIM1 sel0_2 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_3 sel1_1 trim1_b sel0_3 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_4 sel1_2 TRIM1 sel0_4 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_5 sel1_2 trim1_b sel0_5 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_6 sel1_3 TRIM1 sel0_6 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_7 sel1_3 trim1_b sel0_7 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_8 sel1_4 TRIM1 sel0_8 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_9 sel1_4 trim1_b sel0_9 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_10 sel1_5 TRIM1 sel0_10 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_11 sel1_5 trim1_b sel0_11 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_12 sel1_6 TRIM1 sel0_12 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_13 sel1_6 trim1_b sel0_13 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_14 sel1_7 TRIM1 sel0_14 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1_15 sel1_7 trim1_b sel0_15 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Level 2, TRIM2
xsw2_0 sel2_0 TRIM2 sel1_0 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_1 sel2_0 trim2_b sel1_1 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_2 sel2_1 TRIM2 sel1_2 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_3 sel2_1 trim2_b sel1_3 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_4 sel2_2 TRIM2 sel1_4 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_5 sel2_2 trim2_b sel1_5 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_6 sel2_3 TRIM2 sel1_6 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2_7 sel2_3 trim2_b sel1_7 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Level 3, TRIM3
xsw3_0 sel3_0 TRIM3 sel2_0 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_1 sel3_0 trim3_b sel2_1 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_2 sel3_1 TRIM3 sel2_2 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3_3 sel3_1 trim3_b sel2_3 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Level 4, TRIM4
xsw4_0 VTAP TRIM4 sel3_0 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4_1 VTAP trim4_b sel3_1 OTOP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trim bit complements
xinvn0 trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static levels
xinvp0 trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bgr_trim
