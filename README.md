# dobref: chopper-stabilised 1.2 V bandgap reference for SKY130

dobref is a 1.200 V reference for automotive sensor-interface chips on SKY130 (sky130A). After one trim at
1.8 V and 27 C it is meant to hold 1.200 V within 1% from -40 to 125 C on a supply of 1.62 to 1.98 V. The core
is a current-mode bandgap whose error amplifier is chopped at 500 kHz, so its offset and 1/f noise move out
of the band and one trim holds over temperature. A 5-bit tap on the output resistor trims it, and an RC filter
removes the chopper ripple before the 2 pF load. There is no output buffer.

Every block is transistors, simulated together with the phase generator's standard cells. The core is
drawn, and every bench simulates its extracted netlist with the other blocks as schematic. A Python model
(bgr/model.py) takes its parameters from block runs and predicts Vref over temperature, supply and
mismatch, and the production trim procedure is built on it. The phase generator also has its own logic
bench in Icarus and goes through the stock OpenROAD flow. doc/datasheet.md is the datasheet.

## Block diagram

```
             VDD
   +----------+-----------+---------------+-------------+
 bgr_mirror: P1          P2              P3           IBIAS and SENSE copies, C_GATE (38 pF)
   | EA       | EB        | OTOP          |
   |          R1          bgr_trim: 31 steps, 5-level PMOS tree -- VTAP -- bgr_filter -- VREF (2 pF)
  Q1 (2)      |           |                                      (0.8 MOhm res_xhigh_po, 20 pF, bypass)
   |         Q2 (45)      R2 -- Q3 (2) || Rs
   |                      |
 EA, EB -- input chopper (bgr_core) -- bgr_amp (lvt pair, output and load choppers) -- GATE
 bgr_startup: pulls GATE down while the core current is small, up while it is far too large, and
   lends the amplifier bias until the core nears its working current
 CLK RST_N CHOP_EN PHASE -- chopgen (sky130_fd_sc_hd) -- input, output and load phases, BYPASS_N
 TRIM[4:0] -- bgr_trim
 CURVE_EN -- bgr_curve: R0 from EA and EB, VBE1 - VBEb through Rc into the output branch
```

A PTAT current I = VT ln 22.5 / R1 (about 6.2 uA at 27 C) flows in Q1's and Q2's branches, and half of it in
the output branch. The amplifier holds EA equal to EB. The output branch adds I times R2 and the tapped part of the string to the VBE of Q3, whose
shunt Rs takes about 41% of the branch current and so sets the zero-TC voltage near the trim target.

