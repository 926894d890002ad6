* PMOS mirror bank on the GATE line

.subckt bgr_mirror VDD GATE EA EB OTOP IBIAS SENSE

* P1, P2, P3: lvt, because a regular pfet needs VSG of 1.26 V at slow_cold and leaves the
* amplifier no room below GATE. 320 um2 each keeps the ratio sigma near 1%, and L = 8 um keeps
* lambda small between EA/EB (near VBE) and OTOP (near 1.24 V). Saturation voltage about
* 0.12 V, against 0.38 V of headroom for P3 at 1.62 V.
xp1 EA GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2 EB GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp3 OTOP GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* amplifier bias, 1 x I_u
xpb IBIAS GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up sense, I_u / 4
xps SENSE GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* C_GATE, 25 x 1.8 pF of MIM to VDD: with the amplifier's gm it sets the loop's unity-gain
* frequency, and tying it to VDD lets GATE follow supply steps
xcg_0 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_1 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_2 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_3 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_4 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_5 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_6 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_7 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_8 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_9 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_10 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_11 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_12 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_13 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_14 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_15 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_16 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_17 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_18 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_19 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_20 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_21 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_22 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_23 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_24 VDD GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bgr_mirror
