# Design failures

Each entry is a failure met while building the circuit and its benches, with its cause and the fix.

## Core and mirror

- **Q2 was one unit in a tuning run.** The kit's pnp subcircuit takes `mult` only in its mismatch terms, so
  `mult=16` gave one unit and the 1:8 ratio came out inverted. Every unit is now its own instance.
- **A regular pfet mirror left no room for the amplifier.** pfet_01v8 at L = 8 um needs a VSG of 1.26 V at
  slow_cold, which puts GATE at 0.36 V. The mirror uses pfet_01v8_lvt (VSG 0.8 V there).
- **No model for the start-up pull-up.** pfet_01v8 has no bin above L = 20 um, and ngspice stopped with
  "could not find a valid modelname" for L = 40 um. It is now two L = 20 um devices in series.
- **The centre code sat 2.5% high, and the flat curve at code 22.** The first values of R2 and Rs came from
  a tuning run with an ideal amplifier and a trim string without temperature coefficient. Retuned on the
  whole circuit: Rs from 180 to 120 units (the flat code's voltage fell from 1.217 V to about 1.202 V) and
  R2 from 38 to 36 units.
- **Loop unity-gain frequency 29 kHz at tt and 20 kHz at slow_cold.** C_GATE of 90 pF was sized for a
  pair transconductance that the amplifier does not reach. C_GATE is now 45 pF (54 kHz at tt).

- **Lengthening the mirror did not raise its output resistance.** pfet_01v8_lvt at ss and -40 C keeps
  3.6%/V of gds/I at 0.40 V and 2.5%/V at 0.81 V for every L from 8 to 20 um. In the whole circuit 40/20
  gave 42.8 dB of PSRR, 100/20 47.0 dB and two 40/20 in series 42.1 dB, against 46.7 dB. The legs became
  self-cascodes (57.8 dB at slow_cold).
- **A self-cascode with the upper device's well on its own source did not converge.** Every gmin and
  source step failed in phase 0, and the transient op gave 1.219 V. The wells stay on VDD.
- **Upper devices of 320/4 and 640/4 fell back to the transient op** in phase 0 (1.144 V and 1.058 V).
  240/3 converges at every corner.
- **A self-cascoded SENSE copy made dynamic gmin stepping fail** at 5 of 6 operating points. SENSE stays
  one device, 9.4/8, so that it still carries a quarter of a leg's current.
- **The start-up let go just below the working current.** At ff, -40 C, 1.98 V with high passives the pfet
  pull-up sourced 478 nA against the sensed 540 nA. Over 20 samples DECIDE reached 449 mV and the pull-down
  passed 1.03 nA into GATE, which moved phase 1's Vref by 0.47 mV. The pfet's current moved three times
  over the corners against the sensed PTAT current, so the ratio spread 6.5 times. Seven pfets in series
  gave a margin of 4.0 there but started late at 125 C and 1.62 V (1.11 ms on the 1 ms ramp). Four
  decision copies with the pair gave 4.5, but slowramp read 0.94 V there, because the core crept up from
  a threshold of 1/18 of its current. The decision now has four copies of the sensed current against one
  3.2 MOhm res_xhigh_po, which follows the core's R. The margin is 4.0 to 7.6 over the corners and
  crossings and at least 3.80 over 20 samples (doc/crossings.md).
- **At ff and 125 C with high passives the core came up after the bypass had opened.** With RST_N at the
  end of the 10 us ramp, Vref settled in 244.8 us at 1.98 V and 257.3 us at 1.62 V, against 200 us; with
  RST_N 50 us later, the only release the startup bench tried, in 113.7 and 117.6 us (420 us runs of
  tests/cases/settle_release.toml on the design of commit 0f97495). The pull-down let go at about 16% of
  the working current. The amplifier's bias is a copy of the core current, so its IBIAS node, about 40 pF
  of gate, charged from 0.6 uA, and the amplifier then pulled GATE with about 0.1 uA. GATE reached its
  working point near 90 us, the bypass opened at 73.5 us with VTAP near 0.8 V, and VREF followed through
  the filter. The start-up now drives IBIAS through an nfet follower whose gate, ASSIST, one more sensed
  copy pulls down against a 2.7 MOhm pull-up, so the amplifier has its bias from the ramp on.
- **The first bias assist had no operating point in two mismatch samples.** An inverter on ASSIST drove a
  pfet of 0.42/4 that added 2 to 4 uA to IBIAS, which brought GATE to its working point by about 35 us at
  ff, 125 C, 1.62 V with high passives, against about 45 us with the follower. In CI on commit 933c47a the
  trim bench's point at 1.62 V and -40 C found no Newton solution in samples 5 and 11 (dynamic gmin, true
  gmin and source stepping failed, and the transient op ended at 1.054 V), so six rows of the mismatch samples had no value. The
  same decks converged at once without the pfet, and with the follower in its place. A pfet of 0.42/8
  needed gmin stepping. The assist is the follower, whose current falls gradually with ASSIST.