| Block | File | Contents |
|---|---|---|
| bgr_core | design/bgr_core.spice, drawn by scripts/draw_core.py | Q1 (2 units) and Q2 (45 units) of pnp_05v5_W3p40L3p40, Q3 (2 units), R1 (3) and R2 (36) of one res_high_po unit R_U (w 1.41, l 18), Rs (30 units of l 76.4), the balancing resistor (one unit of R1's value), input chopper |
| bgr_mirror | design/bgr_mirror.spice | P1 and P2 (two legs each) and the IBIAS copy, each a self-cascode of pfet_01v8_lvt 40/8 under 240/3; P3 as a regulated cascode, whose amplifier, with a thick-oxide NMOS pair, holds P3's lower drain on P2's; the start-up sense copy (I_u / 4), C_GATE of 21 MIM units |
| bgr_amp | design/bgr_amp.spice | folded cascode, lvt pair with its n-well on the common source, output chopper at the folding nodes, load chopper at the PMOS cascode sources |
| bgr_startup | design/bgr_startup.spice | start-up pull-down, released once four copies of the sensed I_u / 4 outweigh a 3.2 MOhm res_xhigh_po pull-up (13 to 25% of the working current over the corners); an nfet follower that adds about 1 to 2 uA to the amplifier's IBIAS, falling as one more copy pulls its gate down against a 2.7 MOhm pull-up and stopping well below the working point; the over-current guard |
| bgr_trim | design/bgr_trim.spice | 31 steps, each one res_high_po unit (w 8.71, l 19.655) with the head and body of 3/17 of R_U (2.38 mV at 27 C), 62 lvt switches, well on OTOP |
| bgr_filter | design/bgr_filter.spice | one 0.8 MOhm res_xhigh_po unit (l 253.6), four 5 pF MIM units, lvt bypass switch |
| chopgen | rtl/chopgen.sv | Johnson divide-by-4, a NOR and a NAND for each phase behind equal drivers, output phases one inverter behind, ripple counter for the bypass; 37 cells, synthesised by `make` to build/chopgen.spice |
| bgr_curve | design/bgr_curve.spice | curvature correction while CURVE_EN is high: R0 (15 units of res_high_po w 0.35, l 98, from EA and from EB) whose current a flipped voltage follower senses and copies 8.5 times into Qb (one pnp unit), and Rc (w 0.35, l 46.6, from EA and from EB) from Q1's emitter to Qb's through an lvt switch |
| bgr_top | design/bgr_top.spice | the level, with estimated wire loads on the nets between the blocks that are not drawn |

## Ports

`.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF`

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the phase generator |
| CLK | in | CMOS | 2 MHz chopper clock |
| RST_N | in | CMOS | generator reset, low while the supply ramps; it must rise within 50 us of VDD reaching its final value, because the chopper is static until then and Vref is off by the amplifier's raw offset times about 10 |
| CHOP_EN | in | CMOS | 1: chopping; 0: phases held as PHASE says, for DC characterisation and trim |
| PHASE | in | CMOS | static phase while CHOP_EN is 0 (0: phase 1) |
| CURVE_EN | in | CMOS | 1: curvature correction on; 0: off, the mode that the specification's rows judge. Each mode has its own trim code |
| TRIM[4:0] | in | CMOS | trim code, 16 is the centre, a higher code gives a higher Vref |
| VREF | out | 1.200 V | filtered reference into a 2 pF high-impedance load |

## Phase generator

A two-flop Johnson counter divides CLK by four, and `divider[0]` is the chopper phase, which PHASE replaces
while CHOP_EN is low. The phase and a copy of it four delay cells later drive a NOR for each phase and a NAND
for each complement, so the delay sets the dead time, and each phase and its complement leave through equal
clkinv_2 drivers. The output and load phases are the input phases inverted once more. A ripple counter on the
divider releases BYPASS_N on the 128th rising CLK edge after RST_N rises, which falls in the middle of
phase 1, half a period from either phase edge. With CHOP_EN low every output is a combinational function of
PHASE, and RST_N low clears every flop.

| Figure (whole circuit, extracted core, CI run of 162bec7) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Dead time, smallest over both pairs (chop) | 1.37 ns | 2.26 ns | 1.09 ns |
| Output lag, smallest to largest (chop) | 0.15 to 0.16 ns | 0.26 to 0.28 ns | 0.10 to 0.13 ns |
| Phase to complement skew, largest (chop) | 14 ps | 29 ps | 33 ps |
| Bypass release after RST_N (startup) | 63.50 us | 63.50 us | 63.50 us |

The startup bench raises RST_N on a CLK edge, which the flops take as the first of the 128, so its release
comes 127 periods after RST_N.

## Layout of the core

The core (bgr_core) is drawn by scripts/draw_core.py, a klayout.db script that `make layout` runs to write
build/gds/bgr_core.gds. The other blocks are not drawn yet. From left to right it holds the pnp array, the
input chopper, R1 with R2, and Rs with the balancing resistor, above a bus of met2 tracks that joins them
and carries the ports.

![bgr_core layout](doc/bgr_core_layout.png)

| Part | Drawing |
|---|---|
| pnp array | the kit's pnp_05v5_W3p40L3p40 cell at 6.44 um pitch, 7 x 7 units point-symmetric about the centre (Q1 and Q3 two units each, cross-coupled around the centre unit, Q2 the other 45), in a ring of 32 dummies with every terminal on VSS; emitters on three met2 tracks a row, joined by met3 |
| R1 and R2 | 39 units of R_U side by side at 1.71 um pitch under one implant, R1's three units in the middle of R2's, a dummy at each end |
| Rs and balancing resistor | 30 units of l 76.4 and one of l 56.41 in one array, a dummy at each end, each unit one strip |
| input chopper | four switches side by side, the two on EB mirrored against the two on EAS, each an lvt nfet and pfet with their own straps |
| guard rings | a ptap ring around each resistor array and the chopper; the pnp array's collector rings form its own |

The phases run on the lowest tracks of the bus, below VDD and away from INP, INN, EB and EAS, and every
track ends at its last drop (doc/failures.md gives the case that set this). signoff/core.toml judges the
drawing alone: DRC in KLayout's and Magic's decks, LVS by netgen, and tempco_box with the extracted core
and the other blocks as schematic. The models configuration simulates the same extracted core in every
bench. The core's routes to the blocks not yet drawn carry estimated loads in bgr_top until the level is
drawn (doc/crossings.md, Routes between the core and the other blocks). The picture is written by
`make doc/bgr_core_layout.png` (scripts/layout_png.py) and committed.

The drawing of the level will follow one rule for the routes between blocks. INP, INN, EA, EB and EAS are
shielded by VSS on both sides and below, and INP and INN run side by side with the same length and the same
vias, so that what they pick up is common mode. No phase (PI1 to PI2B, PO1 to PO2B, BYPASS_N) runs beside
an input on the same or the next layer. A phase crosses an input only at a right angle on another layer,
and it crosses INP and INN, or EB and EAS, the same number of times. The same holds for the output phases
against the amplifier's folding nodes. Each phase's coupling to one input of a pair must stay within 0.5 fF
of its coupling to the other, because one femtofarad of unbalance moves the chopped Vref by about 0.3 mV
(PI1 to INP) to 0.5 mV (PO1 to a folding node), and 2 fF from PO1 failed chopped_matches_dc in 6 of 20
samples (`make coupling_stress`, doc/crossings.md). The drawn core balances its
own couplings within 0.1 fF (PI1 couples 1.61 fF to INP and 1.70 fF to INN).

## Results

Every figure comes from the whole `signoff run signoff/bandgap.toml` that `.ci/run` made on a clean clone of
commit 162bec7, with the core extracted from its layout, the other blocks as schematic, and 20 samples for
the mismatch rows. Both configurations signed off (SIGNOFF PASS), and every binding row is met with the
curvature correction off. The items left in signoff/pending are the blocks still to be drawn and the missed
noise stretch row. doc/datasheet.md gives the same figures with their conditions.

| Row | Limit | Result | Corner |
|---|---|---|---|
| tempco_box | at most 50 ppm/C | 31.0 ppm/C, code 16 (31.0 ppm/C also in signoff/core.toml) | tt |
| vref_trimmed | at most 1.0% | 0.31% (slow_cold, code 15), 0.27% (tt, code 16), 0.35% (fast_hot, code 16) | all three |
| vref_trimmed_mismatch (err_pct, 20 samples) | at most 1.0% | 0.29 to 0.48% (sample 8), codes 13 to 21 | tt |
| untrimmed_spread (stretch) | within 1.5%, 3 sigma | -0.97 to +1.11% (mean +0.07%, sigma 0.35%) | tt |
| offset_residual (offset_uv, 20 samples) | at most 200 uV | 3.9 to 86.4 uV (sample 9) | tt |
| ripple | at most 1 mVpp | 25.6 uVpp (slow_cold), 2.8 uVpp (tt), 11.7 uVpp (fast_hot) | all three |
| ripple_mismatch (20 samples) | at most 1 mVpp | 4.5 to 70.7 uVpp (sample 20) | tt |
| supply_current | at most 60 uA | 27.9 uA (19.7 uA at slow_cold, 41.0 uA at fast_hot) | tt |
| vref_chopped | 1.164 to 1.236 V | 1.1988 V (slow_cold), 1.2032 V (tt), 1.1971 V (fast_hot) | all three |
| chopped_matches_dc | at most 1.2 mV | 0.13 mV (0.45 mV at slow_cold, 0.03 mV at fast_hot) | tt |
| psrr_dc | at least 45 dB | 75.0 dB | slow_cold |
| settle | at most 200 us | 77.3 us (slow_cold), 60.4 us (tt), 83.5 us (fast_hot) | all three |
| startup_slow_ramp | 1.164 to 1.236 V | 1.1984 V (slow_cold), 1.2031 V (tt), 1.1971 V (fast_hot) | all three |
| loop_phase_margin | at least 45 deg | 84.3 deg at 44.2 kHz (slow_cold), 83.8 deg at 60.7 kHz (tt), 82.7 deg at 78.5 kHz (fast_hot) | all three |
| noise_0p1_10hz (stretch) | at most 20 uVrms | 38.6 uVrms, an estimate from .noise in static phase 1; missed | tt |
| model_agreement | at most 2 mV | 0.059 mV, the model's Vref against the whole circuit's at code 16 | tt |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs after reset | one run |
| flow_route | 0 | 0 routing violations | one run |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 294.1 ns, 0.53 ns (ss, -40 C, 1.60 V, 5% derate) | one run |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 297.8 ns, 0.13 ns (ff, -40 C, 1.95 V, 5% derate) | one run |

The project's own rows, in signoff/bandgap.toml, from the same run:

| Row | Limit | Result | Corner |
|---|---|---|---|
| cascode_phase_margin | at least 45 deg | 78.5 deg at 450 kHz (slow_cold), 77.6 deg at 471 kHz (tt), 77.3 deg at 475 kHz (fast_hot) | all three |
| noise_target | at most 40 uVrms | 38.6 uVrms | tt |
| supply_current_target | at most 30 uA | 27.9 uA | tt |
| untrimmed_spread_target | within 1.2%, 3 sigma | -0.97 to +1.11% | tt, 20 samples |
| production_trimmed | at most 1.0% | 0.31% (slow_cold, code 15), 0.27% (tt, code 16), 0.35% (fast_hot, code 16) | all three |
| production_trimmed_mismatch | at most 1.0% | 0.29 to 0.48% (sample 8), codes 13 to 21 | tt |
| curve_tempco_box | at most 10 ppm/C | 5.6 ppm/C, code 16 | tt |
| curve_vref_trimmed | at most 0.5% | 0.40% (slow_cold, code 16), 0.13% (tt, code 16), 0.14% (fast_hot, code 16) | all three |
| curve_vref_trimmed_mismatch | at most 0.5% | 0.11 to 0.41% (sample 8), codes 12 to 21 | tt |
| curve_model_agreement | at most 2 mV | 0.019 mV | tt |
| curve_production_trimmed | at most 0.5% | 0.24% (slow_cold, code 15), 0.13% (tt, code 16), 0.14% (fast_hot, code 16) | all three |
| curve_production_trimmed_mismatch | at most 0.5% | 0.11 to 0.41% (sample 8), codes 12 to 21 | tt |

The planted faults are all caught in the same run: Q2's corner unit drawn without its emitter vias moves
model_agreement to 5.33 mV (one of 45 units now, against one of 16 before), the start-up's pull-down off
GATE leaves slowramp at 0 V at every corner, the bypass released on the 64th edge gives 130 logic failures,
and signoff/core.toml's swapped chopper gates fail LVS. tests/cases/ holds their patches.

The drawn core (signoff/core.toml) has no DRC error in either deck, matches its schematic in LVS (127
devices, 11 ports), adds 407 fF of wiring and takes 23,334 um2.

### Noise and supply current

The noise estimate fell from 87.3 to 38.6 uVrms when Q1 and Q2 took twice the current (Q2 at 45 units, R1
at 3 units) and the folding sinks and load mirror grew (doc/failures.md, Noise stretch row). The extra
current is 6.1 uA at tt, from 21.8 to 27.9 uA in the CI runs of 2e469b9 and 162bec7. It lowers the flicker
of the pnp units, which sits ahead of the input chopper, and with the 1:22.5 ratio the gain from the core's
input to the tap fell from 10.4 to 8.7 (chop bench at tt). The pnp units alone still give about 33 uVrms,
so 20 uVrms would need a larger ratio and twice the current again. The specification's estimate keeps the
load mirror's flicker, although chopping moves it out of the band.

### Untrimmed spread

The untrimmed Vref at code 16 spreads by 0.35% (sigma) over the 20 samples, against 0.44% in the run of
2e469b9. P2's second leg lowers the sigma of P3's ratio to P2 by about 13%; the rest of the difference is
within what 20 samples can tell, since a sigma from 20 samples is uncertain by about 16%. `make yield`
splits the spread of 1000 model parts by source (doc/trim_yield.md): P3 against P2 gives 79% of the
variance and R1 20%; the pnp units, Rs, R2 and the trim string together about 2%. The 1000 parts have a
mean of +0.24% and a sigma of 0.31%, so 3 sigma from 1.200 V reaches 1.16%, close to the project's 1.2%; a
larger P3 and P2 are the lever for more margin. The offset of the cascode loop's aux pair reaches the same
ratio through P3's lower drain, which is why that pair is two 4/20 devices a side (doc/failures.md,
Crossings).

