# dobref datasheet: 1.2 V chopper-stabilised bandgap reference for SKY130

dobref is a 1.200 V voltage reference IP for automotive sensor-interface chips on SKY130 (sky130A). It runs
from one supply of 1.62 to 1.98 V, is trimmed once at 1.8 V and 27 C with a 5-bit code, and then holds
1.200 V within 1% from -40 to 125 C over the whole supply range. The error amplifier of its current-mode
bandgap core is chopped at 500 kHz, so the amplifier's offset and 1/f noise sit at the chopping frequency,
where the loop and an RC filter remove them, and the trim at 27 C holds over temperature. VREF drives a
2 pF high-impedance load and has no buffer. The IP draws about 28 uA at 1.8 V and 27 C. A pin, CURVE_EN, adds a curvature correction
that flattens Vref over temperature to about 6 ppm/C.

Every block is transistors on the kit's devices, and the phase generator is synthesised to
sky130_fd_sc_hd cells. The core (the pnp array, R1, R2, Rs and the input chopper) is drawn, and its
extracted netlist is simulated in every bench with the other blocks as schematic.

## Block diagram

```
             VDD
   +----------+-----------+---------------+-------------+
 bgr_mirror: P1          P2              P3           IBIAS and SENSE copies, C_GATE
   | EA       | EB        | OTOP          |
   |          R1          bgr_trim: 31 steps, 5-level PMOS tree -- VTAP -- bgr_filter -- VREF (2 pF)
  Q1 (2)      |           |                                      (res_xhigh_po, MIM, bypass)
   |         Q2 (45)      R2 -- Q3 (2) || Rs
   |                      |
 EA, EB -- input chopper (bgr_core) -- bgr_amp (lvt pair, output and load choppers) -- GATE
 bgr_startup: pulls GATE down while the core current is small, up while it is far too large, and
   lends the amplifier bias until the core nears its working current
 CLK RST_N CHOP_EN PHASE -- chopgen (sky130_fd_sc_hd) -- input, output and load phases, BYPASS_N
 TRIM[4:0] -- bgr_trim
 CURVE_EN -- bgr_curve: R0 from EA and EB, VBE1 - VBEb through Rc into the output branch
```

## Ports

`.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF`

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the phase generator |
| CLK | in | CMOS | 2 MHz chopper clock |
| RST_N | in | CMOS | generator reset from the chip's power-on reset, low while the supply ramps; it must rise within 50 us of VDD reaching its final value |
| CHOP_EN | in | CMOS | 1: chopping; 0: phases held as PHASE says, for trim and DC tests |
| PHASE | in | CMOS | static phase while CHOP_EN is 0 (0: phase 1, 1: phase 2) |
| CURVE_EN | in | CMOS | 1: curvature correction on; 0: off. Each mode has its own trim code |
| TRIM[4:0] | in | CMOS | trim code, 16 is the centre, a higher code gives a higher Vref |
| VREF | out | 1.200 V | filtered reference into a 2 pF high-impedance load |

## Operation

A PTAT current, set by VT ln 22.5 across R1 between pnp stacks of 2 and 45 units, flows in the two core
branches, and half of it is mirrored into the output branch. There it flows through the trim string and R2 into Q3,
whose shunt Rs takes about 41% of it, so that the zero-TC voltage of the branch sits at the trim target.
The amplifier holds the two core emitters equal. Its input, output and load mirror are chopped by phases
that chopgen makes from CLK, divided by four to 500 kHz. The trim code picks one of 32 taps of the string
(about 0.2% of 1.200 V a step) and the RC filter behind the tap removes the chopper's ripple.

