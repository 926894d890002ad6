# Crossings and the late reset

The three sign-off corners move process, temperature, supply and the passives together: slow_cold is ss,
-40 C, 1.62 V with res and cap high, and fast_hot is ff, 125 C, 1.98 V with res and cap low. The
specification's ranges allow other combinations, so we ran each block's shortest bench once at four of
them, outside CI, and we ran the start-up with RST_N released as late as it may be on the mismatch sample
with the largest raw amplifier offset.

Every figure here comes from the design of commit 5167fa6 (self-cascoded mirror, trim step of 3/17 R_U)
with the core extracted from its layout and the other blocks as schematic, as the models configuration
simulates them. The late-reset runs also have the clock of bgr/clock.py with its times written to 0.1 ns.

## Crossings

`make crossings` runs every bench below at every crossing, one run at a time on one core, with the case
configuration tests/cases/crossings.toml. Each run leaves its deck, log and table in
build/crossings/CROSSING/BENCH. The whole target takes about 19 minutes on one core; we ran the four
crossings side by side.

| Crossing | Process | Temperature | Supply | Res and cap | What it stresses |
|---|---|---|---|---|---|
| slow_cold_rc_low | ss | -40 C | 1.62 V | low | the amplifier's input common mode and tail at their tightest, with the most core current and the least C_GATE |
| fast_hot_low_supply | ff | 125 C | 1.62 V | typical | fast and hot devices at the low supply |
| fast_hot_rc_high | ff | 125 C | 1.98 V | high | the most leakage against the smallest core current and the largest filter resistor |
| slow_hot_rc_low | ss | 125 C | 1.62 V | low | the largest PTAT current at the lowest mobility, which leaves P3 and the output branch the least headroom |

Slow transistors with low passives at -40 C and 1.62 V is the first crossing itself, so the fourth one
takes the hot end.

The whole circuit is the testbench for every block, so each block is covered by the shortest bench that
depends on it.

| Block | Bench | What shows the block working |
|---|---|---|
| bgr_core | psrr | Vref and the drop on R1 in both static phases |
| bgr_mirror | psrr | DC PSRR, which falls as soon as P1, P2 or P3 leaves saturation |
| bgr_amp | stability | loop gain, unity-gain frequency and phase margin in both static phases |
| bgr_startup | slowramp | the core's current (r1_ratio) and Vref after a 1 ms ramp from 0 V |
| bgr_trim | trim | code, step and range at 27 C and 1.8 V, box and error over -40 to 125 C and 1.62 to 1.98 V |
| bgr_filter | chop | ripple at VREF with the bypass open, chopped Vref against the static one |
| chopgen | chop | PI1 every 2 us, dead time, output lag and the bypass release |

The trim bench sets its own temperatures and supplies, so only a crossing's process and passives reach
it, and slow_cold_rc_low and slow_hot_rc_low gave the same trim run.

| Block (bench) | Figure | Limit | slow_cold_rc_low | fast_hot_low_supply | fast_hot_rc_high | slow_hot_rc_low |
|---|---|---|---|---|---|---|
| core (psrr) | Vref, static phase 1 | 1.164 to 1.236 V | **1.1456 V in phase 1, from a transient op** | 1.1962 V | 1.1981 V | 1.1978 V |
| mirror (psrr) | dc_db | at least 45 dB | **no value** | **34.0 dB** | 63.4 dB | **34.5 dB** |
| amp (stability) | pm_deg (unity gain) | at least 45 deg | 87.5 (55.9 kHz) | 87.2 (58.0 kHz) | 87.1 (51.4 kHz) | 86.9 (74.4 kHz) |
| startup (slowramp) | vref_v (r1_ratio) | 1.164 to 1.236 V | 1.1980 V (1.012) | 1.1962 V (1.014) | 1.1981 V (1.014) | 1.1978 V (1.015) |
| trim (trim) | box_ppm | at most 50 ppm/C | 31.1 | 30.1 | 30.0 | 31.1 |
| trim (trim) | err_pct (code, step) | at most 1.0% | 0.45% (15, 2.41 mV) | 0.32% (16, 2.38 mV) | 0.30% (16, 2.38 mV) | 0.45% (15, 2.41 mV) |
| filter (chop) | ripple_mvpp | at most 1 mV | 6.2 uV | 10.0 uV | 6.8 uV | 9.5 uV |
| filter (chop) | vref_v | 1.164 to 1.236 V | 1.1982 V | 1.1962 V | 1.1980 V | 1.1978 V |
| filter (chop) | dc_gap_mv | at most 1.2 mV | 0.15 | 0.03 | 0.002 | 0.013 |
| amp (chop) | offset_uv | at most 200 uV | 33.2 | 22.5 | 20.3 | 9.8 |
| all (chop) | idd_ua | at most 60 uA | 19.2 | 25.6 | 23.1 | 30.2 |
| chopgen (chop) | dead time, output lag | | 2.26 ns, 0.25 ns | 1.50 ns, 0.15 ns | 1.08 ns, 0.12 ns | 2.05 ns, 0.23 ns |
| chopgen (chop) | bypass release | 128 clocks after RST_N, 64 us | 64.004 us | 64.003 us | 64.002 us | 64.004 us |

