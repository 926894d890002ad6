# dobref datasheet: 1.2 V chopper-stabilised bandgap reference for SKY130

dobref is a 1.200 V voltage reference IP for automotive sensor-interface chips on SKY130 (sky130A). It runs
from one supply of 1.62 to 1.98 V, is trimmed once at 1.8 V and 27 C with a 5-bit code, and then holds
1.200 V within 1% from -40 to 125 C over the whole supply range. The error amplifier of its current-mode
bandgap core is chopped at 500 kHz, so the amplifier's offset and 1/f noise sit at the chopping frequency,
where the loop and an RC filter remove them, and the trim at 27 C holds over temperature. VREF drives a
2 pF high-impedance load and has no buffer. The IP draws about 21 uA at 1.8 V and 27 C.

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
   |         Q2 (16)      R2 -- Q3 (2) || Rs
   |                      |
 EA, EB -- input chopper (bgr_core) -- bgr_amp (lvt pair, output and load choppers) -- GATE
 bgr_startup: pulls GATE down while the core current is small, up while it is far too large
 CLK RST_N CHOP_EN PHASE -- chopgen (sky130_fd_sc_hd) -- input, output and load phases, BYPASS_N
 TRIM[4:0] -- bgr_trim
```

## Ports

`.subckt bgr_top VDD VSS CLK RST_N CHOP_EN PHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF`

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the phase generator |
| CLK | in | CMOS | 2 MHz chopper clock |
| RST_N | in | CMOS | generator reset from the chip's power-on reset, low while the supply ramps; it must rise within 50 us of VDD reaching its final value |
| CHOP_EN | in | CMOS | 1: chopping; 0: phases held as PHASE says, for trim and DC tests |
| PHASE | in | CMOS | static phase while CHOP_EN is 0 (0: phase 1, 1: phase 2) |
| TRIM[4:0] | in | CMOS | trim code, 16 is the centre, a higher code gives a higher Vref |
| VREF | out | 1.200 V | filtered reference into a 2 pF high-impedance load |

## Operation

A PTAT current, set by VT ln 8 across R1 between a pair of pnp stacks at 1:8, flows in the two core
branches and is mirrored into the output branch. There it flows through the trim string and R2 into Q3,
whose shunt Rs takes about 41% of it, so that the zero-TC voltage of the branch sits at the trim target.
The amplifier holds the two core emitters equal. Its input, output and load mirror are chopped by phases
that chopgen makes from CLK, divided by four to 500 kHz. The trim code picks one of 32 taps of the string
(about 0.2% of 1.200 V a step) and the RC filter behind the tap removes the chopper's ripple.

While RST_N is low the generator's flops are cleared, the filter is bypassed and the chopper rests in
phase 1. After RST_N rises the bypass stays closed for 128 CLK periods (64 us) and opens in the middle of
a phase, so that the filter's own time constant does not add to the start-up. The start-up block pulls
GATE down while the sensed core current is below 13 to 25% of its working value and lets go once the core
runs. With CHOP_EN low the chopper stands in the phase that PHASE names, and every phase output is a
combinational function of PHASE, which the trim procedure uses.

The chopper needs CLK. If CLK stops after RST_N has risen, or RST_N is held low, the chopper stands in one
static phase and Vref moves away from its chopped value by the amplifier's raw offset times the gain of
about 10.4 from the amplifier's input to the tap. For the mismatch sample of largest raw offset among the
20 of CI (sample 13, about 2.1 mV) that is 22.3 mV, or 1.86% of 1.200 V, outside the 1% that the part holds while it
chops. Nothing inside the IP detects a stopped clock, so the system must supervise CLK and RST_N
wherever Vref is used. The chop bench prints the shift for every run as stopped_clock_mv.

## Electrical characteristics

Every figure below comes from the whole `signoff run signoff/bandgap.toml` of CI (`.ci/run`) on a clean clone
of commit 2e469b9. "Extracted" means the core from its layout with the other blocks as schematic, as every
whole-circuit bench runs. DC figures are the mean of the two static chopper phases. Mismatch rows take 20
seeded samples at tt.

| Parameter | Condition | Limit | Figure | Corner | View |
|---|---|---|---|---|---|
| Box tempco after trim | -40 to 125 C, 1.8 V | at most 50 ppm/C | 30.9 ppm/C | tt | extracted |
| Vref error after trim | -40 to 125 C, 1.62 to 1.98 V | at most 1.0% | 0.26% (code 15), 0.32% (code 16), 0.30% (code 16) | slow_cold, tt, fast_hot | extracted |
| Vref error after trim, mismatch | as above | at most 1.0% | 0.28 to 0.68% (codes 12 to 20) | tt, 20 samples | extracted |
| Untrimmed Vref at code 16 (stretch) | 27 C, 1.8 V, 3 sigma about the mean | within 1.5% | -1.11 to +1.54%, missed | tt, 20 samples | extracted |
| Residual input offset, chopped | untrimmed | at most 200 uV | 15.1 uV; 4.4 to 56.0 uV over the samples | tt | extracted |
| Chopper ripple at VREF | peak to peak | at most 1 mV | 7.0 uV, 7.1 uV, 12.9 uV | slow_cold, tt, fast_hot | extracted |
| Chopper ripple at VREF, mismatch | peak to peak | at most 1 mV | 3.2 to 140.3 uV | tt, 20 samples | extracted |
| Supply current | chopping | at most 60 uA | 21.8 uA (15.5 uA at slow_cold, 31.9 uA at fast_hot) | tt | extracted |
| Chopped Vref at code 16 | chop-period average | 1.164 to 1.236 V | 1.1992 V, 1.2038 V, 1.1974 V | slow_cold, tt, fast_hot | extracted |
| Chopped against static Vref | 27 C | at most 1.2 mV | 0.07 uV | tt | extracted |
| DC PSRR | mean of the static phases | at least 45 dB | 80.8 dB | slow_cold | extracted |
| Settling after a 10 us supply ramp | within 0.1% of final | at most 200 us | 73.6 us, 56.1 us, 59.7 us | slow_cold, tt, fast_hot | extracted |
| Vref after a 1 ms supply ramp | static phase 1 | 1.164 to 1.236 V | 1.1991 V, 1.2038 V, 1.1975 V | slow_cold, tt, fast_hot | extracted |
| Loop phase margin | worst static phase | at least 45 deg | 87.7 deg at 40.5 kHz, 87.4 deg at 56.3 kHz, 86.5 deg at 73.6 kHz | slow_cold, tt, fast_hot | extracted |
| Output noise 0.1 to 10 Hz (stretch) | .noise estimate in static phase 1, input pair's flicker removed | at most 20 uVrms | 87.3 uVrms, missed | tt | extracted |
| Model against transistors | largest Vref error, -40 to 125 C, code 16 | at most 2 mV | 0.025 mV | tt | model and extracted |

The ripple figure is the peak-to-peak of VREF over the last five chop periods of the chop bench, which
start 4 us after the filter's bypass opens. In the plot below (commit edc5123, tt) most of it is the filter
still settling from the bypass release, about 0.7 uV/us; with that slope taken out, the ripple itself is
0.3 uVpp.

The supply gain that the model derives from its block runs is -0.029 mV/V at 27 C, and the trim steps are
2.39 mV (0.200% of 1.200 V) at tt, reaching -3.19% and +2.99% from code 16.

## Phase generator

chopgen divides CLK by four, makes the non-overlapping input phases and their complements, puts the output
and load phases one inverter behind them, and holds the filter's bypass for 128 CLK periods after RST_N
rises. Its figures come from the same CI run.

| Parameter | Limit | Figure | Source |
|---|---|---|---|
| Dead time, smallest over both pairs | | 2.26 ns, 1.37 ns, 1.09 ns (slow_cold, tt, fast_hot) | chop bench, transistors |
| Output phase lag, smallest to largest | | 0.26 to 0.27 ns, 0.15 to 0.16 ns, 0.10 to 0.13 ns | chop bench, transistors |
| Phase to complement skew, largest | | 26 ps, 14 ps, 33 ps | chop bench, transistors |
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
   1.200 V, with the Vref expected there (here code 13, 1.20284 V).
2. Read Vref at that code and run the procedure again with both readings
   (`python3 -m bgr.production_trim --meter-ohms 1e10 16=1.2100 13=1.2029`). It checks the second reading
   against its prediction within half a step, and returns 0 with `check = pass`. Where the check fails,
   the two readings give the part's own step, and the code it then names is read and checked once more.

A part whose static phases lie far apart is trimmed like any other, because only their mean is read.

The prediction starts from the typical part of the model (bgr/typical_parameters.json, generated by
`make typical_parameters`). A part's distance from the typical part at code 16 is taken as PTAT, because
the pnp pair's IS mismatch, the mirror ratio and R2/R1, which make most of the untrimmed spread, all move
the PTAT term. Centring the box rather than the 27 C point matters because the typical curve peaks near
35 C, and its 27 C point sits 2.8 mV above the middle of its box.

In the CI run the trim bench also ran the procedure on the transistors' own taps. It chose the same code
as the bench's search for the code nearest the target in 15 of 23 runs and a code one step higher in the
other eight (samples 4, 5, 6, 7, 12, 14, 15 and 20), and every check passed.

Over 1000 model parts drawn with the spread of 20 transistor samples (`make yield`, doc/trim_yield.md), the
procedure trims every part within 1%: the largest error after trim has a mean of 0.40% and a worst of
0.87%, against 0.30 to 0.71% in the 20 transistor samples of the CI run of edc5123, the design whose
spread it drew.

## Model

bgr/model.py solves the core as a designer would by hand, with each device's behaviour taken from a block
run at the same corner:

- VBE1(r1 I2) = VBE2(I2) + I2 R1 - Vos, for the PTAT current I2 in Q2's branch, where VBE1 and VBE2 come
  from one pnp unit's VBE against its emitter current at 2 and 16 units, r1 is P1's current over P2's and
  Vos is V(EB) - V(EA) that the amplifier holds.
- I3 = r3 I2 = IQ3(VE3) + VE3 / Rs for the output branch, with r3 P3's current over P2's.
- Vref = VE3 + I3 (R2 + code x R_step).

The model bench (bgr/model_bench.py) makes the parameters in three block runs: one pnp unit swept in
emitter current and temperature, with one unit each of R_U, Rs and the trim step; the amplifier with its
mirror and start-up in both static phases at 1.62, 1.8 and 1.98 V, closed through a servo in place of the
core so that P2 carries the model's core current, which gives Vos, r1 and r3 over temperature and supply;
and the same blocks chopping at 27 C, which gives the chopped offset (27.7 uV against 16.2 uV for the
static mean at tt). It then sweeps the whole circuit at code 16 from -40 to 125 C and holds the model's
Vref against it. Under mismatch the model bench gives each sample's parameters and the spread of eight pnp
units, eight R_U, four Rs and four trim-step units, which `make yield` draws from.

## Plots

Each plot is drawn by scripts/datasheet_plots.py from the benches' outputs (`make datasheet_plots`), and
names its run in its footer: signoff sim at tt on commit edc5123, extracted core.

![Vref against temperature after trim](datasheet_vref_temperature.png)

![Vref against trim code](datasheet_vref_code.png)

![Start-up](datasheet_startup.png)

![Chopper ripple at VREF](datasheet_ripple.png)

The trim yield over 1000 model parts (`make yield`):

![Trim yield](trim_yield.png)

## Layout

The core is drawn by scripts/draw_core.py and takes 22,158 um2. It has no DRC error in KLayout's or
Magic's deck, and matches its schematic in LVS (signoff/core.toml, same CI run). The other blocks are
schematic.

![bgr_core layout](bgr_core_layout.png)
