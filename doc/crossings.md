# Crossings, margins and the late reset

The three sign-off corners move process, temperature, supply and the passives together: slow_cold is ss,
-40 C, 1.62 V with res and cap high, and fast_hot is ff, 125 C, 1.98 V with res and cap low. The
specification's ranges allow other combinations, so we run each block's shortest bench at six of them,
outside CI. This page also records the start-up's margin, the start-up with RST_N released at the
earliest and latest times, the routes between the core and the other blocks, and the late reset over the
mismatch samples.

Unless a section names another run, every figure here comes from `make crossings` on commit 5fd9cde, with
the core extracted from its layout and the other blocks as schematic, as the models configuration
simulates them.

## Crossings

`make crossings` runs every bench below at every crossing, one run at a time on one core, with the case
configuration tests/cases/crossings.toml, and the psrr bench at codes 0, 16 and 31. Each run leaves its deck,
log and table in build/crossings/CROSSING/BENCH. One crossing took about 15 minutes on one core while other
simulations share the machine; we ran the six side by side (`make crossings CROSSINGS=NAME`).

| Crossing | Process | Temperature | Supply | Res and cap | What it stresses |
|---|---|---|---|---|---|
| slow_cold_rc_low | ss | -40 C | 1.62 V | low | the amplifier's input common mode and tail at their tightest, with the most core current and the least C_GATE |
| fast_hot_low_supply | ff | 125 C | 1.62 V | typical | fast and hot devices at the low supply, which leave P3 0.375 V of headroom |
| fast_hot_rc_high | ff | 125 C | 1.98 V | high | the most leakage against the smallest core current and the largest filter resistor |
| slow_hot_rc_low | ss | 125 C | 1.62 V | low | the largest PTAT current at the lowest mobility, which leaves P3 and the output branch the least headroom |
| fast_cold_high_supply_rc_high | ff | -40 C | 1.98 V | high | the least sensed core current against the start-up's pull-up at its highest supply |
| sf_cold_low_supply_rc_high | sf | -40 C | 1.62 V | high | slow NMOS and fast PMOS, cold at the low supply, where a plain operating point found a false state of the filter |

The whole circuit is the testbench for every block, so each block is covered by the shortest bench that
depends on it.

| Block | Bench | What shows the block working |
|---|---|---|
| bgr_core | psrr | Vref and the drop on R1 in both static phases |
| bgr_mirror | psrr, stability | DC PSRR, which falls as soon as a leg loses its output resistance; the cascode loop's phase margin |
| bgr_amp | stability | loop gain, unity-gain frequency and phase margin in both static phases |
| bgr_startup | slowramp, startup_margin | the core's current (r1_ratio) and Vref after a 1 ms ramp from 0 V; the decision's margin at the working point |
| bgr_trim | trim | code, step and range at 27 C and 1.8 V, box and error over -40 to 125 C and 1.62 to 1.98 V |
| bgr_filter | chop | ripple at VREF with the bypass open, chopped Vref against the static one |
| chopgen | chop | PI1 every 2 us, dead time and output lag (and, in the 78 us chop runs of the table below, the bypass release) |

The trim bench sets its own temperatures and supplies, so only a crossing's process and passives reach
it, and crossings with the same process and passives give the same trim run.

