* chop: chopped reference at the centre code against its two static phases
.include ../design/bgr_top.spice

* The transient starts from the mean of the two static points, with GATE set by .ic, so that
* the loop does not have to walk across 11 times the raw offset before the figures are taken.
.param chop_select=0 phase_select=0 gate_start=1.1
.param release=50n

* Microvolt figures: reltol 1e-3 would allow 1.2 mV at 1.2 V.
.option reltol=1e-4

vdd VDD 0 {vdd}

* digital inputs through 1 kOhm, 2 ns edges
.include ../build/clock.inc
bclock clock_drive 0 v=v(VDD)*v(clock_unit)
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

* Small-signal gain from EB - EA to the tap
* A current into EAS drops across the balancing resistor, which the loop sees as a change of
* EB - EA; the same current into EA shows what it does to Q1 alone. Both sources are 0 A at DC.
ibalanced 0 xtop.xcore.eas dc 0 ac 0
idirect 0 xtop.ea dc 0 ac 0

.ic v(xtop.gate)={gate_start}

.control
* static phase 1, then phase 2, reset held low
op
let vtap_phase0 = v(xtop.vtap)
let vref_phase0 = v(vref)
let difference_phase0 = v(xtop.eb) - v(xtop.ea)
let r1_phase0 = v(xtop.eb) - v(xtop.xcore.e2)
let gate_phase0 = v(xtop.gate)
print vtap_phase0 vref_phase0 difference_phase0 r1_phase0 gate_phase0
alter ibalanced acmag=1
ac lin 1 1 1
let balanced_tap_phase0 = real(v(xtop.vtap))
let balanced_drop_phase0 = real(v(xtop.xcore.eas) - v(xtop.ea))
print balanced_tap_phase0 balanced_drop_phase0
alter ibalanced acmag=0
alter idirect acmag=1
ac lin 1 1 1
let direct_tap_phase0 = real(v(xtop.vtap))
print direct_tap_phase0
alter idirect acmag=0

alterparam phase_select=1
reset
op
let vtap_phase1 = v(xtop.vtap)
let vref_phase1 = v(vref)
let difference_phase1 = v(xtop.eb) - v(xtop.ea)
let r1_phase1 = v(xtop.eb) - v(xtop.xcore.e2)
let gate_phase1 = v(xtop.gate)
print vtap_phase1 vref_phase1 difference_phase1 r1_phase1 gate_phase1
alter ibalanced acmag=1
ac lin 1 1 1
let balanced_tap_phase1 = real(v(xtop.vtap))
let balanced_drop_phase1 = real(v(xtop.xcore.eas) - v(xtop.ea))
print balanced_tap_phase1 balanced_drop_phase1
alter ibalanced acmag=0
alter idirect acmag=1
ac lin 1 1 1
let direct_tap_phase1 = real(v(xtop.vtap))
print direct_tap_phase1
alter idirect acmag=0

* chopping from the mean of the static points
let gate_mean = (op1.gate_phase0 + op2.gate_phase1) / 2
alterparam gate_start = $&gate_mean
alterparam phase_select=0
alterparam chop_select=1
reset
save v(vref) v(xtop.vtap) i(vdd) v(xtop.pi1) v(xtop.pi1b) v(xtop.pi2) v(xtop.pi2b) v(xtop.po1) v(xtop.po1b) v(xtop.po2) v(xtop.po2b) v(xtop.bypass_n)
tran 20n 78u 0 100n

* every time point, for the phases' edges
set wr_singlescale
set wr_vecnames
wrdata chop_wave.txt v(vref) v(xtop.vtap) i(vdd) v(xtop.pi1) v(xtop.pi1b) v(xtop.pi2) v(xtop.pi2b) v(xtop.po1) v(xtop.po1b) v(xtop.po2) v(xtop.po2b) v(xtop.bypass_n)
.endc
.end
