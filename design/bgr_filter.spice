* bgr_filter: RC output filter with start-up bypass
.subckt bgr_filter VDD VSS VTAP BYPASS_N VREF

* Series resistor
* The ngspice model of res_xhigh_po has no tc. Silicon has about -2.5e-3/K, which moves the
* corner from about 6 kHz at -40 C to 15 kHz at 125 C.
* One long unit, because the body's resistance turns negative beyond about 7 V per um of length:
* a chain of short units leaves inner nodes with no DC path but the units themselves, and ngspice
* found operating points and transients with those nodes at kV to GV.
xr VTAP VREF VSS sky130_fd_pr__res_xhigh_po w=0.69 l=253.6 $ 0.8 Mohm

* Shunt capacitor, bottom plate on VSS
xc0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF unit, four make 20 pF
xc1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Start-up bypass
xbypass VREF BYPASS_N VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to turn on from 0.8 V at slow_cold, minimum area for the least injection

.ends bgr_filter
