* bgr_trim: 5-bit trim string and tap selector
.subckt bgr_trim VDD VSS OTOP OBOT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTAP

* Trim string
* Every step is six R_U in parallel, the unit of R1 and R2, so the step keeps the tc of R2
* and a fixed ratio to R1 at every process corner. A dedicated 740 ohm unit would be 2 um
* long with 30% of it in the head, which has no tc, and the trim would then tilt the curve
* by up to 4 ppm/K at the end codes.
xr0_0 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18 $ R_U, six in parallel give 740 ohm and 2.24 mV
xr0_1 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr0_2 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr0_3 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr0_4 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr0_5 tap1 OBOT VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr1_0 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_1 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_3 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_4 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_5 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr2_0 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_1 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_2 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_4 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_5 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr3_0 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr3_1 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr3_2 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr3_3 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr3_4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr3_5 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr4_0 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr4_1 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr4_2 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr4_3 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr4_4 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr4_5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr5_0 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr5_1 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr5_2 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr5_3 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr5_4 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr5_5 tap6 tap5 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr6_0 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr6_1 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr6_2 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr6_3 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr6_4 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr6_5 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr7_0 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr7_1 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr7_2 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr7_3 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr7_4 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr7_5 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr8_0 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr8_1 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr8_2 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr8_3 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr8_4 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr8_5 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr9_0 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr9_1 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr9_2 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr9_3 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr9_4 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr9_5 tap10 tap9 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr10_0 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr10_1 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr10_2 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr10_3 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr10_4 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr10_5 tap11 tap10 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr11_0 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr11_1 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr11_2 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr11_3 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr11_4 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr11_5 tap12 tap11 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr12_0 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr12_1 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr12_2 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr12_3 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr12_4 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr12_5 tap13 tap12 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr13_0 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr13_1 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr13_2 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr13_3 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr13_4 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr13_5 tap14 tap13 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr14_0 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr14_1 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr14_2 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr14_3 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr14_4 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr14_5 tap15 tap14 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr15_0 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr15_1 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr15_2 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr15_3 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr15_4 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr15_5 tap16 tap15 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr16_0 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr16_1 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr16_2 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr16_3 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr16_4 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr16_5 tap17 tap16 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr17_0 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr17_1 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr17_2 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr17_3 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr17_4 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr17_5 tap18 tap17 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr18_0 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr18_1 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr18_2 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr18_3 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr18_4 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr18_5 tap19 tap18 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr19_0 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr19_1 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr19_2 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr19_3 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr19_4 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr19_5 tap20 tap19 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr20_0 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr20_1 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr20_2 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr20_3 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr20_4 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr20_5 tap21 tap20 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr21_0 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr21_1 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr21_2 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr21_3 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr21_4 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr21_5 tap22 tap21 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr22_0 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr22_1 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr22_2 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr22_3 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr22_4 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr22_5 tap23 tap22 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr23_0 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr23_1 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr23_2 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr23_3 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr23_4 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr23_5 tap24 tap23 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr24_0 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr24_1 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr24_2 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr24_3 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr24_4 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr24_5 tap25 tap24 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr25_0 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr25_1 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr25_2 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr25_3 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr25_4 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr25_5 tap26 tap25 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr26_0 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr26_1 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr26_2 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr26_3 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr26_4 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr26_5 tap27 tap26 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr27_0 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr27_1 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr27_2 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr27_3 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr27_4 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr27_5 tap28 tap27 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr28_0 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr28_1 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr28_2 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr28_3 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr28_4 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr28_5 tap29 tap28 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr29_0 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr29_1 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr29_2 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr29_3 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr29_4 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr29_5 tap30 tap29 VSS sky130_fd_pr__res_high_po w=1.41 l=18

xr30_0 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr30_1 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr30_2 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr30_3 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr30_4 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr30_5 OTOP tap30 VSS sky130_fd_pr__res_high_po w=1.41 l=18

* Selector tree, PMOS only
* The tree's n-well is tied to OTOP, apart from the inverters' well on VDD. Every diffusion
* then sits within 70 mV of its well, so the junction leakage stays inside the string. On a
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
