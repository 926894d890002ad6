* bgr_filter: RC output filter with start-up bypass
.subckt bgr_filter VDD VSS VTAP BYPASS_N VREF

* Series resistor
* The ngspice model of res_xhigh_po has no tc. Silicon has about -2.5e-3/K, which moves the
* corner from about 6 kHz at -40 C to 15 kHz at 125 C.
* Its behavioural body turns negative above about 220 V a unit, and a Newton run from zero can
* leave this floating island at hundreds of kV. Benches put a nodeset of 1.2 V on VTAP and VREF.
xr0 VTAP mid1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7 $ 100 kohm unit, eight make 0.8 Mohm
xr1 mid1 mid2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr2 mid2 mid3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr3 mid3 mid4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr4 mid4 mid5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr5 mid5 mid6 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr6 mid6 mid7 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7
xr7 mid7 VREF VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7

* Shunt capacitor, bottom plate on VSS
xc0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, four make 20 pF
xc1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Start-up bypass
xbypass VREF BYPASS_N VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to turn on from 0.8 V at slow_cold, minimum area for the least injection

.ends bgr_filter
