* bandgap core: pnp stacks, core resistors and input chopper

.subckt bgr_core VDD VSS EA EB OBOT INP INN PI1 PI1B PI2 PI2B

* Q1, 2 units: every unit is its own instance so that each draws its own mismatch
xq1_0 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 45 units: 1:22.5 density ratio gives dVBE = VT ln 22.5, about 80 mV at 27 C
xq2_0 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, 2 units, output branch
xq3_0 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_1 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Unit resistor R_U: res_high_po w=1.41 l=18, about 4.33 kOhm at 27 C. The head (about 221 ohm) has no
* temperature coefficient, so R1 and R2 use the same unit to keep one tc, and the trim steps keep
* its 5% share of head.

* R1, 3 units: 13.0 kOhm sets I = VT ln 22.5 / R1, about 6.2 uA at 27 C
xr1_0 EB R1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_1 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_2 R1_2 E2 VSS sky130_fd_pr__res_high_po w=1.41 l=18

* R2, 36 units: with the centre tap it lifts VBE3 to about 1.20 V at 27 C
xr2_0 OBOT R2_1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_3 R2_3 R2_4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_4 R2_4 R2_5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_5 R2_5 R2_6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_6 R2_6 R2_7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_7 R2_7 R2_8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_8 R2_8 R2_9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_9 R2_9 R2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_10 R2_10 R2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_11 R2_11 R2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_12 R2_12 R2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_13 R2_13 R2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_14 R2_14 R2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_15 R2_15 R2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_16 R2_16 R2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_17 R2_17 R2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_18 R2_18 R2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_19 R2_19 R2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_20 R2_20 R2_21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_21 R2_21 R2_22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_22 R2_22 R2_23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_23 R2_23 R2_24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_24 R2_24 R2_25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_25 R2_25 R2_26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_26 R2_26 R2_27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_27 R2_27 R2_28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_28 R2_28 R2_29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_29 R2_29 R2_30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_30 R2_30 R2_31 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_31 R2_31 R2_32 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_32 R2_32 R2_33 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_33 R2_33 R2_34 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_34 R2_34 R2_35 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr2_35 R2_35 E3 VSS sky130_fd_pr__res_high_po w=1.41 l=18

* Rs across Q3
* Long units (1.2% head against R_U's 5%) give Rs a tc 1.9e-5/K above R1's, which the length
* makes up: 76.4 um puts both ends of the box at the same voltage at tt. Draw each unit as one
* strip, because every drawn piece adds a head.
xrs_0 E3 RS_1 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4 $ about 530 kOhm takes about 41% of the branch current, so the zero-TC voltage sits at the trim target
xrs_1 RS_1 RS_2 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_2 RS_2 RS_3 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_3 RS_3 RS_4 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_4 RS_4 RS_5 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_5 RS_5 RS_6 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_6 RS_6 RS_7 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_7 RS_7 RS_8 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_8 RS_8 RS_9 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_9 RS_9 RS_10 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_10 RS_10 RS_11 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_11 RS_11 RS_12 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_12 RS_12 RS_13 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_13 RS_13 RS_14 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_14 RS_14 RS_15 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_15 RS_15 RS_16 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_16 RS_16 RS_17 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_17 RS_17 RS_18 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_18 RS_18 RS_19 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_19 RS_19 RS_20 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_20 RS_20 RS_21 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_21 RS_21 RS_22 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_22 RS_22 RS_23 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_23 RS_23 RS_24 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_24 RS_24 RS_25 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_25 RS_25 RS_26 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_26 RS_26 RS_27 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_27 RS_27 RS_28 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_28 RS_28 RS_29 VSS sky130_fd_pr__res_high_po w=1.41 l=76.4
xrs_29 RS_29 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76.4

* Balancing resistor
xrb EA EAS VSS sky130_fd_pr__res_high_po w=1.41 l=56.41 $ R1's value, no DC current, so EA sees EB's source impedance for the injected charge

* Input chopper. At slow_cold VBE is 0.85 V, so the lvt PMOS carries the signal (about 38 kOhm)
* and the lvt NMOS helps at the hot corners. Small devices keep the injected charge near 1 fC.
xsn1 EB PI1 INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 EB PI1B INP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 EAS PI1 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 EAS PI1B INN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 EAS PI2 INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 EAS PI2B INP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 EB PI2 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 EB PI2B INN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bgr_core
