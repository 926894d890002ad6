* ramp_phase2: supply ramp from 0 V in static phase 2, clock held, RST_N low
.include ../../design/bgr_top.spice

.param ramp=10u
vsupply VDD 0 pwl(0 0 {ramp} {vdd})

rclock 0 CLK 1k
rreset 0 RST_N 1k
rchop 0 CHOP_EN 1k
rphase VDD PHASE 1k
rcurve_en 0 CURVE_EN 1k

* centre code 16
rtrim4 VDD TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop VDD 0 CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top
cload VREF 0 2p

.tran 0.1u {ramp+300u} 0 1u uic
.meas tran vref_final avg v(vref) from={ramp+280u} to={ramp+300u}
.meas tran r1_final avg par('v(xtop.eb)-v(xtop.xcore.e2)') from={ramp+280u} to={ramp+300u}
.meas tran bypass_final avg par('v(xtop.vtap)-v(vref)') from={ramp+280u} to={ramp+300u}
.meas tran idd_final avg par('-i(vsupply)') from={ramp+280u} to={ramp+300u}
.end