### Curvature correction

With CURVE_EN high the box tempco at tt falls from 31.0 to 5.6 ppm/C, and the trimmed error from 0.27% to
0.13% (CI run of 162bec7). Under mismatch the trim at 27 C leaves each sample's own tilt, so the corrected
box ranges from 5.5 to 41.1 ppm/C over the 20 samples, and the trimmed error from 0.11 to 0.41%. With the
correction on Vref moves by about 3 mV/V of supply at tt, because the copy of R0's current still follows
the supply a little (doc/failures.md), and the largest corner error, 0.40% at slow_cold, lies at 1.62 V and
-40 C. The trim bench and the production procedure trim each mode on its own. The production procedure
picked the bench's code in all 23 runs with the correction off and in 21 of 23 with it on. At slow_cold it
took code 15 against the bench's 16 and left 0.24% against 0.40%; in sample 1 it took code 13 against 14
and left 0.32% against 0.22%. `make yield` gives both modes: with the correction on, 1000 model parts trim
to a largest error of 0.16% on average and 0.46% at worst.

## Commands

Two commands do all the set-up and the work; both build the phase generator from source first.

| Command | What it does |
|---|---|
| `make chop` | the main job: the whole circuit chopping at typical, printing Vref, ripple, residual offset, supply current, dead time and output lag |
| `make test` | the unit tests of the benches' measurements, then `signoff run` on every configuration in signoff/, then the open items |