The specification binds DC PSRR at the slow corner, 1.62 V and -40 C only. The other rows bind at every
corner or at typical alone (supply current, the chopped-to-static gap and the box), and we hold them to
the same limits here. Every block chops, trims and starts at every crossing, and two cases are open
items in signoff/pending.

At slow_cold_rc_low the psrr bench's operating point in static phase 1 did not converge. Dynamic and
true gmin stepping and source stepping failed, and ngspice's transient op ended at 1.1456 V, which the
post refuses. Phase 2 converged, and the chop and slowramp runs at the same crossing reach 1.198 V, so
the circuit works there and the bench's operating point does not. With the schematic core and the
mirror before its self-cascodes the same bench read 45.5 dB.

Both hot crossings at 1.62 V give 34.0 and 34.5 dB, against 63.4 dB at 125 C and 1.98 V. The mirror
before its self-cascodes read 29.7 and 30.0 dB there. In an operating point at fast_hot_low_supply
every upper mirror device is saturated and the lower ones sit at their saturation edge (0.21 V against
0.22 V), which a self-cascode allows, so the mirror alone does not explain the loss; we have not traced
the path yet. The trim bench sweeps 1.62 V at 125 C too, and vref_trimmed still holds there (0.32% at
ff, 0.45% at ss), so the miss is in rejection and not in accuracy.

## Start-up with a late reset

RST_N keeps the chopper static, so until it rises Vref is off by the amplifier's raw offset times the gain
of about 10 from EB - EA to the tap. The latest release is 50 us after VDD reaches its final value, which
is 60 us in the startup bench's 10 us ramp. `make settle_late_reset_mismatch` runs the startup bench at tt
with `--at release=60u` over mismatch samples 1 to 16, using tests/cases/settle_late_reset_mismatch.toml,
whose row holds every sample to the settle limit of 200 us. It ran in build/settle_late_reset_mismatch on
two cores and took 63 min 11 s.

signoff numbers the samples from 1 and gives sample k the seed k (`--seed S` moves to S x 10000 + k).
`--samples N` runs samples 1 to N with the nominal run, and takes no N below 2, so there is no way to run
sample 16 alone and the target runs all sixteen.

We chose the sample from the chop bench over the 20 samples of the mismatch rows:
`signoff sim signoff/bandgap.toml chop --corner tt --samples 20 -j 2 --out build/offset_scan`, run on the
schematic before the core was drawn, with the same devices as 3addd99. The raw offset is half the change
of V(EB) - V(EA) between the two static phases in each sample's run.log. The psrr bench's static Vref
gives the same order at 3addd99. The extracted core draws the samples in another order, so this choice
holds for the schematic only.

| Sample | Raw offset | Split of VTAP between static phases | Chopped residual (offset_uv) |
|---|---|---|---|
| 16 | 1.70 mV | ±17.7 mV | 4.3 uV |
| 6 | 1.59 mV | ±16.5 mV | 11.6 uV |
| 8 | 1.50 mV | ±15.4 mV | 2.5 uV |
| 9 | 1.25 mV | ±12.9 mV | 18.1 uV |
| 3 | 1.13 mV | ±11.7 mV | 1.7 uV |

| Run | settle_us | Limit | Final Vref |
|---|---|---|---|
| tt, nominal | 54.9 us | at most 200 us | 1.2001 V |
| tt, sample 16 | 79.4 us | at most 200 us | 1.2057 V |
| tt, samples 2, 3, 5 to 14 | 50.5 to 79.2 us | at most 200 us | 1.1980 to 1.2055 V |
| tt, samples 1, 4 and 15 | no value | | |

In sample 16 the chop-period average of Vref sat 17.3 mV above its final value just before the release,
close to the raw offset times the tap gain of 10.3 (17.5 mV). It was within 0.1% of final from 79.4 us, 19.4 us
after RST_N rose, and stayed there through the bypass release at 124 us. The last five chop averages
agreed within 0.9 uV.

Samples 1, 4 and 15 gave no value, because the post found PI1 rising 1.5 us after the previous rise,
13, 72 and 21 times, from 111, 101 and 105 us on. The clock is at fault, not the generator. bgr/clock.py
writes the PWL times with six significant digits, so from 100 us on the points of each rising edge
collapse (`100000n 0 100000n 0.25 100001n 0.5 100002n 0.75 100002n 1`) and ngspice warns of
non-increasing PWL time points. With the times written to 0.1 ns, in a copy of the same tree, samples 1
and 4 settled in 72.8 and 70.9 us with no warning, and the nominal run moved by 0.01 us. The chop bench
stops at 78 us and never meets this, but the startup bench runs to 210 us, so its nominal runs take their
final value from the damaged part of the clock as well.
