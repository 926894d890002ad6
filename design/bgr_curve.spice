* curvature correction, on while CURVE_EN is high

.subckt bgr_curve VDD VSS GATE EA EB CURVE_EN

* enable inverter
xinv_p enable_n CURVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enable_n CURVE_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* R0 from EA and from EB, 1.47 Mohm each, adds VBE1 / R0 to the core current
* The gain of VBE in Vref must rise by about 8%, because a VT ln T correction alone costs VT of
* level for each unit of curvature it removes. Long narrow units carry about 1% of head, as Rs does.
xr0a_0 EA r0a_1 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_1 r0a_1 r0a_2 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_2 r0a_2 r0a_3 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_3 r0a_3 r0a_4 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_4 r0a_4 r0a_5 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_5 r0a_5 r0a_6 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_6 r0a_6 r0a_7 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_7 r0a_7 r0a_8 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_8 r0a_8 r0a_9 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_9 r0a_9 r0a_10 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_10 r0a_10 r0a_11 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_11 r0a_11 r0a_12 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_12 r0a_12 r0a_13 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_13 r0a_13 r0a_14 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0a_14 r0a_14 sink VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_0 EB r0b_1 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_1 r0b_1 r0b_2 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_2 r0b_2 r0b_3 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_3 r0b_3 r0b_4 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_4 r0b_4 r0b_5 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_5 r0b_5 r0b_6 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_6 r0b_6 r0b_7 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_7 r0b_7 r0b_8 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_8 r0b_8 r0b_9 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_9 r0b_9 r0b_10 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_10 r0b_10 r0b_11 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_11 r0b_11 r0b_12 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_12 r0b_12 r0b_13 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_13 r0b_13 r0b_14 VSS sky130_fd_pr__res_high_po w=0.35 l=98
xr0b_14 r0b_14 sink VSS sky130_fd_pr__res_high_po w=0.35 l=98

* R0's current, sensed by a flipped voltage follower
* A common gate alone, fed through R0 from EA, has a stable state with no current. Here the cascode
* carries I_u / 20 and its feedback device takes R0's current as well, so sink sits about 75 mV
* above VSS, the replica's VGS less the cascode's. Off, both gates are grounded and sink floats, so
* R0 only joins EA and EB, which the loop holds equal.
xfollower_feed follower_top GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ I_u / 20
xfollower_switch loop enable_n follower_top VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode loop bias sink VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedback sink loop VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloop_off loop enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, an eighth of its density
xreplica_feed replica_top GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_switch bias enable_n replica_top VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_off bias enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of R0's current and the cascode's, 8.5 times, into Qb
* The copy's own cascode holds its drain at sink, as dense as the follower's cascode, because with the
* drain at 1 V the copy followed the supply and moved Vref by 11 mV/V.
xcopy_cascode drain bias copy_middle VSS sky130_fd_pr__nfet_01v8 w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
xcopy_sink copy_middle loop VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_load drain drain VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy qb_emitter drain VDD VDD sky130_fd_pr__pfet_01v8 w=33.9 l=8 ad=9.83 as=9.83 pd=68.38 ps=68.38
xdrain_off drain CURVE_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Qb, one unit at about three times Q1's density
xqb VSS VSS qb_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rc from EA and from EB to Qb, 47 kohm each
* (VBE1 - VBEb) / Rc carries VT ln T with a gain of about two, because Q1's current is PTAT and
* Qb's is CTAT. Its sign adds the convex term that the VBE's own curvature lacks.
xrca EA join VSS sky130_fd_pr__res_high_po w=0.35 l=46.6
xrcb EB join VSS sky130_fd_pr__res_high_po w=0.35 l=46.6
xjoin join CURVE_EN qb_emitter VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.2 kohm at 0.77 V of VGS, slow_cold

.ends bgr_curve