These targets run outside CI. doc/crossings.md records the crossings, the early and late resets, and
doc/trim_yield.md the yield.

| Target | What it does |
|---|---|
| `make ramp_phase2` | ramps the supply at fast_hot in static phase 2 over 1 us, 10 us, 100 us and 1 ms, to look for a second operating state; every ramp ends at the working point |
| `make crossings` | each block's shortest bench at six crossings of process, temperature, supply and passives outside the sign-off corners (tests/cases/crossings.toml), psrr at codes 0, 16 and 31 |
| `make startup_margin` | the start-up's decision at ff, -40 C, 1.98 V with high passives over 20 mismatch samples: the sensed current against the pull-up's, DECIDE and the pull-down's current |
| `make coupling_stress` | the chop bench at tt over 20 samples with 2 fF planted from PI1 to INP, then from PO1 to the folding node fold_p (tests/cases/coupling_*.toml) |
| `make settle_release` | the startup bench with RST_N at the ramp's end and 50 us after it, at the sign-off corners, the crossings, and ff, 125 C with high passives at 1.62 and 1.98 V (tests/cases/settle_release.toml) |
| `make settle_late_reset_mismatch` | the startup bench with RST_N at its latest release on the mismatch sample of largest raw offset, with the samples before it |
| `make yield` | the model bench over 20 mismatch samples, then 1000 model parts drawn with their spread and trimmed by the production procedure in each mode, and the untrimmed sigma that each source of mismatch gives alone (bgr/trim_yield.py) |
| `make typical_parameters` | the model bench at tt, whose parameters the production trim uses (bgr/typical_parameters.json, generated) |
| `make datasheet_plots` | trim, chop and startup at tt, and the datasheet's plots drawn from them (scripts/datasheet_plots.py) |

