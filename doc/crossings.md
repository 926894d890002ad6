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
the same limits here. Every block chops, trims and starts at every crossing. Two cases were found; the
bench case below is mended, and the PSRR case is an open item in signoff/pending.

**Mended since.** With dynamic gmin stepping in steps of 3 rather than 10 (`.option gminfactor=3` in
benches/psrr.sp), the psrr bench at slow_cold_rc_low converges in both phases at 1.198 V, the chop and
slowramp runs' value, and reads 56.9 dB. The other crossings and the sign-off corners give the same
figures as before (57.8 dB at slow_cold, 62.5 dB at tt, 63.2 dB at fast_hot), in single psrr runs of
commit 392e1ce with that option.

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
with `--at release=60u` over the mismatch samples up to the chosen one, using
tests/cases/settle_late_reset_mismatch.toml, whose row holds every sample to the settle limit of 200 us.

signoff numbers the samples from 1 and gives sample k the seed k. `--samples N` runs samples 1 to N with
the nominal run and takes no N below 2, so the target runs every sample up to the chosen one.

We chose the sample from the chop bench over the 20 samples of the mismatch rows,
`signoff sim signoff/bandgap.toml chop --corner tt --samples 20 -j 4`, on the same design and extracted
core. The raw offset is half the change of V(EB) - V(EA) between the two static phases. The extracted
core draws its devices' mismatch in another order than the schematic, so the choice holds for the
extracted core only (on the schematic core, sample 16 was largest at 1.70 mV).

| Sample | Raw offset | tap_gain | Chopped residual (offset_uv) |
|---|---|---|---|
| 12 | 1.78 mV | 10.42 | 10.0 uV |
| 13 | 1.55 mV | 10.50 | 5.9 uV |
| 19 | 1.20 mV | 10.50 | 10.7 uV |
| 16 | 1.18 mV | 10.39 | 2.3 uV |
| 1 | 1.13 mV | 10.46 | 35.6 uV |

The run took about 26 minutes on six cores.

| Run | settle_us | Limit | Final Vref |
|---|---|---|---|
| tt, nominal | 54.3 us | at most 200 us | 1.2038 V |
| tt, sample 12 | 79.8 us | at most 200 us | 1.2009 V |
| tt, samples 1 to 11 | 51.3 to 77.7 us | at most 200 us | 1.1952 to 1.2125 V |

Every sample settles within 80 us, 20 us after RST_N rises, and so sits well inside the limit.

Two things failed on the way, both in the benches. In the first run, on the schematic core, samples 1, 4
and 15 gave no value because PI1 rose every 1.5 us after 101 to 111 us. bgr/clock.py wrote the PWL times
with six significant digits, so from 100 us on the points of each rising edge merged
(`100000n 0 100000n 0.25 100001n 0.5`). The times are now written to 0.1 ns. In the run above, samples 7
and 9 were then refused because their waveform repeated a time: ngspice took steps at a clock edge that
wrdata's eleven digits do not resolve. The post now keeps the last row of a repeated time and still
refuses a time that goes back; read again with it, sample 7 settles in 74.2 us and sample 9 in 58.2 us,
which the table includes.

**Traced since, not mended.** With the supply injected at each VDD terminal alone (ff, 125 C, 1.62 V), the
mirror legs make the whole gain of 0.0199 V/V (P1 +2.61, P2 -8.01, P3 +5.42 V/V), and no other block
reaches 1 mV/V. OTOP sits the trim string and R2 above Q3, so P3's upper device keeps 0.17 V of VSD and a
gds/I of 0.57/V, against 0.90 V and 0.085/V in P1 and P2. We made three attempts in scratch copies of the
design, each judged by the psrr bench at fast_hot_low_supply:

| Attempt | Change | psrr_dc |
|---|---|---|
| 1 | upper devices resized, 120/3 to 480/6 | 31.7 to 37.3 dB (35.5 dB at 480/3) |
| 2 | lower devices resized, 60/8 to 160/8 | at most 39.2 dB (38.6 dB at 80/8) |
| 3 | a string of R_U between each of P1's and P2's upper devices and EA and EB, so that all three legs see the same VSD | 65.0 dB with 41 units; 73.5 dB with 40.8 units and P3's lower device at 39.85/8 |

The match is sharp: 40, 41 and 42 units read 44.3, 65.0 and 39.0 dB. With 41 units the untrimmed Vref at
code 16 rose by 1.7 mV and the untrimmed_spread stretch row read up to +1.61% over 20 samples, so the
recommended form narrows P3's lower device by 0.4% (w 39.85) and uses 40 units of R_U plus one of
l 14.154 in each string. That form read 73.5 dB at fast_hot_low_supply (48.4 dB in the worst of 20
samples), 72.2 dB at slow_hot_rc_low and 66.3 dB at slow_cold, and met every row of `make crossings`, with
trim at tt at 30.45 ppm/C and 0.297%. Its chop and trim runs over 20 samples, startup at fast_hot and a
whole CI run were not made, and it costs 81.6 R_U units in the mirror, so it is not in the design yet.
The mirror would take a VSS port for the strings' bodies, which bgr_top and the model bench's decks
follow.
