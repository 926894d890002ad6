# dobref: chopper-stabilised 1.2 V bandgap reference for SKY130

dobref is a 1.200 V reference for automotive sensor-interface chips on SKY130 (sky130A). After one trim at
1.8 V and 27 C it is meant to hold 1.200 V within 1% from -40 to 125 C on a supply of 1.62 to 1.98 V. The core
is a current-mode bandgap whose error amplifier is chopped at 500 kHz, so its offset and 1/f noise move out
of the band and one trim holds over temperature. A 5-bit tap on the output resistor trims it, and an RC filter
removes the chopper ripple before the 2 pF load. There is no output buffer.

This is a first cut: every block is transistors and simulated together with the phase generator's standard
cells, and every figure below comes from the schematic. Nothing is drawn yet, and the model, the logic's own
benches and its OpenROAD flow are not built (signoff/pending lists them).

## Block diagram

```
             VDD
   +----------+-----------+---------------+-------------+
 bgr_mirror: P1          P2              P3           IBIAS and SENSE copies, C_GATE (45 pF)
   | EA       | EB        | OTOP          |
   |          R1          bgr_trim: 31 steps, 5-level PMOS tree -- VTAP -- bgr_filter -- VREF (2 pF)
  Q1 (2)      |           |                                      (0.8 MOhm res_xhigh_po, 20 pF, bypass)
   |         Q2 (16)      R2 -- Q3 (2) || Rs
   |                      |
 EA, EB -- input chopper (bgr_core) -- bgr_amp (lvt pair, output and load choppers) -- GATE
 bgr_startup: pulls GATE down while the core current is small, up while it is far too large
 CLK RST_N CHOP_EN PHASE -- chopgen (sky130_fd_sc_hd) -- input, output and load phases, BYPASS_N
 TRIM[4:0] -- bgr_trim
```

A PTAT current I = VT ln 8 / R1 (3.03 uA at 27 C) flows in each of three branches. The amplifier holds EA
equal to EB. The output branch adds I times R2 and the tapped part of the string to the VBE of Q3, whose
shunt Rs takes about 41% of the branch current and so sets the zero-TC voltage near the trim target.

| Block | File | Contents |
|---|---|---|
| bgr_core | design/bgr_core.spice | Q1 (2 units) and Q2 (16 units) of pnp_05v5_W3p40L3p40, Q3 (2 units), R1 (4), R2 (36), Rs (120) and the balancing resistor (4) of one res_high_po unit R_U (w 1.41, l 18), input chopper |
| bgr_mirror | design/bgr_mirror.spice | P1, P2, P3 and the IBIAS copy (pfet_01v8_lvt 40/8), the start-up sense copy (I_u / 4), C_GATE |
| bgr_amp | design/bgr_amp.spice | folded cascode, lvt pair with its n-well on the common source, output chopper at the folding nodes, load chopper at the PMOS cascode sources |
| bgr_startup | design/bgr_startup.spice | start-up pull-down and over-current guard |
| bgr_trim | design/bgr_trim.spice | 31 steps of six R_U in parallel (2.23 mV at 27 C), 62 lvt switches, well on OTOP |
| bgr_filter | design/bgr_filter.spice | eight 100 kOhm res_xhigh_po units, four 5 pF MIM units, lvt bypass switch |
| chopgen | rtl/chopgen.sv | divide by 4, non-overlapping NOR pairs, output phases behind a delay chain, 128-clock bypass counter; synthesised by `make` to build/chopgen.spice |
| bgr_top | design/bgr_top.spice | the level, with estimated wire loads |

## Ports

`.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF`

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the phase generator |
| CLK | in | CMOS | 2 MHz chopper clock |
| RST_N | in | CMOS | generator reset, low while the supply ramps; it must rise within 50 us of VDD reaching its final value, because the chopper is static until then and Vref is off by the amplifier's raw offset times about 10 |
| CHOP_EN | in | CMOS | 1: chopping; 0: phases held as PHASE says, for DC characterisation and trim |
| PHASE | in | CMOS | static phase while CHOP_EN is 0 (0: phase 1) |
| TRIM[4:0] | in | CMOS | trim code, 16 is the centre, a higher code gives a higher Vref |
| VREF | out | 1.200 V | filtered reference into a 2 pF high-impedance load |

## Results

All figures come from the schematic, in runs of commit 40e06a9: the trim figures from `signoff run`
(whole, not finished in this session), the others from `signoff sim signoff/bandgap.toml BENCH --corner C`.
No chopped figure is valid yet, because the chop and startup transients drop counts of the divider at the
benches' time step (doc/failures.md); their runs now fail a chop-period check instead of printing figures.
Every unmet row stands in signoff/pending.