With CURVE_EN high, bgr_curve takes out most of the curvature of VBE. R0, 1.47 MOhm from each of EA and EB,
draws VBE1 / R0 from each core branch into a flipped voltage follower, which senses the current and copies
it 8.5 times into one pnp unit, Qb. Q1's current is PTAT and Qb's falls with temperature, so VBEb - VBE1
holds VT ln T with about twice the weight it has in one VBE, and Rc, 47 kOhm from each of EA and EB to Qb's
emitter, turns it into a current. P2 then carries Q2's PTAT current plus VBE1 / R0 less
(VBEb - VBE1) / Rc, and half of that flows in the output branch. The VT ln T term flattens the curve, and
VBE1 / R0 restores the weight of VBE that the term costs, so that the box of the corrected curve centres
on 1.200 V near code 16. With CURVE_EN low the follower's and the copy's currents are switched off, Rc's
switch is open, and R0 only joins EA to EB, which the loop holds equal. Each mode has its own trim code.

While RST_N is low the generator's flops are cleared, the filter is bypassed and the chopper rests in
phase 1. After RST_N rises the bypass stays closed for 128 CLK periods (64 us) and opens in the middle of
a phase, so that the filter's own time constant does not add to the start-up. The start-up block pulls
GATE down while the sensed core current is below 13 to 25% of its working value and lets go once the core
runs. Until the core current nears its working value, the block also adds up to about 2 uA to the
amplifier's bias, which is otherwise a copy of the core current, so that the amplifier brings the core to
its working point before the bypass opens. With CHOP_EN low the chopper stands in the phase that PHASE
names, and every phase output is a combinational function of PHASE, which the trim procedure uses.

The chopper needs CLK. If CLK stops after RST_N has risen, or RST_N is held low, the chopper stands in one
static phase and Vref moves away from its chopped value by the amplifier's raw offset times the gain of
about 8.7 from the amplifier's input to the tap. For the mismatch sample of largest shift among the 20 of
CI (sample 20, about 1.8 mV of raw offset) that is 15.2 mV, or 1.27% of 1.200 V, outside the 1% that the
part holds while it chops. Nothing inside the IP detects a stopped clock, so the system must supervise CLK and RST_N
wherever Vref is used. The chop bench prints the shift for every run as stopped_clock_mv.

## Electrical characteristics

Every figure below comes from the whole `signoff run signoff/bandgap.toml` of CI (`.ci/run`) on a clean clone
of commit 162bec7. "Extracted" means the core from its layout with the other blocks as schematic, as every
whole-circuit bench runs. DC figures are the mean of the two static chopper phases. Mismatch rows take 20
seeded samples at tt. CURVE_EN is low unless a row says otherwise.

