* PMOS mirror bank on the GATE line

.subckt bgr_mirror VDD GATE EA EB OTOP IBIAS SENSE

* P1, P2, P3: lvt, because a regular pfet needs VSG of 1.26 V at slow_cold and leaves the
* amplifier no room below GATE. 320 um2 each keeps the ratio sigma near 1%.
* Every leg is a self-cascode. The wide upper device shares GATE and holds the lower one's drain
* about 0.13 V below VDD, so P1, P2 and P3 see the same VSD although EA, EB and OTOP sit far apart.
* As single devices their gds/I was 3.6%/V at P3's 0.40 V and 2.5%/V at P2's 0.81 V (slow_cold),
* at any L from 8 to 20 um, and the difference moved VREF by 5 mV per volt of supply.
xp1 p1_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp1_cascode EA GATE p1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ W/L 16 times P1's, leaves 0.27 V on P3's upper device at slow_cold
xp2 p2_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2_cascode EB GATE p2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp3 p3_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp3_cascode OTOP GATE p3_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* amplifier bias, 1 x I_u
xpb pb_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpb_cascode IBIAS GATE pb_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* start-up sense, I_u / 4
* A single device, because a self-cascode here made ngspice's dynamic gmin stepping fail in most
* operating points. It passes more than a self-cascode leg at the same GATE, so it is 6% narrower
* than a quarter of P1.
xps SENSE GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=8 ad=2.726 as=2.726 pd=19.38 ps=19.38

* C_GATE, 21 x 1.8 pF of MIM to VDD: with the amplifier's gm and the upper devices' gates (about
* 1.4 pF each) it sets the loop's unity-gain frequency, and tying it to VDD lets GATE follow
* supply steps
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

.ends bgr_mirror