| Row | Limit | Result | Corner |
|---|---|---|---|
| tempco_box | at most 50 ppm/C | 29.9 ppm/C, code 18 | tt |
| vref_trimmed | at most 1.0% | 0.48% at tt; no valid figure at slow_cold, where an operating point of the sweep did not converge, or at fast_hot, where operating points land on false points of the filter | all three |
| vref_trimmed_mismatch (err_pct, 20 samples) | at most 1.0% | not measured: samples 2 and 5 landed on false operating points, samples 1 and 3 stopped on ngspice errors in their operating points | tt |
| untrimmed_spread (stretch) | within 1.5%, 3 sigma | -0.19% at the centre code, no spread yet | tt |
| offset_residual (offset_uv, 20 samples) | at most 200 uV | not measured (chop-period check fails) | tt |
| ripple, ripple_mismatch | at most 1 mVpp | not measured (chop-period check fails) | all, tt samples |
| supply_current | at most 60 uA | not measured (chop-period check fails) | tt |
| vref_chopped | 1.164 to 1.236 V | not measured (chop-period check fails); static Vref at the centre code is 1.1977 V | all three |
| chopped_matches_dc | at most 1.2 mV | not measured (chop-period check fails) | tt |
| psrr_dc | at least 45 dB | 46.8 dB (52.7 dB at tt) | slow_cold |
| settle | at most 200 us | not measured (chop-period check fails) | all three |
| startup_slow_ramp | 1.164 to 1.236 V | 1.1977 V at tt, 1.1931 V at slow_cold, -1601 V at fast_hot (false state of the filter resistor) | all three |
| loop_phase_margin | at least 45 deg | 87.8 deg at 54.2 kHz (tt), 88.0 deg at 38.4 kHz (slow_cold); 87.0 deg at 72.6 kHz at fast_hot, printed as 0 because the operating point puts VREF on a false point | all three |
| noise_0p1_10hz (stretch) | at most 20 uVrms | 85.9 uVrms, of which the pair's flicker is 9.6 uVrms (an estimate from .noise in static phase 1) | tt |
| model_agreement, logic and flow rows | | not built | |

## Commands

Two commands do all the set-up and the work; both build the phase generator from source first.

| Command | What it does |
|---|---|
| `make chop` | the main job: the whole circuit chopping at typical, printing Vref, ripple, residual offset and supply current |
| `make test` | the unit tests of the benches' measurements, then `signoff run` on every configuration in signoff/, then the open items |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with
ngspice, Yosys and the sky130A kit under $PDK_ROOT. `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints. CI (`.ci/run`) installs the Python packages in requirements.txt and runs
`make test`.

## Benches

| Bench | Kind | What it does | Figures |
|---|---|---|---|
| trim | command (bgr/trim.py) | reads all 32 taps at 27 C and 1.8 V in both static phases, picks the code nearest the target, then sweeps -40 to 125 C in 15 C steps at 1.8 V and in 33 C steps at 1.62 and 1.98 V | box_ppm, err_pct, untrimmed_pct, code |
| chop | deck and post | static operating points in both phases, then 100 us of chopping from their mean, figures from the last chop periods | vref_v, dc_gap_mv, ripple_mvpp, offset_uv, idd_ua |
| startup | deck and post | 10 us ramp from 0 V, clock running, RST_N released 50 us after the ramp | settle_us |
| slowramp | deck | 1 ms ramp, clock held, chopper static | vref_v |
| psrr | deck and post | gain from VDD to VREF at 1 Hz in both static phases, averaged | dc_db |
| stability | command (bgr/stability.py) | loop gain broken at GATE (two-injection probe) in both static phases | pm_deg, unity-gain frequency |
| noise | deck and post | .noise in static phase 1, 0.1 to 10 Hz, the input pair's flicker taken out | uvrms |

Every bench first checks that the reference started (Vref within 1.164 to 1.236 V and the drop on R1 within
30% of VT ln 8) and prints a failing value for its figure otherwise. DC figures are the mean of the two static
phases. The residual offset `offset_uv` is the magnitude of the static-phase mean of V(EB) - V(EA) plus the
shift of the chopped tap voltage from its static mean, referred back through the gain from EB - EA to the
tap, so that an offset which sits in both static phases and one that only chopping adds both count.

## Run times

The chop bench's transient takes about 3.5 s of one core for each 2 us chop period at the settings that it
uses now, and about 25 s at the tighter truncation tolerance (`trtol=4`) that the divider needs to count
correctly in ngspice (doc/failures.md).

| Bench | One run at tt, alone on a core |
|---|---|
| chop (100 us) | 3 min |
| startup (250 us) | 6.5 min |
| trim (72 operating points, before the supply corners went to a 33 C grid) | 6.8 min |
| stability | 16 s |
| psrr | 10 s |
| slowramp | 19 s |
| noise | 20 s |

A whole `signoff run` runs trim and chop 23 times each and startup three times. The first whole run shared
the 8 cores with other simulations, where a trim run took 8 to 20 minutes, and it had not finished when this
cut was committed, so the CI time on 8 cores is not measured yet.
