* bandgap core: pnp stacks, core resistors and input chopper

.subckt bgr_core VDD VSS EA EB OBOT INP INN PI1 PI1B PI2 PI2B

* Q1, 2 units: every unit is its own instance so that each draws its own mismatch
xq1_0 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, 16 units: 1:8 density ratio gives dVBE = VT ln 8, about 54 mV at 27 C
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

* Q3, 2 units, output branch
xq3_0 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_1 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Unit resistor R_U: res_high_po w=1.41 l=18, about 4.43 kOhm. The head (about 221 ohm) has no
* temperature coefficient, so R1, R2, Rs and the trim string use the same unit to keep one tc.

* R1, 4 units: 17.7 kOhm sets I = VT ln 8 / R1 = 3.03 uA at 27 C
xr1_0 EB R1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_1 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_2 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xr1_3 R1_3 E2 VSS sky130_fd_pr__res_high_po w=1.41 l=18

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

* Rs across Q3, 120 units: takes about 41% of the branch current, so Q3's current rises faster
* than PTAT and the zero-TC voltage comes down to the trim target near 1.202 V
xrs_0 E3 RS_1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_1 RS_1 RS_2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_2 RS_2 RS_3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_3 RS_3 RS_4 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_4 RS_4 RS_5 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_5 RS_5 RS_6 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_6 RS_6 RS_7 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_7 RS_7 RS_8 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_8 RS_8 RS_9 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_9 RS_9 RS_10 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_10 RS_10 RS_11 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_11 RS_11 RS_12 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_12 RS_12 RS_13 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_13 RS_13 RS_14 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_14 RS_14 RS_15 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_15 RS_15 RS_16 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_16 RS_16 RS_17 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_17 RS_17 RS_18 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_18 RS_18 RS_19 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_19 RS_19 RS_20 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_20 RS_20 RS_21 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_21 RS_21 RS_22 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_22 RS_22 RS_23 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_23 RS_23 RS_24 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_24 RS_24 RS_25 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_25 RS_25 RS_26 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_26 RS_26 RS_27 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_27 RS_27 RS_28 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_28 RS_28 RS_29 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_29 RS_29 RS_30 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_30 RS_30 RS_31 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_31 RS_31 RS_32 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_32 RS_32 RS_33 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_33 RS_33 RS_34 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_34 RS_34 RS_35 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_35 RS_35 RS_36 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_36 RS_36 RS_37 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_37 RS_37 RS_38 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_38 RS_38 RS_39 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_39 RS_39 RS_40 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_40 RS_40 RS_41 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_41 RS_41 RS_42 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_42 RS_42 RS_43 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_43 RS_43 RS_44 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_44 RS_44 RS_45 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_45 RS_45 RS_46 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_46 RS_46 RS_47 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_47 RS_47 RS_48 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_48 RS_48 RS_49 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_49 RS_49 RS_50 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_50 RS_50 RS_51 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_51 RS_51 RS_52 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_52 RS_52 RS_53 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_53 RS_53 RS_54 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_54 RS_54 RS_55 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_55 RS_55 RS_56 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_56 RS_56 RS_57 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_57 RS_57 RS_58 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_58 RS_58 RS_59 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_59 RS_59 RS_60 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_60 RS_60 RS_61 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_61 RS_61 RS_62 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_62 RS_62 RS_63 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_63 RS_63 RS_64 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_64 RS_64 RS_65 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_65 RS_65 RS_66 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_66 RS_66 RS_67 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_67 RS_67 RS_68 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_68 RS_68 RS_69 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_69 RS_69 RS_70 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_70 RS_70 RS_71 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_71 RS_71 RS_72 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_72 RS_72 RS_73 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_73 RS_73 RS_74 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_74 RS_74 RS_75 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_75 RS_75 RS_76 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_76 RS_76 RS_77 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_77 RS_77 RS_78 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_78 RS_78 RS_79 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_79 RS_79 RS_80 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_80 RS_80 RS_81 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_81 RS_81 RS_82 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_82 RS_82 RS_83 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_83 RS_83 RS_84 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_84 RS_84 RS_85 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_85 RS_85 RS_86 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_86 RS_86 RS_87 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_87 RS_87 RS_88 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_88 RS_88 RS_89 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_89 RS_89 RS_90 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_90 RS_90 RS_91 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_91 RS_91 RS_92 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_92 RS_92 RS_93 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_93 RS_93 RS_94 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_94 RS_94 RS_95 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_95 RS_95 RS_96 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_96 RS_96 RS_97 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_97 RS_97 RS_98 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_98 RS_98 RS_99 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_99 RS_99 RS_100 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_100 RS_100 RS_101 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_101 RS_101 RS_102 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_102 RS_102 RS_103 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_103 RS_103 RS_104 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_104 RS_104 RS_105 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_105 RS_105 RS_106 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_106 RS_106 RS_107 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_107 RS_107 RS_108 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_108 RS_108 RS_109 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_109 RS_109 RS_110 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_110 RS_110 RS_111 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_111 RS_111 RS_112 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_112 RS_112 RS_113 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_113 RS_113 RS_114 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_114 RS_114 RS_115 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_115 RS_115 RS_116 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_116 RS_116 RS_117 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_117 RS_117 RS_118 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_118 RS_118 RS_119 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrs_119 RS_119 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18

* Balancing resistor, 4 units, no DC current: EA then sees about the same source
* impedance as EB (R1 plus re) for the charge that the chopper switches inject
xrb_0 EA RB_1 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrb_1 RB_1 RB_2 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrb_2 RB_2 RB_3 VSS sky130_fd_pr__res_high_po w=1.41 l=18
xrb_3 RB_3 EAS VSS sky130_fd_pr__res_high_po w=1.41 l=18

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
