* psrr: supply to output gain at 1 Hz in both static phases
.include ../design/bgr_top.spice

.param phase_select=0

vdd VDD 0 dc {vdd} ac 1

rclock 0 CLK 1k
rreset 0 RST_N 1k
rchop 0 CHOP_EN 1k
vphase phase_drive 0 {vdd*phase_select}
rphase phase_drive PHASE 1k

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

* Dynamic gmin stepping in steps of 3 rather than 10. At ss, -40 C, 1.62 V with low passives the
* default steps lost static phase 1 and fell back to a transient op that had not settled.
.option gminfactor=3

.control
save v(vref) v(xtop.eb) v(xtop.xcore.e2)
op
let vref_phase0 = v(vref)
let r1_phase0 = v(xtop.eb) - v(xtop.xcore.e2)
print vref_phase0 r1_phase0
ac lin 1 1 1
let real_phase0 = real(v(vref))
let imaginary_phase0 = imag(v(vref))
print real_phase0 imaginary_phase0

alterparam phase_select=1
reset
op
let vref_phase1 = v(vref)
let r1_phase1 = v(xtop.eb) - v(xtop.xcore.e2)
print vref_phase1 r1_phase1
ac lin 1 1 1
let real_phase1 = real(v(vref))
let imaginary_phase1 = imag(v(vref))
print real_phase1 imaginary_phase1
.endc
.end
