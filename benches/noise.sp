* noise: output noise from 0.1 to 10 Hz in static phase 1, an estimate from .noise
.include ../design/bgr_top.spice

vdd VDD 0 dc {vdd} ac 1

rclock 0 CLK 1k
rreset 0 RST_N 1k
rchop 0 CHOP_EN 1k
rphase 0 PHASE 1k

* centre code 16
rtrim4 VDD TRIM4 1k
rtrim3 0 TRIM3 1k
rtrim2 0 TRIM2 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop VDD 0 CLK RST_N CHOP_EN PHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top
cload VREF 0 2p

* res_xhigh_po's body overflows in the first Newton steps from zero, so the filter starts at 1.2 V
.nodeset v(vref)=1.2 v(xtop.vtap)=1.2

.control
op
let vref_phase0 = v(vref)
let r1_phase0 = v(xtop.eb) - v(xtop.xcore.e2)
print vref_phase0 r1_phase0

* one summary point gives every device's integrated contribution, which the post sorts
noise v(vref) vdd dec 10 0.1 10 1
setplot noise2
set filetype=ascii
write noise_integrated.raw
.endc
.end