- **P3's self-cascode lost its output resistance at 125 C and 1.62 V.** OTOP leaves the leg 0.375 V, and
  psrr_dc read 34.0 dB at ff and 34.5 dB at ss with low passives. Larger W/L at the same gate areas gave
  40.6 dB and cost 9 dB at slow_cold; a regular-Vt cascode on its own bias gave 52.4 dB; a regulated cascode
  with a bias branch of its own found no operating point at slow_cold. P3 is now a regulated cascode whose
  amplifier's tail mirrors the amplifier's IBIAS diode: 64.2 dB or more at every crossing and code, 60.4 dB
  in the worst of 20 samples at ff, 125 C, 1.62 V (doc/crossings.md).
- **The upper devices' gates cut the unity-gain frequency by 11 to 14%.** C_GATE went from 25 to 21 units
  (54.7, 39.4 and 71.2 kHz at tt, slow_cold and fast_hot).
- **ngspice's `tf` crashed on the whole circuit.** The supply-path gains were read with `ac` at 1 Hz, one
  source at a time.

## Amplifier

- **PMOS cascode in triode.** The first cascode-gate diode (lvt 0.42/8) was far too dense. A wider diode
  fixed it.
- **Output-side cascode in triode at fast_hot.** A strong-inversion bias diode's overdrive about doubles
  from slow_cold to fast_hot, while only 0.45 V is left under GATE there. The diode was retuned and the
  cascodes widened to 32/4.
- **Pair in triode at fast_hot, 56 dB of gain.** The NMOS cascode diode put the folding nodes at 0.51 V
  while the lvt common source sits near 0.6 V at ff and 125 C. A 0.6/8 diode puts them at 0.18 to 0.33 V.
- **Gain only 76 to 78 dB.** lvt devices have little output resistance at low VDS. The pair went to L = 2 um,
  the NMOS cascodes to 8/8 and the PMOS cascodes and loads to regular-threshold devices.
- **Folding and mirror poles at 4.3 and 2.5 MHz.** The cascode branches ran at 0.4 uA while the pair's drain
  junction loads the folding node. The sinks were raised to 6/8 of I_u and the loads narrowed.
- **The pair runs at an inversion coefficient near 0.45, not 0.1.** With this lvt model's slope factor of
  1.47, IC 0.1 at 1 uA needs W/L near 450 a side, and that drain capacitance pulls the folding pole under
  5 MHz. The pair runs 1.5 uA a side at W/L 160 (gm 32 uS).
- **A latched state with GATE low.** With GATE near 0.2 V the core current runs away (40 to 400 uA) while
  the amplifier's tail and PMOS side run out of headroom and its IBIAS sinks keep growing, so it pulls GATE
  further down. ngspice's operating point landed there at tt, 1.62 V and -40 C, and a trim sweep read
  1.56 V. The start-up's pull-down was weakened to about 15 uA so that it stops near the working point, and
  an over-current guard in the start-up (I_u / 64 against a copy of the weak pull-up, tripping at about
  10 uA at slow_cold) pulls GATE up. The trim sweep at tt is smooth since.

## Trim and filter