| Parameter | Condition | Limit | Figure | Corner | View |
|---|---|---|---|---|---|
| Box tempco after trim | -40 to 125 C, 1.8 V | at most 50 ppm/C | 31.0 ppm/C | tt | extracted |
| Vref error after trim | -40 to 125 C, 1.62 to 1.98 V | at most 1.0% | 0.31% (code 15), 0.27% (code 16), 0.35% (code 16) | slow_cold, tt, fast_hot | extracted |
| Vref error after trim, mismatch | as above | at most 1.0% | 0.29 to 0.48% (codes 13 to 21) | tt, 20 samples | extracted |
| Untrimmed Vref at code 16 | 27 C, 1.8 V, 3 sigma about the mean | within 1.5% (within 1.2%, the project's own) | -0.97 to +1.11% (mean +0.07%, sigma 0.35%) | tt, 20 samples | extracted |
| Residual input offset, chopped | untrimmed | at most 200 uV | 30.9 uV; 3.9 to 86.4 uV over the samples | tt | extracted |
| Chopper ripple at VREF | peak to peak | at most 1 mV | 25.6 uV, 2.8 uV, 11.7 uV | slow_cold, tt, fast_hot | extracted |
| Chopper ripple at VREF, mismatch | peak to peak | at most 1 mV | 4.5 to 70.7 uV | tt, 20 samples | extracted |
| Supply current | chopping | at most 60 uA (at most 30 uA, the project's own) | 27.9 uA (19.7 uA at slow_cold, 41.0 uA at fast_hot) | tt | extracted |
| Chopped Vref at code 16 | chop-period average | 1.164 to 1.236 V | 1.1988 V, 1.2032 V, 1.1971 V | slow_cold, tt, fast_hot | extracted |
| Chopped against static Vref | 27 C | at most 1.2 mV | 0.13 mV | tt | extracted |
| DC PSRR | mean of the static phases | at least 45 dB | 75.0 dB | slow_cold | extracted |
| Settling after a 10 us supply ramp | within 0.1% of final | at most 200 us | 77.3 us, 60.4 us, 83.5 us | slow_cold, tt, fast_hot | extracted |
| Vref after a 1 ms supply ramp | static phase 1 | 1.164 to 1.236 V | 1.1984 V, 1.2031 V, 1.1971 V | slow_cold, tt, fast_hot | extracted |
| Loop phase margin | worst static phase | at least 45 deg | 84.3 deg at 44.2 kHz, 83.8 deg at 60.7 kHz, 82.7 deg at 78.5 kHz | slow_cold, tt, fast_hot | extracted |
| Output noise 0.1 to 10 Hz | .noise estimate in static phase 1, input pair's flicker removed | at most 20 uVrms, a stretch row, missed (at most 40 uVrms, the project's own, met) | 38.6 uVrms | tt | extracted |
| Model against transistors | largest Vref error, -40 to 125 C, code 16 | at most 2 mV | 0.059 mV | tt | model and extracted |
| Vref error at the production procedure's code | -40 to 125 C, 1.62 to 1.98 V | at most 1.0% | 0.31%, 0.27%, 0.35%; 0.29 to 0.48% over the samples | slow_cold, tt, fast_hot; tt, 20 samples | extracted |

With CURVE_EN high, each mode trimmed to its own code (the project's own rows):

| Parameter | Condition | Limit | Figure | Corner | View |
|---|---|---|---|---|---|
| Box tempco after trim | -40 to 125 C, 1.8 V | at most 10 ppm/C | 5.6 ppm/C | tt | extracted |
| Vref error after trim | -40 to 125 C, 1.62 to 1.98 V | at most 0.5% | 0.40% (code 16), 0.13% (code 16), 0.14% (code 16) | slow_cold, tt, fast_hot | extracted |
| Vref error after trim, mismatch | as above | at most 0.5% | 0.11 to 0.41% (codes 12 to 21) | tt, 20 samples | extracted |
| Vref error at the production procedure's code | as above | at most 0.5% | 0.24% (code 15), 0.13%, 0.14%; 0.11 to 0.41% over the samples | slow_cold, tt, fast_hot; tt, 20 samples | extracted |
| Untrimmed Vref at code 16 | 27 C, 1.8 V | | +0.07% at tt; -0.95 to +0.87% over the samples | tt | extracted |
| Model against transistors | largest Vref error, -40 to 125 C, code 16 | at most 2 mV | 0.019 mV | tt | model and extracted |

The ripple figure is the peak-to-peak of VREF over the last five chop periods of the chop bench, which
start 4 us after the filter's bypass opens. In the plot below (CI run of 162bec7, tt) most of it is the
filter still settling from the bypass release; with that settling taken out by a quadratic fit, the ripple
itself is 0.21 uVpp.

The supply gain that the model derives from its block runs is -0.019 mV/V at 27 C, and the trim steps are
2.39 mV (0.199% of 1.200 V) at tt, reaching -3.19% and +2.99% from code 16.

With CURVE_EN high the curve is flat at 1.8 V, and Vref moves by about 3 mV/V of supply at tt, so that the
largest corner error, at slow_cold, lies at 1.62 V and -40 C. A 27 C trim leaves each part's own tilt: over
the 20 samples the corrected box ranges from 5.5 to 41.1 ppm/C, and the trimmed error stays within 0.41%.

## Phase generator

chopgen divides CLK by four, makes the non-overlapping input phases and their complements, puts the output
and load phases one inverter behind them, and holds the filter's bypass for 128 CLK periods after RST_N
rises. Its figures come from the same CI run.

| Parameter | Limit | Figure | Source |
|---|---|---|---|
| Dead time, smallest over both pairs | | 2.26 ns, 1.37 ns, 1.09 ns (slow_cold, tt, fast_hot) | chop bench, transistors |
| Output phase lag, smallest to largest | | 0.26 to 0.28 ns, 0.15 to 0.16 ns, 0.10 to 0.13 ns | chop bench, transistors |
| Phase to complement skew, largest | | 29 ps, 14 ps, 33 ps | chop bench, transistors |
| Bypass release after RST_N | 128th CLK edge | 63.50 us at each corner; the bench raises RST_N on a CLK edge, which counts as the first | startup bench, transistors |
| Failures of the self-checking logic bench | 0 | 0 | Icarus, SDF at tt |
| Unknown outputs after reset | 0 | 0 | Icarus |
| Routing violations, stock OpenROAD flow | 0 | 0 | sky130hd |
| Setup slack, slow corner (ss, -40 C, 1.60 V), 5% derate | at least 0 | 294.1 ns | OpenSTA on the routed design |
| Hold slack, slow corner, 5% derate | at least 0 | 0.53 ns | OpenSTA on the routed design |
| Setup slack, fast corner (ff, -40 C, 1.95 V), 5% derate | at least 0 | 297.8 ns | OpenSTA on the routed design |
| Hold slack, fast corner, 5% derate | at least 0 | 0.13 ns | OpenSTA on the routed design |

The kit has no Liberty at 1.62 V or 1.98 V, so the flow's slow and fast corners are the nearest supplies at
-40 C, where these cells are slowest at the low supply and fastest at the high one.

## Trim

A part is trimmed once, at 27 C and 1.8 V, with CHOP_EN low and RST_N low. Each reading is the mean of
Vref in the two static phases (PHASE 0 and 1), which is what the chopped output gives. RST_N low keeps
the filter bypassed, so that VREF's source resistance is 0.24 MOhm (0.22 to 0.28 MOhm from fast_hot to
slow_cold, AC at 10 mHz in static phase 1, extracted core) rather than about 1 MOhm with the bypass open.
The meter loads it: a 1 GOhm input reads 0.29 mV low, which is a quarter of the trim's 1.2 mV budget line
and enough to move the code near a decision point. The meter's input resistance must be at least 1 GOhm
and is given to the procedure, which corrects every reading for it. The correction leaves at most about
0.05 mV over the source resistance's spread with a 1 GOhm meter, and a lower input resistance is refused.

The production procedure (`python3 -m bgr.production_trim`) needs one or two readings:

1. Read Vref at code 16 and run the procedure with that reading and the meter's input resistance, for
   example `python3 -m bgr.production_trim --meter-ohms 1e10 16=1.2100`. It predicts the part's Vref
   over -40 to 125 C and 1.62 to 1.98 V for every code and names the code whose box lies closest about
   1.200 V, with the Vref expected there (here code 13, 1.20285 V).
2. Read Vref at that code and run the procedure again with both readings
   (`python3 -m bgr.production_trim --meter-ohms 1e10 16=1.2100 13=1.2029`). It checks the second reading
   against its prediction within half a step, and returns 0 with `check = pass`. Where the check fails,
   the two readings give the part's own step, and the code it then names is read and checked once more.

A part whose static phases lie far apart is trimmed like any other, because only their mean is read.

A part used with CURVE_EN high is trimmed with CURVE_EN high and `--curve` on both runs of the procedure,
which then predicts from the correction's own tables and centres the corrected box. Its code is not that of
the other mode, so a part that may run in both modes stores both codes.

The prediction starts from the typical part of the model (bgr/typical_parameters.json, generated by
`make typical_parameters`). A part's distance from the typical part at code 16 is taken as PTAT, because
P3's ratio to P2 and R1, which give about 99% of the untrimmed variance (doc/trim_yield.md), both move
the PTAT term. Centring the box rather than the 27 C point matters because the typical curve peaks near
35 C, and its 27 C point sits 2.8 mV above the middle of its box.

In the CI run the trim bench also ran the procedure on the transistors' own taps, in each mode, and
measured Vref over temperature and supply at the procedure's code. With CURVE_EN low it chose the bench's
code in all 23 runs. With CURVE_EN high it chose the bench's code in 21 of 23 runs and one step lower in
the other two: at slow_cold it left 0.24% against the bench's 0.40%, and in sample 1 0.32% against 0.22%.
Every check passed.

Over 1000 model parts a mode drawn with the spread of 20 transistor samples (`make yield`,
doc/trim_yield.md, model bench at commit 2c35641, the design of the CI run), the procedure trims every
part within 1%:

| Mode | Largest error after trim, mean | 99th percentile | Worst | Transistor samples, CI run of 162bec7 |
|---|---|---|---|---|
| CURVE_EN low | 0.339% | 0.516% | 0.623% | 0.29 to 0.48% |
| CURVE_EN high | 0.163% | 0.394% | 0.463% | 0.11 to 0.41% |

## Model

bgr/model.py solves the core as a designer would by hand, with each device's behaviour taken from a block
run at the same corner:

- VBE1(r1 I2) = VBE2(I2) + I2 R1 - Vos, for the PTAT current I2 in Q2's branch, where VBE1 and VBE2 come
  from one pnp unit's VBE against its emitter current at 2 and 45 units, r1 is P1's current over P2's and
  Vos is V(EB) - V(EA) that the amplifier holds.
- With the curvature correction on, the correction draws Ic(V) = (V - Vsink) / R0 + (V - Vjoin) / Rc from
  each emitter, so VBE1(r1 (IQ2 + Ic(EB)) - Ic(EA)) = VBE2(IQ2) + IQ2 R1 - Vos and I2 = IQ2 + Ic(EB), where
  Vsink is the voltage at R0's sensed end and Vjoin that at Rc's join.
- I3 = r3 I2 = IQ3(VE3) + VE3 / Rs for the output branch, with r3 P3's current over P2's.
- Vref = VE3 + I3 (R2 + code x R_step).

The model bench (bgr/model_bench.py) makes the parameters in four block runs: one pnp unit swept in
emitter current and temperature, with one unit each of R_U, Rs and the trim step; the amplifier with its
mirror and start-up in both static phases at 1.62, 1.8 and 1.98 V, closed through a servo in place of the
core so that P2 carries the model's core current, which gives Vos, r1 and r3 over temperature and supply;
a run of bgr_curve switched on, with EA and EB held where the core puts them, which gives Vsink and Vjoin
over temperature; and the same blocks chopping at 27 C, which gives the chopped offset (43.7 uV against 16.7 uV for the
static mean at tt). It then sweeps the whole circuit at code 16 from -40 to 125 C and holds the model's
Vref against it. Under mismatch the model bench gives each sample's parameters and the spread of eight pnp
units, eight R_U, four Rs and four trim-step units, which `make yield` draws from.

## Plots

Each plot is drawn by scripts/datasheet_plots.py from the benches' outputs (`make datasheet_plots`), and
names its run in its footer: the CI run of commit 162bec7 at tt, extracted core.

![Vref against temperature after trim](datasheet_vref_temperature.png)

Vref at code 16 against temperature at the three supplies, with the curvature correction off and on:

![Vref against temperature with the curvature correction off and on](datasheet_vref_curvature.png)

![Vref against trim code](datasheet_vref_code.png)

![Start-up](datasheet_startup.png)

![Chopper ripple at VREF](datasheet_ripple.png)

The trim yield over 1000 model parts a mode (`make yield`):

![Trim yield](trim_yield.png)

## Layout

The core is drawn by scripts/draw_core.py and takes 23,334 um2. It has no DRC error in KLayout's or
Magic's deck, and matches its schematic in LVS (signoff/core.toml, same CI run). The other blocks are
schematic.

![bgr_core layout](bgr_core_layout.png)
