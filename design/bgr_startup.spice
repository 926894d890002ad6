* start-up: pulls GATE low while the sensed core current is small

.subckt bgr_startup VDD VSS GATE SENSE

* sense diode, mirrors I_u / 4 into the decision node
xmsd SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm DECIDE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pull-up, always on: two devices in series, because the kit's longest bin is 20 um
xmup1 UP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmup2 DECIDE VSS UP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull-down on GATE, on while DECIDE is high. It sinks only about 15 uA, so GATE walks down at
* about 0.3 V/us and stops near its working point: held below 0.6 V at slow_cold, the amplifier's
* PMOS side collapses and the whole reference latches at GATE = 0.14 V and 0.4 mA.
xmpd GATE DECIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bgr_startup