- **Leakage through R2.** With the switch tree's n-well on VDD the diffusions added 1.6 nA to R2's current
  at fast_hot, 0.28 mV at VTAP. The tree's well is tied to OTOP, which keeps the leakage in the string.
- **Slow start-up at slow_cold.** Regular pfet switches (threshold near 1 V at ss and -40 C) nearly turned
  off while VTAP was below 1 V during start-up. The tree and the bypass use pfet_01v8_lvt.
- **False operating point of the filter.** With the bypass well on VTAP, Newton settled at ff and -40 C
  with VREF near -520 kV: res_xhigh_po's body has negative resistance above about 220 V a unit. The bypass
  well is back on VDD.
- **res_xhigh_po overflows in the first Newton steps.** From an all-zero guess the body's expression
  prints `Error: ... out of range for ^`, which voids a run, although ngspice recovers. Every bench sets
  nodesets of 1.2 V on the filter's nodes, and the trim bench's temperature sweeps skip the direct Newton
  step (`option noopiter`), because ngspice solves every temperature point from the junctions' initial
  guess.

- **Trim step 0.187%, range -2.99% to +2.81%.** Each step was six R_U in parallel (2.25 mV at tt), and
  the tt target took code 18, which left 2.4% above it for mismatch. Each step is now one unit with the
  head and body of 3/17 of R_U: 2.38 mV (0.198%) at tt and -3.17% to +2.97% from code 16, with the target
  at code 17 at every corner. The longer string above the tap raises OTOP by 4 mV, which costs 0.2 mV of
  P3's headroom at 1.62 V and 125 C: err_pct at tt went from 0.47% to 0.49% and the box from 29.41 to
  29.55 ppm/C (trim at tt, schematic).
- **The untrimmed spread stretch row is missed.** In the CI run of commit 2e469b9, the first to measure
  it with the regulated cascode mirror in every sample, the 20 samples at code 16 read -0.57 to +0.98%,
  with a mean of +0.21% and a sigma of 0.44%, so 3 sigma reaches +1.54% against 1.5% (the run of edc5123
  read a sigma of 0.41% and +1.46%). The row gates nothing, and every part still trims within 1%
  (0.28 to 0.68%). It stays in signoff/pending for the next issue, which tightens the untrimmed spread.

## Layout

- **Bus tracks the core's whole width.** The first drawing ran every met2 track of the bus from end to
  end, with PI1 beside INN. Its extracted netlist coupled 11 fF from PI1 to INN, and the chopped Vref at
  tt sat 5.77 mV above the static one, with offset_uv 573. Each track now ends at its last drop, and the
  phases run below VDD (dc_gap_mv 0.13 on the extracted core).

- **2 fF of unbalanced phase coupling fails chopped_matches_dc.** With the route loads in, 2 fF planted
  from PI1 to INP moved the chopped Vref at tt by -1.20 mV (dc_gap_mv 1.200), and 2 fF from PO1 to fold_p
  by +1.25 mV (1.249 mV). Over 20 samples the gap reached 1.560 mV (sample 1) and 1.565 mV (sample 15),
  while offset_residual held at 152.2 and 182.9 uV. Not mended, because the routes are not drawn yet. The
  routing rule in the README limits each phase's unbalance to 0.5 fF, and `make coupling_stress` is the
  check.

## Phase generator

- **Icarus refused an instance named `cell`,** a reserved word of Verilog-2001 configurations, which Yosys
  accepted. Renamed to `delay`.
- **Dead time too short.** Four dlygate4sd3_1 a feedback path gave 1.7 ns at fast_hot. The chains were
  lengthened to seven clkdlybuf4s50_1 (2.3 ns at fast_hot).
- **Leaky delay cell.** In the ss model the hvt pfet of dlygate4sd3_1 leaks 18 nA a device at -40 C and
  0.66 uA at 125 C, and the generator drew 24 uA at ss and 125 C. clkdlybuf4s50_1 brought it to 1.3 uA.
