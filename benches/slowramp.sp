* slowramp: 1 ms supply ramp from 0 V, clock held and RST_N low
.include ../design/bgr_top.spice

* The generator stays in reset with CHOP_EN low, so the chopper is static in phase 1 and the
* filter bypassed: the figure is phase 1's Vref, not a chopped average.
vsupply VDD 0 pwl(0 0 1m {vdd})

rclock 0 CLK 1k
rreset 0 RST_N 1k
rchop 0 CHOP_EN 1k
rphase 0 PHASE 1k
rcurve_en 0 CURVE_EN 1k

* centre code 16
rtrim4 VDD TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop VDD 0 CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top
cload VREF 0 2p

.tran 1u 1.2m 0 2u uic
.meas tran vref_final avg v(vref) from=1.15m to=1.2m
.meas tran r1_final avg par('v(xtop.eb)-v(xtop.xcore.e2)') from=1.15m to=1.2m
.meas tran bypass_final avg par('v(xtop.vtap)-v(vref)') from=1.15m to=1.2m
.end
