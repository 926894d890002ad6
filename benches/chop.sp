* chop: chopped reference at the centre code against its two static phases
.include ../design/bgr_top.spice

* The transient starts from the mean of the two static points, with GATE set by .ic, so that
* the loop does not have to walk across 11 times the raw offset before the figures are taken.
.param chop_select=0 phase_select=0 gate_start=1.1
.param release=50n

vdd VDD 0 {vdd}

* digital inputs through 1 kOhm, 2 ns edges
vclock clock_drive 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclock clock_drive CLK 1k
vreset reset_drive 0 pwl(0 0 {release} 0 {release+2n} {vdd})
rreset reset_drive RST_N 1k
vchop chop_drive 0 {vdd*chop_select}
rchop chop_drive CHOP_EN 1k
vphase phase_drive 0 {vdd*phase_select}
rphase phase_drive PHASE 1k

* centre code 16
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
rtrim4 high_drive TRIM4 1k
rtrim3 low_drive TRIM3 1k
rtrim2 low_drive TRIM2 1k
rtrim1 low_drive TRIM1 1k
rtrim0 low_drive TRIM0 1k

xtop VDD 0 CLK RST_N CHOP_EN PHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top
cload VREF 0 2p

* res_xhigh_po's body overflows in the first Newton steps from zero, so the filter starts at 1.2 V
.nodeset v(vref)=1.2 v(xtop.vtap)=1.2

.ic v(xtop.gate)={gate_start}

.control
save v(vref) v(xtop.vtap) v(xtop.ea) v(xtop.eb) v(xtop.xcore.e2) v(xtop.xcore.e3) v(xtop.gate) v(xtop.pi1) i(vdd)

* static phase 1, then phase 2, reset held low
op
let vtap_phase0 = v(xtop.vtap)
let vref_phase0 = v(vref)
let difference_phase0 = v(xtop.eb) - v(xtop.ea)
let r1_phase0 = v(xtop.eb) - v(xtop.xcore.e2)
let output_phase0 = v(xtop.vtap) - v(xtop.xcore.e3)
let gate_phase0 = v(xtop.gate)
print vtap_phase0 vref_phase0 difference_phase0 r1_phase0 output_phase0 gate_phase0

alterparam phase_select=1
reset
op
let vtap_phase1 = v(xtop.vtap)
let vref_phase1 = v(vref)
let difference_phase1 = v(xtop.eb) - v(xtop.ea)
let r1_phase1 = v(xtop.eb) - v(xtop.xcore.e2)
let output_phase1 = v(xtop.vtap) - v(xtop.xcore.e3)
let gate_phase1 = v(xtop.gate)
print vtap_phase1 vref_phase1 difference_phase1 r1_phase1 output_phase1 gate_phase1

* chopping from the mean of the static points
let gate_mean = (op1.gate_phase0 + gate_phase1) / 2
alterparam gate_start = $&gate_mean
alterparam phase_select=0
alterparam chop_select=1
reset
tran 20n 100u 80u 100n

* the last ten chop periods, on an even 20 ns grid
set wr_singlescale
set wr_vecnames
linearize v(vref) v(xtop.vtap) v(xtop.ea) v(xtop.eb) v(xtop.pi1) i(vdd)
wrdata chop_wave.txt v(vref) v(xtop.vtap) v(xtop.ea) v(xtop.eb) v(xtop.pi1) i(vdd)
.endc
.end