- **Skipped counts.** The divider's flip-flops skipped counts in ngspice at fast_hot even with a tight time
  step, until a clkbuf_2 gave them a sharp clock edge. This is taken as a simulator effect (the Liberty
  hold time at slow clock edges is about zero), and the buffer as cheap insurance.
- **The divider's counts were dropped by the clock source, not by the flops.** At the default truncation
  tolerance ngspice loses the breakpoints of `pulse()`, and of a `pwl` repeated with `r=`, in some periods. It
  then takes one 0.56 ns step from the start of a CLK edge, and within that step, with CLK at 0.46 V, a flop
  of the divider flipped to a false Newton solution. PI1 rose with a 1.5 us period at tt and fast_hot.
  trtol=2 or 1 counted correctly at 40 to 100% more cost. The benches now take CLK from a PWL written out
  point by point (build/clock.inc, by bgr/clock.py), every 0.5 ns on each rising edge, which counted every
  edge at all three corners at the default trtol.
- **The generator cost more than the analog blocks.** 85 cells (775 transistors) of which 43 were delay
  cells, and 20 us of the whole circuit took 381 s with the written-out clock. The generator is now 37 cells
  (350 transistors): a Johnson divider, one four-cell delay for the dead time, the output phases one
  inverter behind the input phases and a ripple counter for the bypass. The same 20 us take 53 s.
- **Dead time 0.80 ns at fast_hot** with three delay cells in the lean generator. Four cells give 1.08 ns.
- **Phase and complement 100 to 450 ps apart.** A NOR's slow rise and the drivers' unequal rise and fall
  did not cancel, and inv_1 or inv_2 drivers made it worse at slow_cold. Equal clkinv_2 drivers, with
  inverters and tied-input NOR2 cells setting the order in which the gates' inputs arrive, bring the skew
  to 35 ps or less at every corner.
- **Icarus gave the kit cells no delay.** With FUNCTIONAL their models have none, without it every
  specify path is zero, and UNIT_DELAY reaches only the kit's flip-flops. The logic bench writes SDF from
  the typical Liberty at each cell's load, so non-overlap and the output lag show in event time.
- **The stock flow left the held cells unpowered.** set_dont_touch on the 23 phase-path cells made the
  flow's global_connect skip them, and 92 supply pins stayed open. A post-PDN step releases them,
  connects them and holds them again.
- **Reset removal failed on the ripple stages,** by 0.77 ns at the divider and 5.78 ns at BYPASS_N at the
  slow corner, because the ripple clocks' latency builds up stage by stage against an asynchronous RST_N
  with no input delay. Removal from RST_N is left out of hold timing (the SDC gives the reason), and
  recovery is still timed.

## Model

- **The open-loop offset sweep could not resolve the balance.** Swept open loop with the mirror's drains
  held, GATE jumped from 0.82 to 1.11 V within one 400 uV step, and 1601 points at 12 temperatures ran
  over 12 minutes for one supply. The bench now closes the loop through a 100 MOhm servo from P2's
  current error to the amplifier's input, one operating point a temperature, 5 s for both phases.
- **A layout fault renamed the core's inner nets.** With one Q2 unit's emitter left open, LVS could not
  match the extracted core, its inner nets kept names made of coordinates, and every bench that probes
  xtop.xcore.e2 failed in ngspice, which is no catch. E2 and EAS now carry labels in the drawing and keep
  their names.
- **The start-up fault crashed the psrr bench.** With the pull-down open, the psrr deck's operating point
  fell back to a transient op and its post refused the run at slow_cold. The fault is judged on
  startup_slow_ramp, where Vref stays at 0 V.

## Benches

- **The loop settled in the wrong state in a scratch bench.** A nodeset on GATE alone let the slow_cold
  operating point converge with the pair cut off. The chop bench starts its transient from the mean of the
  two static points, with GATE set by `.ic`.
- **A node's current was not found.** A voltage source inside a subcircuit is `v.xtop.vprobe` to ngspice,
  so `i(xtop.vprobe)` failed in the stability bench.
