* bgr_amp: chopped folded-cascode error amplifier of the bandgap loop

.subckt bgr_amp VDD VSS INP INN GATE IBIAS PO1 PO1B PO2 PO2B

* nmos bias diode, 1 x I_u in
xbias1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ unit of I_u/8, W/L 0.5 keeps vdsat near 0.1 V
xbias2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbias8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail bias
xtail_sink1 tail_bias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two units, I_u/4
xtail_sink2 tail_bias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail_diode tail_bias tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ low density, vdsat 0.06 to 0.14 V

* tail, 1 x I_u
xtail1 common tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ four diode copies, 0.15 V margin at slow_cold
xtail2 common tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3 common tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4 common tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, n-well on the common source
xpair_p1 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 8 x 40/2 per side: IC about 0.45 at 1.5 uA, 640 um2 for matching, L = 2 against DIBL
xpair_p2 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p3 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p4 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p5 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p6 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p7 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_p8 fold_p INP common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n1 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n2 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n3 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n4 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n5 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n6 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n7 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpair_n8 fold_n INN common common sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, 3/4 x I_u each
* Every IBIAS unit is 10/20 for the sinks' flicker, which came second only to Q1's in the noise
* estimate. L = 20 um is the longest that the nfet_01v8 models bin.
xsink_p1 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ six units: half the tail plus about 0.6 uA per cascode branch
xsink_p2 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_p3 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_p4 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_p5 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_p6 fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n1 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n2 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n3 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n4 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n5 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_n6 fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output chopper
* Phase 1 routes the INP side to the diode-side cascode, so GATE rises with INP - INN.
xchop_n1 fold_p PO1 bottom_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum for charge injection, about 2 kOhm against 80 kOhm into the cascode
xchop_n2 fold_n PO1 bottom_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchop_n3 fold_p PO2 bottom_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchop_n4 fold_n PO2 bottom_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascodes
xcascode_na mirror cascode_n bottom_a VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ L = 8 for intrinsic gain, fold pole near 3 MHz at tt
xcascode_nb GATE cascode_n bottom_b VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascode bias
xcascode_n_source cascode_n tail_bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ tail diode copy, I_u/4
xcascode_n_diode cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=8 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ strong inversion, puts the fold nodes at 0.18 to 0.33 V

* pmos cascode bias
xcascode_p_sink1 cascode_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two units, I_u/4
xcascode_p_sink2 cascode_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_p_diode cascode_p cascode_p VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=8 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ load Vsd 0.12 V at slow_cold, 0.25 V at fast_hot

* pmos cascodes
* Regular-Vt devices here: the lvt loses most of its output resistance to DIBL below 0.3 V, and fast_hot leaves 0.45 V under GATE.
xcascode_pa mirror cascode_p top_a VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for low vdsat at fast_hot, L = 4 for gain
xcascode_pb GATE cascode_p top_b VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* load chopper
xchop_p1 load_1 PO1B top_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum lvt, about 10 kOhm against 90 kOhm into the cascode
xchop_p2 load_2 PO1B top_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchop_p3 load_1 PO2B top_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchop_p4 load_2 PO2B top_a VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load mirror
xload1 load_1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ regular Vt keeps the diode-side cascode saturated at fast_hot, 48/6 for flicker, mirror pole near 0.7 MHz
xload2 load_2 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

.ends bgr_amp
