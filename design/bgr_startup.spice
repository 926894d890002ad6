* start-up: pulls GATE low while the sensed core current is small, lends the amplifier bias until it
* nears its working value, and pulls GATE up while it is far too large

.subckt bgr_startup VDD VSS GATE SENSE IBIAS

* sense diode, and four copies that sink the sensed I_u / 4 four times from DECIDE
xmsd SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm1 DECIDE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm2 DECIDE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm3 DECIDE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsm4 DECIDE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Weak pull-up, always on. A resistor tracks the core's R and follows the supply only linearly, so
* the sunk current stays 4.0 to 7.6 times its current over the corners (a pfet pair spread 6.5x).
* The ngspice model of res_xhigh_po has no tc. Silicon's -2.5e-3/K adds margin when cold and
* raises the threshold when hot, both in the safe direction.
xrup VDD DECIDE VSS sky130_fd_pr__res_xhigh_po w=0.35 l=430  $ 3.2 Mohm at tt

* Pull-down on GATE, on while DECIDE is high. It sinks only about 15 uA, so GATE walks down at
* about 0.3 V/us and stops near its working point rather than in the over-current region below.
xmpd GATE DECIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Amplifier bias assist
* The amplifier's bias is a copy of the core current, so between the pull-down's release and the
* working point it pulls GATE with a fraction of a microamp. A follower from ASSIST adds current into
* IBIAS, about 1 uA at ff, 125 C, 1.62 V and 2 uA at 1.98 V, which falls as one more sensed I_u / 4
* pulls ASSIST down against a 2.7 Mohm pull-up, and stops well below the working point.
* Its leakage reaches only the amplifier's bias, so unlike the pull-down it needs no margin for Vref.
* An inverter driving a pfet switch here left the trim bench's cold operating points without a Newton
* solution in two mismatch samples, so the assist stays a follower.
xassist_sink ASSIST SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xassist_pull_up VDD ASSIST VSS sky130_fd_pr__res_xhigh_po w=0.35 l=365  $ 2.7 Mohm at tt
xassist_follower VDD ASSIST IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Over-current guard
* Below about 0.5 V on GATE at 1.62 V and cold, I_u runs to 40 to 200 uA, the amplifier's tail and
* PMOS side run out of headroom while its IBIAS sinks keep growing, and it pulls GATE further down.
* The guard compares I_u / 64 with a pull-up of two long pfets, so it trips at about 10 uA at
* slow_cold and 30 uA at fast_hot and stays off with 2.5x margin at every working point. It costs
* I_u / 64 while the reference runs.
xmgs1 GUARD SENSE GS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series: 1/16 of one xmsm
xmgs2 GS1 SENSE GS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs3 GS2 SENSE GS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgs4 GS3 SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgu1 GUP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgu2 GUARD VSS GUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu GATE GUARD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 45 uA at ss, -40 C, four times the amplifier's worst pull-down

.ends bgr_startup