- **The chop bench's divider missed clock edges.** At ngspice's default truncation tolerance and a 100 ns
  maximum step, PI1 rose once in 20 us instead of ten times, so the early chop figures (a ripple of 7 uV,
  for example) were taken from a chopper that hardly chopped. The chop and startup posts check that PI1
  rose every 2 us over their record and fail the run otherwise. The cause and the fix are under the
  phase generator above.
- **res_xhigh_po overflowed in mismatch samples despite the nodesets.** A 1e14 ohm shunt on every node
  (`rshunt`) kept the matrix regular in the first cut, but it hid the filter's real fault (below), and
  with the eight-unit filter it made the noise bench read 6.9 V rms at tt: the small-signal matrix was
  near singular, and every device's gain to VREF read about 1e5 times high. The shunt is gone, and with
  the one-unit filter the noise bench reads 85.9 uVrms at tt, with or without it.
- **The filter's chain of eight units ran away.** res_xhigh_po's body resistance turns negative beyond
  about 7 V per um of a unit's length. In slowramp at fast_hot the inner nodes went from 8 mV to -11 kV in
  one step, and in operating points of mismatch samples they sat at up to 1.4e11 V while a current
  circulated through the closed bypass. The filter is now one unit of l = 253.6 um with no inner node.
- **The startup post read the supply ramp as a phase edge.** PI1 rises with VDD while the generator is
  held in reset, and the count check saw a 56 us period. It now checks from PI1's first fall.
- **The startup post refused the whole record.** Written without `linearize`, ngspice's first point comes
  at 5 ps, not 0, and the settling measurement required a point at 0. It now accepts a first point up to
  a hundredth of a chop period late.
- **The chop bench's offset figure read 8% high.** It divided by the large-signal ratio (VTAP - VE3) /
  (VEB - VE2) of 9.57, where the small-signal gain from EB - EA to VTAP is 10.3 at tt. The bench now
  measures that gain with two AC current injections in each static phase.
- **The trim bench's operating points were not robust.** ngspice solves each point of a `dc temp` sweep
  from scratch, and with mismatch or at the corners it landed on false points: taps near -450 V in two tt
  samples, VREF at 5.1 V at fast_hot, and no convergence at one slow_cold temperature. With the filter as
  one unit the false points went, but `option noopiter` sent every point to gmin stepping, which was slow.
  Every point now starts from nodesets of the 27 C solution: warm points are carried in one sweep, cold
  points are walked one deck at a time from the point one step warmer (carried cold points fell back to
  gmin stepping even at 1 C steps), and 1.62 V and 1.98 V start from a halfway supply. A run takes 1.5 to
  2 minutes in place of about 4.5.
- **Carried points stopped up to 61 uV short.** ngspice accepts a carried point once it is within reltol,
  1.2 mV at VREF. The sweep decks run at reltol 1e-5, within 2 uV of a point solved from scratch.
- **A transient fallback gave a false 1.08 V point** in a scratch trim run. Every post of a bench with an
  operating point now fails a run whose log shows ngspice's transient op.
- **One long unit for every core resistor bent the curve.** With R1, R2, Rs and the balancing resistor
  all of l = 75.6 um, the head share fell from 5% to 1.25% and the box rose to 30.1 ppm/C, and no Rs
  brought it below 29.9. R1 and R2 keep R_U, and only Rs and the balancing resistor use long units.
- **Rs of long units moved the box.** Its smaller head share gives it a tc 1.9e-5/K above R1's, which
  raised 125 C against -40 C by 0.06 mV (box 30.1 ppm/C). Lengthening the unit from 75.6 to 76.4 um
  (1% more Rs) put both ends of the box at the same voltage (29.4 ppm/C).
- **The clock's PWL lost its edges after 100 us.** bgr/clock.py wrote its times with six significant
  digits, so from 100 us on the points of each rising edge merged (`100000n 0 100000n 0.25 100001n 0.5`)
  and ngspice warned of non-increasing time points. In 3 of 16 mismatch samples of the startup bench the
  generator then skipped a state and PI1 rose every 1.5 us. The times are now written to 0.1 ns; the
  chop bench (78 us) never reached that part of the clock, but every startup run (210 us) did.
