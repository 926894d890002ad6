* startup_margin: the start-up's decision at the working point, in both static phases
.include ../../design/bgr_top.spice

.param phase_select=0

vdd VDD 0 {vdd}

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
.option gminfactor=3

* A pull-down current of picoamps needs a tight current tolerance.
.option abstol=1e-15

.control
* xmsm1 to xmsm4 sink four times xmsd's current from DECIDE
let decide_mirror = 4
print decide_mirror

op
let vref_phase1 = v(vref)
let r1_phase1 = v(xtop.eb) - v(xtop.xcore.e2)
let decide_phase1 = v(xtop.xstart.decide)
let pull_down_phase1 = @m.xtop.xstart.xmpd.msky130_fd_pr__nfet_01v8[id]
let sense_phase1 = @m.xtop.xstart.xmsd.msky130_fd_pr__nfet_01v8[id]
let pull_up_phase1 = @r.xtop.xstart.xrup.rend1[i]
print vref_phase1 r1_phase1 decide_phase1 pull_down_phase1 sense_phase1 pull_up_phase1

alterparam phase_select=1
reset
op
let vref_phase2 = v(vref)
let r1_phase2 = v(xtop.eb) - v(xtop.xcore.e2)
let decide_phase2 = v(xtop.xstart.decide)
let pull_down_phase2 = @m.xtop.xstart.xmpd.msky130_fd_pr__nfet_01v8[id]
let sense_phase2 = @m.xtop.xstart.xmsd.msky130_fd_pr__nfet_01v8[id]
let pull_up_phase2 = @r.xtop.xstart.xrup.rend1[i]
print vref_phase2 r1_phase2 decide_phase2 pull_down_phase2 sense_phase2 pull_up_phase2
.endc
.end
