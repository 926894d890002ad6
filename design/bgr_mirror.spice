* PMOS mirror bank on the GATE line

.subckt bgr_mirror VDD VSS GATE EA EB OTOP IBIAS SENSE

* P1, P2, P3: lvt, because a regular pfet needs VSG of 1.26 V at slow_cold and leaves the
* amplifier no room below GATE. 320 um2 each keeps the ratio sigma near 1%.
* P1, P2 and the bias copy are self-cascodes. The wide upper device shares GATE and holds the
* lower one's drain about 0.13 to 0.21 V below VDD whatever EA and EB do. As single devices their
* gds/I was 3.6%/V at P3's 0.40 V and 2.5%/V at P2's 0.81 V (slow_cold), at any L from 8 to 20 um,
* and the difference moved VREF by 5 mV per volt of supply.
* P1 and P2 have two legs each, so Q1 and Q2 run at twice P3's current. The legs share their
* middle node.
xp1 p1_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp1_cascode EA GATE p1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ W/L 16 times P1's
xp1_2 p1_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp1_cascode_2 EA GATE p1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp2 p2_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2_cascode EB GATE p2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58
xp2_2 p2_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2_cascode_2 EB GATE p2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* P3, regulated cascode
* OTOP leaves P3 only 0.375 V at 1.62 V and 125 C. On GATE its upper device kept 0.17 V with a
* gds/I of 0.57/V, and PSRR fell to 34 dB there. The aux amplifier below drives the upper gate so
* that p3_drain sits on p2_drain, so P3's lower device sees P2's VSD at every corner and supply.
* P3 is 0.3% narrower than one leg of P2, because the self-cascode's lower VSD gave that much less
* current and the untrimmed Vref at code 16 was centred with it.
xp3 p3_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39.88 l=8 ad=11.57 as=11.57 pd=80.34 ps=80.34
xp3_cascode OTOP boost p3_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* amplifier bias, 1 x I_u
xpb pb_drain GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpb_cascode IBIAS GATE pb_drain VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=69.6 as=69.6 pd=480.58 ps=480.58

* aux amplifier tail
* The tail mirrors the amplifier's IBIAS diode (eight 10/20 units for I_u), so it takes I_u / 4 and
* starts with the legs. A bias branch of its own here made ngspice fall back to a transient op at
* slow_cold.
xaux_tail aux_common IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* aux pair and load
* Its inputs sit near VDD - 0.2 V, so the pair is NMOS, at W/L 0.4 for a large VGS. It is the
* thick-oxide nfet, whose higher VT holds aux_common low enough that the sensing device stays
* saturated with boost near GATE. As nfet_01v8 it kept 0.07 V of VDS at sf, -40 C, 1.62 V, the loop's
* gain fell to 7 dB and psrr read 43.2 dB. The drawing must give the pair the thick-oxide rules.
* Each side is two 4/20 in parallel, because its offset moves P3's lower drain against P2's: at one
* 4/16 a side it added 0.16% of sigma to the untrimmed Vref (make yield). The kit bins this device only
* to L = 20 um; with a series stack of 4/16 pairs one mismatch sample's chopped block run stopped with
* a timestep too small.
xaux_ref aux_mirror p2_drain aux_common VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux_ref_2 aux_mirror p2_drain aux_common VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux_sense boost p3_drain aux_common VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux_sense_2 boost p3_drain aux_common VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

xaux_diode aux_mirror aux_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ P2's density, so aux_mirror sits at GATE like boost and the pair is balanced
xaux_load boost aux_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