- **The stability bench took an unsettled transient op.** With the resistor pull-up of the start-up, the
  slow_cold point lost gmin stepping and the transient op stopped at 0.985 V. A transient from there
  reached 1.1991 V, so there was no second state. The bench steps gmin by 3, as psrr does, and a transient
  fallback counts as a false point.
- **The cascode loop's probe disagreed on its load.** The two-injection probe of the reference loop assumes
  a load at GATE that only loads it. P3's upper gate also couples to the cascode amplifier's input, so the
  two runs gave different load impedances and the bench stopped. That loop takes Middlebrook's rule, which
  assumes nothing of either side.
- **A false operating point passed the posts' checks.** At sf, -40 C, 1.62 V with high passives, a deck at
  ngspice's defaults converged in static phase 2 with 2.35 mV across the closed bypass and 8.37 uA from the
  supply, against 0 mV and 14.09 uA in the true point; Vref (1.19848 V) and the drop on R1 (39.66 mV)
  passed the window of the time. Every bench that reads an operating point now also refuses microvolts
  across the closed bypass, a drop on R1 off by more than 4 mV plus 3%, and a pair of phases whose mean
  drop or supply currents disagree, and solves a false phase again from the other's point (README,
  Benches).
- **Solving a phase from the other phase's point did not converge.** In the psrr bench at that crossing,
  with dynamic gmin steps of 3 at the default reltol, phase 2 fell back to the transient op (0.587 V).
  Nodesets on every node of phase 1's point failed the same way, because the generator's nodes and the
  phases sat at the other rail; without them, and without the amplifier's nodes, which the phases swap,
  it still failed. A sweep of PHASE from phase 1 carried it to another false point (1.2786 V, 50.2 mV on
  R1). At reltol 1e-5 both phases converge from scratch to the true point, so every static point is now
  solved at reltol 1e-5, and the nodesets from the other phase leave those nodes out.
- **The noise analysis fell back to a transient op at reltol 1e-5.** Its own operating point lost gmin
  stepping at tt and took 2 minutes, although the `op` before it converged. The noise bench keeps
  ngspice's default tolerance, at which the same point converges in 17 s.
- **The trim bench refused a part with a large raw offset.** It held each static phase alone to the
  window of 1.164 to 1.236 V, so a part whose phases read 1.2386 and 1.1852 V (mean 1.2119 V, a raw offset
  of 2.6 mV) printed err_pct 100. The started state is now judged on the mean of the phases.
- **A repeated time refused a startup run.** At a clock edge ngspice took steps shorter than wrdata's
  eleven digits resolve at 109.5 us, so the waveform repeated a time and the post refused 2 of 12 late-reset
  samples. The posts now keep the last row of a repeated time, and still refuse a time that goes back.
- **The pair check refused a working part in CI.** In the CI run of commit 6c6b6cc, trim's tt sample 12
  stopped at 1.62 V and -40 C: its phases drew 15.93 and 17.71 uA with 39.91 and 44.49 mV on R1, a raw
  offset of 2.3 mV. The check held the supply currents within 10% of each other, but every branch copies
  the core current, so they move with the drop on R1. Per volt on R1 that sample's phases agree within
  0.3%, and the false point at sf, -40 C, 1.62 V reads 37% below the true one, so the check now compares
  the supply currents per volt on R1, within 10%.
- **A static phase at slow_cold fell to a transient op.** In the same CI run the chop bench at slow_cold
  printed its fail values (ripple 1000 mV). At reltol 1e-5 phase 1 lost gmin and source stepping, and the
  transient op stopped with VREF at 0.374 V and 0.41 V across the closed bypass: the filter's 0.8 MOhm
  and 20 pF had not charged. Solved from phase 2's point it did the same. At ngspice's default tolerance
  the same deck converges by gmin stepping to 1.19907 V. A false point is now solved once more in two
  steps, at the default tolerance and then at 1e-5 from there; chop at slow_cold reads a ripple of
  3.5 uVpp (single run of commit 92a0670).