`make layout` writes the core's GDS, and `make` does it too.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with
ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (/opt/orfs/flow by
default) and the sky130A kit under $PDK_ROOT. `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints. CI (`.ci/run`) installs the Python packages in requirements.txt and runs
`make test`.

## Benches

| Bench | Kind | What it does | Figures |
|---|---|---|---|
| trim | command (bgr/trim.py) | reads all 32 taps at 27 C and 1.8 V in both static phases, picks the code nearest the target, then sweeps -40 to 125 C in 15 C steps at 1.8 V and in 33 C steps at 1.62 and 1.98 V, every point started from nodesets of the 27 C solution; then the same with CURVE_EN high, to its own target; in each mode also the code that the production procedure picks from the taps, and the error there | box_ppm, err_pct, untrimmed_pct, code, production_code, production_err_pct, and each with curve_ in front for CURVE_EN high |
| chop | command (bgr/chop.py) | static operating points and the small-signal gain from EB - EA to VTAP in both phases, then 30 us of chopping from their mean at reltol 1e-4, started 95 CLK edges after reset with the generator's flops set there by `.ic`, so that the bypass opens at 16 us; figures from the last five chop periods, which start 4 us after the bypass opens | vref_v, dc_gap_mv, ripple_mvpp, offset_uv, idd_ua, dead_time_ns, lag_ns, skew_ps, stopped_clock_mv |
| startup | deck and post | 10 us ramp from 0 V at reltol 1e-4, clock running, RST_N released 50 us after the ramp, 210 us in all | settle_us, bypass_us (the bypass's release after RST_N) |
| slowramp | deck and post | 1 ms ramp, clock held and RST_N low, so the figure is static phase 1 seen through the bypass | vref_v |
| psrr | command (bgr/psrr.py) | gain from VDD to VREF at 1 Hz in both static phases, averaged, at code 16 (other codes with `--at code=N`) | dc_db |
| stability | command (bgr/stability.py) | loop gain broken at GATE (two-injection probe) in both static phases | pm_deg, unity-gain frequency |
| noise | command (bgr/noise.py) | .noise in static phase 1, 0.1 to 10 Hz, the input pair's flicker taken out | uvrms |
| model | command (bgr/model_bench.py) | block runs give the model's parameters (doc/datasheet.md, Model), then the whole circuit's Vref at code 16 from -40 to 125 C in both static phases is held against the model's | vref_err_mv |
| logic | command (bgr/logic.py), no corners | Icarus runs benches/chopgen_tb.sv, a self-checking bench around a reference model of the phases, and benches/chopgen_reset_tb.sv, the reset test; the kit cells' delays come from SDF that the bench writes from the typical Liberty | failures, reset_unknown |
| flow | command (bgr/flow.py), no corners | the stock OpenROAD flow on sky130hd (flow/chopgen/) to a finished layout, then OpenSTA on the routed design at each corner alone with 5% derate | route_violations, setup and hold slack at slow and fast |

Every bench first checks that the reference started, on the mean of the two static phases (Vref within
1.164 to 1.236 V and the drop on R1 within 30% of VT ln 22.5), and prints a failing value for its figure
otherwise. DC figures are the mean of the two static phases. The residual offset `offset_uv` is the magnitude of the static-phase mean of V(EB) - V(EA) plus the
shift of the chopped tap voltage from its static mean, referred back through the gain from EB - EA to the
tap, so that an offset which sits in both static phases and one that only chopping adds both count. The
gain is the small-signal one, from two AC current injections: one into EAS, which drops across the
balancing resistor as a change of EB - EA, and one into EA, which shows what the same current does to Q1
alone. A clocked bench fails unless PI1 rose every 2 us over its record.

A started reference can still sit at a false operating point, so every bench that reads one also judges
each static phase's point (bgr/phases.py, bgr/measure.py). A point is false when more than 5 uV lie across
the closed filter bypass, which carries no DC current, when the drop on R1 is off VT ln 22.5 by more than
4 mV plus 3% (4 mV is the largest raw offset we allow for, which the loop adds to the drop in one phase),
or when ngspice reached it only by its transient fallback. A pair of points is false when the mean of
their drops on R1 is off VT ln 22.5 by more than 3%, or when their supply currents per volt on R1 differ by
more than 10% (the raw offset moves both with the drop). A false point is solved once more at ngspice's
default tolerance and then at 1e-5 from there, and then from nodesets on the other phase's point, leaving
out the generator, the phases and the amplifier's nodes, which the phase sets. What no second solve mends
fails the run. The static points are solved at reltol 1e-5, except in the noise bench, whose own operating point
fell back to the transient op at that tolerance.

The clocked benches take CLK from build/clock.inc, which `make` writes with bgr/clock.py: a PWL with every
point written out, 0.5 ns apart on each rising edge. ngspice loses the breakpoints of `pulse()` and of a
repeated PWL in some periods, and the generator's flops then drop a count (doc/failures.md).

The chop bench skips the first 95 edges of the bypass count, which take 48 us of the chop run's cost and
change none of its figures: it sets the master and slave latch of each of the generator's eight flops to
the state that rtl/chopgen.sv reaches after those edges, read from the synthesised netlist. At tt the
figures of the 30 us run equal those of the whole 78 us run within 0.8 uV (Vref, gap, offset) and
0.4 uVpp of ripple. The startup bench runs the whole count at transistor level and prints the bypass's
release after RST_N, and the logic bench checks the count edge by edge.

## Run times

Measured in the CI run of commit 162bec7, with eight runs sharing the machine's 8 cores, one core a run,
from the first and last file times of each run's folder.

| Bench | One run |
|---|---|
| startup (210 us) | 7.0 to 7.9 min |
| trim (both modes) | 2.6 to 4.4 min, 3.6 min on average |
| chop (30 us) | 1.7 to 2.8 min, 2.2 min on average |
| model | 2.1 min |
| flow | 0.8 min |
| stability | 0.4 to 0.6 min |
| psrr, slowramp, noise | 0.2 to 0.3 min |
| logic | under 0.1 min |

A whole `signoff run` of signoff/bandgap.toml runs trim and chop 23 times each, startup, slowramp and
stability three times and the others once, about 163 minutes of one core, in 1449 s; its three planted
faults add 111 s. signoff/core.toml adds one trim run and the layout checks, 153 s. `.ci/run` on a clean
clone of commit 162bec7 took 28 min 44 s on 8 cores, with nothing else running. The same benches on commit
7fc2d00, the design before the cascode's aux pair changed, took 20 min 45 s earlier the same day, and
51 min 54 s on commit 2e469b9; nothing in the benches explains so wide a spread, so the margin to the 35
minutes we aim for is smaller than the last figure suggests.
