* startup: 10 us supply ramp from 0 V with the clock running
.include ../design/bgr_top.spice

* RST_N rises 50 us after VDD settles, the latest time that the datasheet allows. The case
* configuration tests/cases/settle_release.toml also raises it at the ramp's end, the earliest.
.param ramp=10u release=60u stop=210u
.csparam stop={stop}

* Microvolt settling: reltol 1e-3 would allow 1.2 mV at 1.2 V.
.option reltol=1e-4

vsupply VDD 0 pwl(0 0 {ramp} {vdd})

* Digital inputs follow the supply they come from, through 1 kOhm with 2 ns edges.
.include ../build/clock.inc
bclock clock_drive 0 v=v(VDD)*v(clock_unit)
rclock clock_drive CLK 1k
vreset_unit reset_unit 0 pwl(0 0 {release} 0 {release+2n} 1)
breset reset_drive 0 v=v(VDD)*v(reset_unit)
rreset reset_drive RST_N 1k
rchop VDD CHOP_EN 1k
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

.control
save v(vref) v(xtop.eb) v(xtop.xcore.e2) v(xtop.pi1) v(rst_n) v(xtop.bypass_n)
* 200 us is the limit, and the last 10 us of the 210 us give the final value
tran 20n $&stop 0 100n uic
set wr_singlescale
set wr_vecnames
let r1 = v(xtop.eb) - v(xtop.xcore.e2)
wrdata startup_wave.txt v(vref) r1 v(xtop.pi1) v(rst_n) v(xtop.bypass_n)
.endc
.end