- **Cold points carried in one sweep reached a false point in CI.** To cut the trim bench's 23 decks, we
  carried the cold points in a `dc temp` sweep down from the middle point, which at tt agreed with the
  walked points within 3.6 uV. In the CI run of commit 92a0670, tt sample 4's sweep at 1.62 V lost gmin
  and source stepping at -40 C, and the transient op stopped at 0.897 V with 29 mV across the closed
  bypass. A walk from the -7 C point converges there in 62 iterations to 1.19507 V. The sweep also saved
  little: one gmin-stepped cold point cost over 1000 iterations, a walked point 46 to 62 and a deck's
  overhead. The cold points are walked again.
- **The chop bench set CI's time.** That CI run took 66 min on 8 cores, against 25 min for the design of
  issue 8: 23 chop runs of 78 us took 10.6 to 12 minutes each with eight runs sharing the machine, and the
  three startup runs, which signoff ran after them, 16 to 19 minutes each at the end. Only
  the last 14 us of a chop run give figures, so the run now starts 95 CLK edges after reset with the
  generator's flops set by `.ic` to the state that rtl/chopgen.sv reaches there, and lasts 30 us. At tt
  it reads Vref 1.203753 V, a gap of 0.07 uV, 7.1 uVpp of ripple and an offset of 15.12 uV, where the
  whole run of that CI read 1.203752 V, 0.83 uV, 6.7 uVpp and 15.10 uV, in 4.2 minutes with that CI
  running beside it. The startup bench, which runs the whole count, now prints the bypass's release after
  RST_N.

## Noise stretch row

The estimate of noise_0p1_10hz reads 86.9 uVrms at tt, on the extracted core and on the schematic alike.
Its contributions at VREF are the flicker noise of Q1 (52.6 uVrms), the amplifier's folding sinks
(47.5), Q2 (40.1), the load mirror (29.1), P1 to P3 (6.3) and Q3 (5.9), added as root-sum-square. All but
Q3's enter between EB and EA and reach the tap through a gain of 10.4. We made three attempts, each in a
scratch copy of the design of commit edc5123 with single runs at tt (noise, trim, psrr at slow_cold,
stability at the three corners, chop), and adopted none of them.

- **Attempt 1, larger amplifier devices.** Every IBIAS nfet from 4/8 to 8/16 and the load mirror from 16/2
  to 48/6, each at its W/L. 71.6 uVrms on the extracted core, with the sinks at 24.0 and the load at
  10.4 uVrms. Trim and psrr did not move, and the phase margin fell by about 4 deg.
- **Attempt 2, a lower gain from the core.** Q2 at 45 units (1:22.5) and R1 at 6 units, for a gain of 6.96
  at the same current. 57.0 uVrms on the schematic, box 31.75 ppm/C. The psrr bench at slow_cold found no
  operating point in static phase 1 without nodesets from phase 2.
- **Attempt 3, twice the current in Q1 and Q2**, with attempts 1 and 2. P1 and P2 with a second leg each and
  R1 at 3 units. 38.0 uVrms on the schematic, box 30.63 ppm/C, err 0.27%, psrr 57.6 dB, 26.8 uA.

The pnp units alone still give 33 uVrms after attempt 3, ahead of the input chopper where chopping cannot
remove them. By estimate a 1:64 ratio and twice the current again would come near 24 uVrms, at three times
the pnp array and about twice the supply current. We take 20 uVrms as out of reach for this core. The design
now carries attempt 3 with its core redrawn (Q2 at 45 units, R1 at 3 units), for the project's own target
of 40 uVrms at no more than 30 uA.
Note that the sinks and the load mirror sit inside the output and load choppers, so their flicker leaves
the band in chopped operation; only the estimate as defined keeps it.

## Curvature correction

- **The first current sensor had a state with no current.** R0's current was taken by a common-gate nfet
  whose source was R0's far end. With no current in R0 the gate's bias held the source at the level that R0
  needed to carry none, and the reference started with the correction off. A flipped voltage follower
  replaces it: its cascode carries a standing I_u / 20 and its feedback device takes R0's current too, so
  the loop has one state.