| Figure | Limit | slow_cold_rc_low | fast_hot_low_supply | fast_hot_rc_high | slow_hot_rc_low | fast_cold_high_supply_rc_high | sf_cold_low_supply_rc_high |
|---|---|---|---|---|---|---|---|
| Vref, static phase 1 (psrr) | 1.164 to 1.236 V | 1.1975 V | 1.1972 V | 1.1976 V | 1.1990 V | 1.1968 V | 1.1950 V |
| dc_db at codes 0, 16, 31 (psrr) | at least 45 dB | 73.7, 73.1, 72.6 | 82.6, 74.9, 64.5 | 95.8, 95.1, 94.5 | 80.7, 80.1, 79.2 | 83.2, 82.6, 82.1 | 72.2, 71.6, 71.1 |
| pm_deg, unity gain (stability) | at least 45 deg | 83.6, 61.5 kHz | 83.3, 64.6 kHz | 83.0, 57.6 kHz | 83.1, 81.2 kHz | 84.0, 44.2 kHz | 84.5, 44.6 kHz |
| cascode_pm_deg, unity gain, loop gain (stability) | at least 45 deg | 78.1, 543 kHz, 47.5 dB | 78.5, 399 kHz, 41.0 dB | 77.7, 397 kHz, 41.6 dB | 78.9, 439 kHz, 44.0 dB | 77.3, 469 kHz, 51.7 dB | 78.2, 441 kHz, 44.7 dB |
| vref_v, r1_ratio (slowramp) | 1.164 to 1.236 V | 1.1975 V, 1.012 | 1.1972 V, 1.015 | 1.1976 V, 1.015 | 1.1990 V, 1.016 | 1.1968 V, 1.012 | 1.1950 V, 1.012 |
| margin_ratio (startup_margin) | at least 3 | 4.79 | 7.59 | 6.28 | 7.60 | 4.00 | 4.80 |
| box_ppm (trim) | at most 50 ppm/C | 32.0 | 30.6 | 30.4 | 32.0 | 30.4 | 35.7 |
| err_pct, code (trim) | at most 1.0% | 0.31%, 16 | 0.31%, 16 | 0.27%, 16 | 0.31%, 16 | 0.27%, 16 | 0.33%, 17 |
| production_err_pct, code (trim) | at most 1.0% | 0.31%, 16 | 0.31%, 16 | 0.27%, 16 | 0.31%, 16 | 0.27%, 16 | 0.33%, 17 |
| curve_box_ppm (trim) | at most 10 ppm/C, at tt | **10.8** | **10.9** | **11.3** | **10.8** | **11.3** | 5.6 |
| curve_err_pct, code (trim) | at most 0.5% | 0.36%, 16 | 0.20%, 16 | 0.28%, 16 | 0.36%, 16 | 0.28%, 16 | 0.22%, 17 |
| curve_production_err_pct, code (trim) | at most 0.5% | 0.36%, 16 | 0.20%, 16 | 0.15%, 15 | 0.36%, 16 | 0.15%, 15 | 0.23%, 16 |
| ripple_mvpp (chop) | at most 1 mV | 3.7 uV | 6.7 uV | 4.9 uV | 8.7 uV | 15.1 uV | 32.0 uV |
| vref_v (chop) | 1.164 to 1.236 V | 1.1978 V | 1.1973 V | 1.1976 V | 1.1991 V | 1.1971 V | 1.1955 V |
| dc_gap_mv (chop) | at most 1.2 mV | 0.38 | 0.11 | 0.056 | 0.052 | 0.36 | 0.55 |
| offset_uv (chop) | at most 200 uV | 62.7 | 32.9 | 26.1 | 15.1 | 71.8 | 93.8 |
| idd_ua (chop) | at most 60 uA (at most 30 uA at tt, the project's own) | 26.8 | **35.3** | **31.6** | **41.6** | 20.3 | 20.1 |
| dead time, output lag (chop) | | 2.26 ns, 0.28 ns | 1.50 ns, 0.17 ns | 1.09 ns, 0.13 ns | 2.07 ns, 0.24 ns | 0.95 ns, 0.12 ns | 2.09 ns, 0.22 ns |

The specification binds DC PSRR at the slow corner, 1.62 V and -40 C only. The other rows bind at every
corner or at typical alone (supply current, the chopped-to-static gap and the box), and we hold the
specification's rows to the same limits here; every one of them is met at every crossing, and every static
point of these runs was found from scratch, none solved again from the other phase. Two of the project's
own rows bind at tt alone and are printed in bold where a crossing exceeds them: the box with the curvature
correction on (10.8 to 11.3 ppm/C at five crossings, as at the fast_hot sign-off corner) and the supply-current
target of 30 uA, which the hot crossings pass as the PTAT current grows. signoff sim judges every row at
the corner it runs, so `make crossings` names those trim and chop runs as missed and exits 1; they are
recorded misses, not faults of the design.

Before the aux pair of the cascode loop became a thick-oxide device (commit 32bef66), the run of the
commit before it read psrr_dc 44.3, 43.8 and 43.2 dB at sf_cold_low_supply_rc_high, with the cascode loop
at 7.0 dB of gain (doc/failures.md, Crossings).

## Supply rejection at 125 C and 1.62 V

Before the change below, psrr_dc read 34.0 dB at fast_hot_low_supply and 34.5 dB at slow_hot_rc_low, against
57.8 dB at slow_cold. OTOP sits at the top of the trim string, near 1.245 V whatever the code (the tap
moves, not the top), so P3's leg has 0.375 V at 1.62 V and 125 C. As a self-cascode its lower device sat at
0.21 V (gds/I 1.17/V) and its upper device at 0.17 V (gds/I 0.57/V), so the leg's output conductance was
0.044/V of its current against 0.006/V in P2's leg, whose upper device has 0.9 V. The difference, times
about 0.5 V at VREF, is the measured 0.0199 V/V. A fix that equalises the legs' VSD with strings of R_U
under P1 and P2 (65 to 73.5 dB, doc/failures.md) rests on a cancellation that moves with the code and the
temperature, so we looked for one that gives P3's leg its own output resistance. Each attempt is a scratch
copy judged by the psrr bench.

| Attempt | Change | psrr_dc |
|---|---|---|
| 1 | every leg's lower device 80/4 and upper device 480/1.5 (the same gate areas at four times the W/L) | 40.6 dB at fast_hot_low_supply; 48.9 dB at slow_cold, from 57.8 |
| 2 | every leg as an lvt 80/4 under a regular-Vt pfet 480/4 on a cascode gate of its own, biased by a replica branch | 52.4 dB at fast_hot_low_supply, 75.2 dB at slow_cold; Vref at tt moved by +1.6 mV |
| 3 | P3 as a regulated cascode: an NMOS-input amplifier holds P3's lower drain on P2's by driving P3's upper gate, its tail a device of its own | no operating point at slow_cold (transient fallback) |
| 4 | attempt 3 with the amplifier's tail mirrored from the amplifier's IBIAS diode, so it starts with the legs | 73.9 dB at fast_hot_low_supply, 91.3 dB at tt, 80.8 dB at slow_cold |

Attempt 4 is the design. P3's lower device now sees P2's VSD at every corner, supply and code, so the
rejection rests on the cascode loop's gain (41 to 52 dB at the crossings above, since its aux pair became
a thick-oxide device) and not on a match of two drain voltages. P3 is
0.3% narrower than P2 (39.88/8), because the self-cascode's lower VSD had given 0.3% less current and the
untrimmed Vref at code 16 was centred with it. The cascode loop has its own row, cascode_phase_margin, in
signoff/bandgap.toml, read by the stability bench with the loop broken at P3's upper gate.

