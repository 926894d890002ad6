Design review findings
======================

The plan was reviewed twice before design work, by reading it against the specification and the kit's
models; no simulation was part of either review. The first cut was then reviewed by rerunning its benches
(rows R1 to R11), and the drawn core by running the benches on its extracted netlist (R12). The signed-off
design was reviewed once more with short decks at corners, crossings and mismatch draws outside CI (R13 to
R18). The curvature correction's first cuts failed in its own benches (R19 to R21), and the production
trim was held to the trim bench's limit once the correction gave it a second code (R22). The crossings,
run again after the noise change, found R23. Each finding
below gives the case that fails, its severity, the fix taken into the design, and the bench or run that
covers it. "Status" is what the circuit shows today, from the runs named in the README's results table,
with the core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A single output chopper at the folding nodes leaves the PMOS load mirror unchopped. Its 1.5 mV
       sigma threshold mismatch gives 0.3 to 0.6 mV at the input, against a 200 uV residual offset.
     - Fails offset_residual
     - Output chopper between the folding nodes and the NMOS cascode sources, and a load chopper on the
       output phases at the PMOS cascode sources. Only the cascodes stay outside the choppers.
     - chop ``offset_uv`` over 20 samples
     - Met. offset_uv 86.4 uV in the worst of 20 samples (sample 9).
   * - 2
     - Settling was budgeted at nominal R and C. At slow_cold the filter's time constant is 20.5 us, and
       0.1% alone takes 142 us of the 200 us.
     - Fails settle
     - The generator bypasses the filter while RST_N is low and for 128 clocks after, and opens the bypass
       in the middle of a half-period. Loop unity-gain frequency 40 to 80 kHz. The start-up pulls GATE low.
     - startup ``settle_us`` at the three corners; stability prints the unity-gain frequency
     - Met. Unity-gain frequency 44.2, 60.7 and 78.5 kHz at slow_cold, tt and fast_hot; settle_us 83.5 us
       at fast_hot.
   * - 3
     - The kit's pnp model has NF(T) and IKF(T) terms that the zero-TC argument left out; the small
       W0p68L0p68 unit alone gives about 50 ppm/C.
     - Fails tempco_box
     - W3p40L3p40 units for Q1 to Q3, a res_high_po shunt Rs across Q3 (537 kOhm, 41% of the branch
       current) and a trim target centred on the box.
     - trim ``box_ppm`` at tt
     - Met. 31.0 ppm/C at tt.
   * - 4
     - Mismatch that one trim cannot remove (XTI drawn with IS, mirror gm/I over temperature) had no budget.
     - Risk to vref_trimmed_mismatch
     - Q1:Q2 as 2:16 units, mirror devices of 320 um2, a 2.4 mV budget line.
     - trim ``err_pct`` over 20 samples, with ``error_125c_mv`` printed alone
     - Met. err_pct 0.48% in the worst of 20 samples.
   * - 5
     - The residual offset reaches Vref with a gain near 10, and EA and EB saw injected charge through
       different impedances.
     - Risk to vref_trimmed and chopped_matches_dc
     - A 17.7 kOhm res_high_po (four R_U units, no DC current) between EA and its chopper switches.
     - chop ``offset_uv`` and ``dc_gap_mv``
     - Met at the three corners (dc_gap_mv 0.03 to 0.45). Runs at other temperatures and supplies are
       not made.
   * - 6
     - A reference that never started is flat, settled and supply-independent, so settle and psrr_dc pass
       on a dead circuit.
     - Passes a dead circuit
     - Every bench checks Vref in 1.164 to 1.236 V and the core current within 30% of design (the drop on
       R1 against VT ln 8) before it prints, and prints a failing value otherwise.
     - unit tests in ``tests/test_benches.py``; the planted fault
       ``tests/cases/startup_pull_down_open.patch`` (the pull-down's drain off GATE), judged by
       startup_slow_ramp at every corner in CI
     - Met. Under the fault slowramp reads 0 V at tt, and the startup bench at tt prints 210 us (the run
       length, final value 95 uV), both in single runs of the patched copy. The psrr bench refuses the
       run, because its operating point falls back to a transient op, so CI judges the fault on
       startup_slow_ramp.
   * - 7
     - With the lvt pair's n-well on VDD, the tail has no headroom at slow_cold.
     - Risk to psrr_dc and loop gain
     - Pair n-well on its common source, tail from a low-density PMOS with 0.19 V of margin at slow_cold.
       The pair runs at an inversion coefficient near 0.45 rather than 0.1, to keep the folding pole above
       5 MHz.
     - psrr and chop at slow_cold
     - Built.
   * - 8
     - Starting the chop transient from one static phase leaves up to 11 times the raw offset to settle,
       which reads as offset.
     - Unreliable offset figures
     - The transient starts with GATE at the mean of the two static points, and the bench fails when the
       last five chop averages of VTAP differ by more than 20 uV.
     - chop over 20 samples
     - Met. The last five chop averages of VTAP agree within 20 uV in every corner and sample run; the
       post also checks that PI1 rose every 2 us.
   * - 9
     - CI time counted one run per bench; the chop bench runs 23 times.
     - Cost, time-outs
     - CLK held in slowramp; seconds per chop period measured.
     - per-bench times in the README
     - Measured: see rows R2 and R4, and the README's run times.
   * - R2-1
     - ``offset_uv`` had no definition. Reading only the shift of chopped against static Vref misses an
       unchopped offset that sits in both static phases; reading only V(EB) - V(EA) misses charge injected
       into one input; a signed value passes a negative offset.
     - Passes an offset
     - ``offset_uv`` is the magnitude of the static-phase mean of V(EB) - V(EA) plus the shift of the chopped
       VTAP from its static mean, divided by the gain from EB - EA to VTAP (from the same operating point).
     - ``tests/test_measure.py`` and ``tests/test_benches.py`` (known static offset, known injected charge,
       both signs)
     - Fixed.
   * - R2-2
     - Settling depends on when RST_N rises, and no latest time was given. A release 500 us after the
       ramp leaves the chopper static, and Vref off by the raw offset times the gain.
     - Fails settle in use
     - The port table in the README states that RST_N must rise within 50 us of VDD reaching its final value, and the
       startup bench releases RST_N at that limit.
     - startup ``settle_us``; a mismatch sample with a large raw offset is not run yet
     - Open for the mismatch sample (pending list).
   * - R1
     - The generator's flops dropped counts in ngspice: PI1 rose 2 to 5 times in 20 us instead of 10.
       The cause was the clock source: ngspice loses the breakpoints of ``pulse()`` and of a repeated
       ``pwl`` in some periods and takes one long step from the start of a CLK edge.
     - No chopped figure
     - CLK written out as PWL point by point, every 0.5 ns on each rising edge (``build/clock.inc`` from
       ``bgr/clock.py``), at the default trtol. The PI1 check stays and fails the run.
     - chop and startup at the three corners, chop over 20 samples
     - Fixed. Every run counted every edge.
   * - R2
     - The generator set the transient's cost: 85 cells (775 transistors), and a correct 100 us chop run
       took 22 minutes.
     - CI could not hold 23 chop runs
     - Generator of 37 cells (350 transistors); 102 res_high_po instances in place of 350; the filter as
       one unit; a chop run of 78 us, and since CI of commit 92a0670 (66 min) one of 30 us that starts 95
       CLK edges after reset with the generator's flops preset.
     - chop at tt, timed; CI's time
     - Fixed. A chop run takes 1.7 to 2.8 minutes with eight runs sharing the machine, and CI 28 min 44 s
       (commit 162bec7).
   * - R3
     - The filter's chain of eight res_xhigh_po units ran away: in slowramp at fast_hot its inner nodes went
       from 8 mV to -11 kV in one step, and in trim operating points of mismatch samples they sat at up to
       1.4e11 V.
     - startup_slow_ramp, loop_phase_margin and the trim rows failed
     - One unit of l = 253.6 um, with no inner node. The 1e14 ohm node shunt came out with it.
     - slowramp, stability and trim at the three corners, trim over 20 samples
     - Fixed. slowramp 1.1984, 1.2031 and 1.1971 V, phase margin 82.7 to 84.3 deg, every trim point on the
       working point.
   * - R4
     - chop and startup ran at reltol 1e-3, which allows 1.2 mV at 1.2 V.
     - Chopped figures unresolved
     - reltol 1e-4 in both decks.
     - chop at tt, and once at reltol 5e-5 with vntol 0.5 uV
     - Fixed. At half the tolerance dc_gap_mv moved by 0.5 uV, offset_uv by 0.04 uV and ripple_mvpp by
       0.013 uV.
   * - R5
     - A state at twice the core current at fast_hot, 1.98 V, phase 2, was claimed but did not reproduce.
     - A start-up risk, or a false entry in the open items
     - Supply ramps of 1 us, 10 us, 100 us and 1 ms from 0 V at fast_hot, 1.98 V, 125 C in static phase 2,
       with the clock held and RST_N low.
     - ``make ramp_phase2`` (outside CI)
     - No second state. All four ramps end at the working point: drop on R1 108.5 mV (1.016 times
       VT ln 22.5), 40.5 uA (commit 32bef66). The claim is taken out of the open items.
   * - R6
     - Each phase came through buf_1 and its complement through inv_1, a stage apart (skew up to 457 ps at
       slow_cold).
     - Dynamic offset
     - Equal clkinv_2 drivers fed from a NOR and a NAND, with the arrival order of their inputs set so that
       the NOR's slow rise and the drivers' unequal edges cancel.
     - chop ``skew_ps``
     - Fixed. 14, 29 and 33 ps at tt, slow_cold and fast_hot.
   * - R7
     - offset_uv divided by the large-signal ratio (VTAP - VE3) / (VEB - VE2) of 9.57, where the
       small-signal gain from EB - EA to VTAP is 10.3.
     - Offset read 8% high
     - The chop bench measures the small-signal gain by two AC current injections, at EAS and at EA, in
       each static phase.
     - ``tests/test_benches.py``; chop ``tap_gain``
     - Fixed. tap_gain 8.47 to 9.03 over the corners.
   * - R8
     - slowramp ran in reset and printed Vref without judging the core current.
     - A wrong state could pass
     - A post that prints vref_v only when the drop on R1 is within 30% of VT ln 8, and 0 V otherwise; the
       deck says that its figure is static phase 1 under reset.
     - slowramp at the three corners; ``tests/test_benches.py``
     - Fixed.
   * - R11
     - The noise bench read 6,877,513 uVrms at tt. With the 1e14 ohm node shunt and the eight-unit filter
       the small-signal matrix was near singular, and every source's gain to VREF read about 1e5 times high.
       Neither alone did it.
     - The stretch figure was meaningless
     - The shunt is gone and the filter is one unit. The noise, psrr and chop posts now fail a run whose
       operating point fell back to ngspice's transient op, which happened to the noise bench at slow_cold.
     - noise at tt
     - Fixed. 38.6 uVrms at tt; the stretch row is still missed.
   * - R9
     - The trim step was 2.25 mV (0.187%) and the string spanned -2.99% to +2.81% from code 16. The
       1.2031 V target took code 18 at tt, which left +2.4% for mismatch.
     - Trim coverage over mismatch
     - Each of the 31 steps is one res_high_po w 8.71 l 19.655 with the head and body of 3/17 of R_U, so
       the string keeps R2's tc and a fixed ratio to R1. Two R_U in series in each branch (2/11) would have
       given a half step of 1.23 mV.
     - trim ``step_pct``, ``range_down_pct``, ``range_up_pct`` and ``code`` at the three corners;
       ``tests/test_trim.py``
     - Fixed. Step 0.198 to 0.201% over the corners and code 16 at tt; the string spans 6.2% in its 31
       steps.
   * - R10
     - DC PSRR at slow_cold was 46.4 dB against 45 dB, 1.72 mV over the supply range against the plan's
       1 mV. With every VDD terminal on its own source, the mirror's output conductance gave 105% of the
       gain from VDD to VREF at 1 Hz: P3 at 0.40 V of VSD has 3.6%/V of gds/I and P1 and P2 at 0.81 V have
       2.5%/V, and the loop holds the core current, so the difference moves the output branch. The
       amplifier took 5% off, and the start-up, filter, trim tree, phase generator and C_GATE stay below
       2 uV/V together.
     - psrr_dc at risk
     - Each mirror leg (P1, P2, P3 and the IBIAS copy) is a self-cascode, 40/8 under 240/3 on the same
       GATE, so every lower device sees about 0.13 V. Lengthening does not help, because the lvt model's
       gds/I does not fall with L from 8 to 20 um. C_GATE went from 25 to 21 units to hold the unity-gain
       frequency.
     - psrr at the three corners; stability at the three corners
     - Fixed. 75.0 dB at slow_cold. At 125 C and 1.62 V, outside the row's
       condition, the crossings then read 34 dB; P3 is now a regulated cascode, and every crossing reads
       63.8 dB or more at codes 0, 16 and 31 (doc/crossings.md, commit 32bef66).
   * - R12
     - In the first drawing of the core every bus track ran the core's whole width, with PI1 beside INN.
       The extracted netlist gave 11 fF from PI1 to INN, and the chop bench at tt read 1.2057 V against
       1.1999 V static (dc_gap_mv 5.77) and offset_uv 573.
     - Fails chopped_matches_dc and offset_residual
     - Each track is only as long as its drops need, and the phases run below VDD, away from INP, INN, EB
       and EAS. The four phase couplings to INP and INN are now 1.5 to 1.7 fF each.
     - chop on the extracted core (models configuration)
     - Fixed. dc_gap_mv 0.13, offset_uv 30.9 and 2.8 uVpp at tt without mismatch.
   * - R12a
     - RST_N releases the generator's flops with no synchroniser. A release near a CLK edge can leave one
       divider flop a cycle late, and the ripple stages see the release with the clock latency that builds
       up along the counter.
     - Low: one chop period's delay at most
     - None in the logic. Every state of the Johnson divider is in its cycle, so a late flop only delays
       the count, and no ripple stage gets a clock edge within three CLK periods of the release. The flow's
       SDC leaves removal from RST_N out of hold timing and keeps recovery.
     - logic bench (releases in both halves of CLK); flow slacks at slow and fast
     - Met in the logic and flow benches.
   * - R13
     - At ff, -40 C, 1.98 V with high passives the start-up's pfet pull-up sourced 478 nA against the
       sensed 540 nA (ratio 1.13). In mismatch draws DECIDE rose and the pull-down leaked into GATE after
       the output chopper (1.03 nA and 449 mV in the worst of our 20 samples, 21.7 nA and +9.4 mV in a
       draw of the review).
     - Untrimmable error at a legal corner
     - Four decision copies of the sensed current against a 3.2 MOhm res_xhigh_po pull-up, whose current
       follows the core's R and moves only linearly with the supply. The over-current guard is unchanged.
     - ``make startup_margin`` (20 samples at that point); startup_margin in ``make crossings``;
       ``tests/test_startup_margin.py``; startup and slowramp at every corner in CI
     - Fixed. Margin 3.80 at worst over the samples and 4.0 to 7.6 over the crossings, DECIDE 18.5 mV,
       pull-down 1.7 fA (doc/crossings.md, commit 5fd9cde).
   * - R14
     - The routes between the drawn core and the blocks not yet drawn had no load. bgr_top estimated
       GATE, IBIAS, SENSE, OTOP, VTAP, the output phases and BYPASS_N, but not INP, INN, EA, EB, OBOT or
       PI1 to PI2B, and a few fF of unbalanced phase coupling use up the offset and gap limits.
     - Offset and gap figures optimistic
     - Loads to VSS from a floorplan (INP and INN 7.5 fF, the input phases 9 fF, EA and EB 12 fF, OBOT
       21 fF), and a routing rule for the level in the README: inputs shielded and matched, phases
       crossing them only at right angles on another layer, at most 0.5 fF of unbalance a phase.
     - every bench in CI with the loads; ``make coupling_stress`` (2 fF from PI1 to INP and from PO1 to
       fold_p, 20 samples at tt), outside CI
     - Loads in. Under 2 fF of planted coupling offset_residual holds (75.3 and 192.4 uV in the worst
       sample); chopped_matches_dc holds with PI1 to INP (0.666 mV) and misses in 6 samples with PO1 to
       fold_p (1.340 mV), so the drawing of the level must keep each phase's unbalance under about 1.5 fF
       (doc/crossings.md, commit 32bef66).
   * - R15
     - At sf, -40 C, 1.62 V with res and cap high, a plain deck at ngspice's defaults converged in static
       phase 2 to Vref 1.19848 V with 2.35 mV across the closed bypass, 39.66 mV on R1 and 8.37 uA, against
       the true 1.19573 V, 0 mV, 42.26 mV and 14.09 uA. The checks of the time (Vref in range, R1 within
       30%) passed it. The psrr bench there found no point in phase 2 at all.
     - Every figure from an operating point in doubt
     - Every bench that reads an operating point judges each static phase: at most 5 uV across the closed
       bypass, the drop on R1 within 4 mV plus 3% of VT ln 8, no transient fallback, and for the pair the
       mean drop within 3% and supply currents per volt on R1 within 10%. A false phase is solved again at
       the default tolerance and then at 1e-5, then from the other phase's point, and a false point that
       stays fails the run. Static points are solved at reltol 1e-5.
     - ``tests/test_measure.py`` and ``tests/test_phases.py`` (both false points of the finding, in either
       order); psrr at the crossing sf_cold_low_supply_rc_high
     - Fixed. psrr there reads 59.6 dB with both phases at 1.19573 V and 42.26 mV, each solved fresh.
   * - R16
     - With CLK stopped after RST_N rises, or RST_N held low, the chopper stands in one static phase and
       Vref moves by the raw offset times the gain to the tap, 18.5 mV (1.54%) for the sample of largest
       raw offset.
     - Functional safety
     - The datasheet's operation section states it with the figure of CI (15.2 mV, 1.27%, sample 20), so
       that the system supervises CLK.
       The chop bench prints the shift of every run as ``stopped_clock_mv``.
     - chop ``stopped_clock_mv`` over the 20 samples
     - Stated. A clock monitor is later work.
   * - R17
     - VREF's source resistance is 1.02 MOhm with the bypass open and 0.24 MOhm closed, so a 1 GOhm tester
       input reads 1.2 mV low with the bypass open, half a trim step.
     - Wrong trim code in production
     - The procedure reads with RST_N low (bypass closed), needs a meter of at least 1 GOhm, takes its input
       resistance as a parameter and corrects each reading for it.
     - ``tests/test_production_trim.py`` (uncorrected 1 GOhm readings move the code, corrected ones do not;
       a 10 MOhm meter is refused)
     - Fixed.
   * - R18
     - A mismatch draw with a raw offset of about 2.6 mV read 1.2386 and 1.1852 V at code 16 in its static
       phases (mean 1.2119 V) and 57.0 and 51.9 mV on R1. The trim bench held each phase alone to 1.164 to
       1.236 V and printed err_pct 100 for a part that chops to its mean.
     - A binding row fails on a good part, about one draw in a hundred
     - The started state is judged on the mean of the phases; each phase's drop on R1 may be off by 4 mV
       plus 3%, and the phases' supply currents are compared per volt on R1, since the raw offset moves
       both (CI of commit 6c6b6cc refused tt sample 12, 15.93 and 17.71 uA with 39.91 and 44.49 mV on R1,
       on raw currents). The production trim reads the mean and accepts the part.
     - ``tests/test_trim.py``, ``tests/test_measure.py`` and ``tests/test_production_trim.py`` with the
       draw's numbers and CI's sample 12; trim over the 20 samples in CI
     - Fixed.
   * - R19
     - The first sensor of R0's current was a common-gate nfet with R0's far end on its source. With no
       current in R0 its gate held the source where R0 carries none, and the reference started with the
       correction off.
     - Option fails at start-up
     - A flipped voltage follower: its cascode carries a standing I_u / 20 and its feedback device takes
       R0's current, so the loop has one state.
     - startup and trim with CURVE_EN high
     - Fixed.
   * - R20
     - The copy of R0's current had its drain at Qb's emitter and its sink's drain near 1 V, so the copy
       ratio, and Vref with it, moved by 11 mV/V of supply at tt.
     - Fails curve_vref_trimmed over supply
     - A cascode on the copy's sink, biased as the follower's, so both sinks sit at the same drain voltage;
       about 3 mV/V remains.
     - trim ``curve_err_pct`` at 1.62, 1.8 and 1.98 V
     - Fixed.
   * - R21
     - Tuned for the flattest curve at code 16, the correction put Vref at 1.2071 V there. The trim took code
       13, whose three steps of PTAT voltage tilted the curve to 21.9 ppm/C.
     - Fails curve_tempco_box
     - R0, Rc and the copy ratio fitted in the model for the flattest curve whose box is centred on 1.200 V
       at code 16.
     - trim ``curve_box_ppm`` and ``curve_code`` at tt
     - Fixed.
   * - R22
     - With two modes the production procedure chose its own code for each, and nothing measured Vref at
       that code: at slow_cold it took code 15 with the correction on where the trim bench took 16.
     - A tested part's error unknown
     - The trim bench prints the error at the production procedure's code in both modes, held to each
       mode's limit at the three corners and over the 20 samples.
     - trim ``production_err_pct`` and ``curve_production_err_pct``
     - Fixed.
   * - R23
     - After Q1 and Q2 took twice the current, psrr_dc read 43.2 to 44.3 dB at sf_cold_low_supply_rc_high
       (sf, -40 C, 1.62 V, high passives): the aux pair's sensing device had 0.07 V of VDS, and the loop
       that holds P3's drain on P2's had 7 dB of gain.
     - Fails psrr_dc's limit at a crossing outside the row's corner
     - The aux pair as the thick-oxide nfet_g5v0d10v5, whose higher VT lowers the pair's common source,
       at two 4/20 a side so that its offset adds little to the untrimmed spread.
     - ``make crossings`` (psrr at codes 0, 16 and 31, stability); stability ``cascode_pm_deg`` in CI
     - Fixed. psrr_dc 71.4 to 72.5 dB there with one 4/16 a side (``make crossings`` on commit 32bef66);
       71.6 dB at code 16 and 44.7 dB of cascode loop gain with two 4/20 a side (commit 2c35641).
   * - R24
     - At ff, 125 C, high passives and RST_N at the ramp's end, the core came up after the bypass opened
       (257.3 us).
     - Fails settle
     - The start-up adds up to 2 uA to IBIAS until the core nears its working current.
     - ``make settle_release``
     - Fixed, 109.1 us.