- **The copy of R0's current followed the supply.** With the copy's drain at Qb's emitter and its sink's
  drain near 1 V, the copy ratio moved with VDD and Vref with it, by 11 mV/V at tt. The copy's sink got a
  cascode biased as the follower's, so both sinks sit at the same drain voltage; the residue is about
  3 mV/V.
- **A VT ln T term alone costs level.** The correction current through R2 adds VT ln T with the sign that
  flattens the curve, and with it a level of about VT per unit of curvature removed. R0 from EA and EB adds
  VBE1 / R0 to the core's current, raising the weight of VBE so that the level returns near 1.2 V.
- **The first tuning was flat at the wrong level.** R0, Rc and the copy ratio were first tuned for the
  flattest curve at code 16 (5.6 ppm/C on the schematic at tt), where Vref sat at 1.2071 V. The trim then
  took code 13, and three steps of the string's PTAT voltage tilted the curve to 21.9 ppm/C (trim bench at
  tt, extracted core). The tuning now asks for the flattest curve whose box is centred on 1.200 V at code
  16: we fitted R0, Rc and the copy ratio in the model with the correction's tables from the model bench
  (R0 x 1.20, Rc x 1.08, copy x 1.19, model box 4.2 ppm/C), and the trim bench at tt on the extracted core
  then read 5.7 ppm/C at code 16.
- **The model's pnp table ended at 3 uA a unit.** With Q1 and Q2 at twice the current and the correction's
  share, Q1's units carry about 4.5 uA at 125 C, and the model bench found no core current within its table.
  The table now runs to 6 uA.

## Crossings

- **No operating point in the psrr bench** at ss, -40 C, 1.62 V with low passives, in static
  phase 1. ngspice's transient op ended at 1.1456 V, which the post refuses. Dynamic gmin stepping in
  steps of 3 (`.option gminfactor=3`) finds the working point at 1.198 V.
- **PSRR at 125 C and 1.62 V**, 34.0 dB at ff and 34.5 dB at ss with low passives, traced to P3's upper
  device at 0.17 V of VSD. Headroom strings of R_U under P1 and P2 read 65.0 dB with 41 units and 73.5 dB
  with 40.8 units and P3 narrowed by 0.4%, but 40 and 42 units read 44.3 and 39.0 dB, so the rejection hung
  on a match that moves with the code and the temperature, and 41 units pushed untrimmed_spread to +1.61%.
  Mended by the regulated cascode above.
- **The cascode loop lost its gain at sf, -40 C, 1.62 V.** After Q1 and Q2 took twice the current,
  `make crossings` read psrr_dc 43.2 to 44.3 dB at sf_cold_low_supply_rc_high over codes 0 to 31, against
  50.6 to 51.7 dB before. With slow NMOS and fast PMOS, GATE sat at 0.78 V and the aux pair's common source
  at 0.71 V, so the sensing device had 0.07 V of VDS, the cascode loop 7 dB of gain, and P3's drain stood
  2.5 mV off P2's. The aux pair is now the thick-oxide nfet_g5v0d10v5 at the same size, whose higher VT
  lowers the common source; at the crossing the loop's gain is 43 dB and psrr reads 71.9 dB at code 16
  (psrr and stability benches at the crossing, extracted core), and at tt the trim figures moved by less
  than 0.01%. The thick-oxide pair's offset, which moves P3's lower drain against P2's, then raised the
  untrimmed sigma of `make yield` from 0.311% to 0.358% (P3 against P2 from 0.277% to 0.322%). A series
  stack of 4/16 pairs, 8/32 a side, stopped one mismatch sample's chopped block run with a timestep too
  small; two 4/20 in parallel a side give 0.306% (P3 against P2 0.272%) and 71.6 dB at the crossing.
- **`make ramp_phase2` stopped reading.** The slowramp post had come to judge the voltage across the closed
  bypass, and the case deck tests/cases/ramp_phase2.sp did not measure it, so every ramp failed with no
  value for bypass_final. The deck now measures it as benches/slowramp.sp does.