On the design of commit 28d899a, over 20 mismatch samples at 125 C and 1.62 V, `signoff sim tests/cases/crossings.toml psrr --corner
fast_hot_low_supply --samples 20 -j 2` reads 60.4 to 112.1 dB (73.9 dB nominal), and the same at
slow_hot_rc_low reads 59.1 dB in its worst sample (7). Each static phase alone reads down to 47.3 dB in a
sample at fast_hot_low_supply, because its raw offset times the tap's gain moves with the supply, but the
two phases' gains cancel in the mean that chopping gives.

## The start-up's margin

The start-up releases GATE once the sensed core current outweighs its pull-up. At ff, -40 C, 1.98 V with
high passives the former pfet pull-up sourced 478 nA against the sensed 540 nA, so the decision sat just
below the working point, and in mismatch draws the pull-down leaked into GATE after the output chopper. The
decision now sinks four copies of the sensed I_u / 4 against a 3.2 MOhm res_xhigh_po pull-up, whose current
follows the core's resistor corner and moves only linearly with the supply. The over-current guard is
unchanged. `make startup_margin` runs tests/cases/startup_margin.toml over 20 samples at that point:

| Figure | Former pfet pull-up (bd515d4), worst and range | Resistor pull-up (32bef66), worst and range |
|---|---|---|
| margin_ratio (four copies of the sensed current over the pull-up's, worse phase) | 1.065 (sample 1), 1.065 to 1.136 | 3.813 (sample 6), 3.813 to 4.081 |
| pull_down_pa | 1029 pA (sample 4, phase 1) | 0.0014 pA |
| decide_mv | 449 mV (sample 4) | 18.1 mV, 16.2 to 18.1 mV |

Sample 4's phase 1 Vref moved by -0.475 mV once its 1.03 nA of pull-down was gone, and every other sample by
37 uV or less. These seeds did not reproduce the draw of 21.7 nA that first showed the fault. At the hot
corners the pull-down's current is the off leakage of its nfet, 8 to 25 pA. The margin reads 5.43 at tt, 4.84
at slow_cold and 6.23 at fast_hot (commit 32bef66), and the crossings' row above. With the 10 us ramp the start-up now lets
go during the ramp at the hot corners (6 to 7% of the final current) and the amplifier, with the bias that
the start-up lends it, brings the core the rest of the way (next section). Two other forms were tried first
and are recorded in doc/failures.md. With that bias assist in the start-up (commit 5fd9cde), `make
startup_margin` reads 3.796 (sample 8) to 4.099, DECIDE at most 18.5 mV and the pull-down at most
0.0017 pA.

## Start-up with early and late release

RST_N may rise at any time from the end of the supply ramp to 50 us after it, and the bypass opens 63.5 us
after RST_N. The startup bench of CI raises it at the latest time. `make settle_release` runs the same
deck with RST_N at the ramp's end and 50 us after it, at the sign-off corners, the crossings, and ff,
125 C, 1.62 V with high passives (tests/cases/settle_release.toml). The two cases at ff and 125 C with high
passives run for 420 us, so that a settling time past the limit is read rather than cut off, and the
others for 210 us. Every figure is settle_us, the time after which each chop-period mean of VREF stays
within 0.1% of its final value, from the run on commit 5fd9cde.

| Corner | RST_N at the ramp's end | RST_N 50 us after it |
|---|---|---|
| tt | 55.2 us | 55.7 us |
| slow_cold | 72.7 us | 74.4 us |
| fast_hot | 51.3 us | 50.6 us |
| slow_cold_rc_low | 51.8 us | 53.9 us |
| fast_hot_low_supply | 69.9 us | 67.9 us |
| fast_hot_rc_high | 73.0 us | 71.8 us |
| fast_hot_low_supply_rc_high (ff, 125 C, 1.62 V, res and cap high) | 109.1 us | 80.0 us |
| slow_hot_rc_low | 53.6 us | 52.9 us |
| fast_cold_high_supply_rc_high | 65.3 us | 67.2 us |
| sf_cold_low_supply_rc_high | 74.1 us | 75.7 us |

Every case settles within the specification's 200 us. Elsewhere the core reaches its working point before
the bypass opens, and the release time moves the figure by at most 2.1 us. At ff, 125 C, 1.62 V with high
passives and RST_N at the ramp's end, the bypass opens while VTAP is still rising, and VREF takes the rest
through the filter: 109.1 us, the largest figure.

## Routes between the core and the other blocks

The core is drawn and extracted, but the amplifier, mirror, trim and generator are not, so the routes from
the core's bus to them are estimates in design/bgr_top.spice. We placed the amplifier under the input
chopper, the generator to its left, the mirror to its right with the trim below it, and the filter and
C_GATE below that row. Each route is given 0.15 fF/um of metal 2 to VSS. The inputs are balanced and
shielded, so the estimates are capacitance to ground and not coupling.

| Net | Route | Length | Load |
|---|---|---|---|
| INP, INN | from the chopper's tracks straight down to the pair's gates | 50 um each, matched | 7.5 fF each |
| PI1, PI1B, PI2, PI2B | from the generator along the channel under the core to the left ends of the phase tracks | 60 um each | 9 fF each |
| EA, EB | from the EA track near x 150 um and the right end of the EB track to P1 and P2 | 80 um each | 12 fF each |
| OBOT | along the channel, then down between the amplifier and the mirror to the bottom of the trim string | 140 um | 21 fF |

With the loads, the chop bench at tt read 15.0 uV of offset, a 0.0019 mV gap and 6.7 uVpp of ripple, against
16.0 uV, 0.0087 mV and 6.7 uVpp without them (single runs on commit bd515d4 with the loads added).

`make coupling_stress` plants 2 fF from PI1 to INP, then 2 fF from PO1 to the folding node fold_p, and runs
the chop bench at tt over the 20 samples each time. Each case configuration includes signoff/bandgap.toml
and adds the capacitor on the flattened nodes through a [spice] include, so the product's netlist has no
switch. The row chopped_matches_dc_mismatch there holds every sample's gap to 1.2 mV. These runs were made
on commit 32bef66, three cores a case; the shift is the chopped Vref against the chop bench's run at tt
without the planted capacitor (1.20322 V).

| Case | offset_uv (at most 200 uV) | dc_gap_mv (at most 1.2 mV) | Shift of the chopped Vref |
|---|---|---|---|
| PI1 to INP, nominal | 39.7 | 0.454 | -0.56 mV |
| PI1 to INP, 20 samples | 2.7 to 75.3 (sample 1) | 0.248 to 0.666 (sample 1) | |
| PO1 to fold_p, nominal | 151.2 | 1.118 | +0.99 mV |
| PO1 to fold_p, 20 samples | 109.2 to 192.4 (sample 20) | **0.867 to 1.340 (sample 17), 6 missed** | |

On the design before the noise change (commit bd515d4) the same cases moved the chopped Vref by -1.20 and
+1.25 mV and missed chopped_matches_dc already at nominal. With Q2 at 45 units and the tap's gain down from
10.4 to 8.7, PI1's coupling to INP now costs about 0.28 mV a femtofarad and passes in every sample, while
PO1's coupling to the folding node costs about 0.5 mV a femtofarad and misses in 6 of 20 samples. So the folding node binds first, and the level must keep each phase's
unbalance well under the 1.5 fF or so that the worst sample allows; the README's routing rule asks for
0.5 fF. The target fails (exit 1) for these recorded misses, which stand as the case that the drawing of
the level must pass.

## Start-up with a late reset

RST_N keeps the chopper static, so until it rises Vref is off by the amplifier's raw offset times the gain
of about 8.7 from EB - EA to the tap. The latest release is 50 us after VDD reaches its final value, which
is 60 us in the startup bench's 10 us ramp. `make settle_late_reset_mismatch` runs the startup bench at tt
with `--at release=60u` over the mismatch samples up to the chosen one, using
tests/cases/settle_late_reset_mismatch.toml, whose row holds every sample to the settle limit of 200 us.

signoff numbers the samples from 1 and gives sample k the seed k. `--samples N` runs samples 1 to N with
the nominal run and takes no N below 2, so the target runs every sample up to the chosen one.

We chose the sample from the chop bench's 20 samples in the CI run of commit 162bec7, extracted core. The
raw offset is the stopped-clock shift over the tap's gain.

| Sample | Raw offset | tap_gain | Chopped residual (offset_uv) |
|---|---|---|---|
| 20 | 1.76 mV | 8.68 | 25.2 uV |
| 7 | 0.99 mV | 8.66 | 43.2 uV |
| 19 | 0.98 mV | 8.63 | 17.7 uV |
| 15 | 0.98 mV | 8.66 | 22.4 uV |

The run, on commit 854cb1a, took about 50 minutes on six cores while CI shared the machine:

| Run | settle_us | Limit | Final Vref |
|---|---|---|---|
| tt, nominal | 60.4 us | at most 200 us | 1.2032 V |
| tt, sample 20 | 77.6 us | at most 200 us | 1.2097 V |
| tt, samples 1 to 20 | 54.4 to 77.6 us (sample 20) | at most 200 us | 1.1923 to 1.2097 V |

Every sample settles within 78 us, 18 us after RST_N rises, and so sits well inside the limit.

Two things failed on the way, both in the benches. In the first run, on the schematic core, samples 1, 4
and 15 gave no value because PI1 rose every 1.5 us after 101 to 111 us. bgr/clock.py wrote the PWL times
with six significant digits, so from 100 us on the points of each rising edge merged
(`100000n 0 100000n 0.25 100001n 0.5`). The times are now written to 0.1 ns. In the run above, samples 7
and 9 were then refused because their waveform repeated a time: ngspice took steps at a clock edge that
wrdata's eleven digits do not resolve. The post now keeps the last row of a repeated time and still
refuses a time that goes back; read again with it, sample 7 settles in 74.2 us and sample 9 in 58.2 us,
which the table includes.
