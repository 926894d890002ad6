Design review findings
======================

The plan was reviewed twice before design work, by reading it against the specification and the kit's
models; no simulation was part of either review. Each finding below gives the case that fails, its severity,
the fix taken into the design, and the bench or run that covers it. "Status" is what the first cut of the
schematic shows today, from the runs named in the README's results table.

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
     - Built. The chop runs fail their chop-period check (the divider drops counts at the bench's time
       step), so no offset over samples is measured yet.
   * - 2
     - Settling was budgeted at nominal R and C. At slow_cold the filter's time constant is 20.5 us, and
       0.1% alone takes 142 us of the 200 us.
     - Fails settle
     - The generator bypasses the filter while RST_N is low and for 128 clocks after, and opens the bypass
       in the middle of a half-period. Loop unity-gain frequency 40 to 80 kHz. The start-up pulls GATE low.
     - startup ``settle_us`` at the three corners; stability prints the unity-gain frequency
     - Built. Unity-gain frequency 54 kHz at tt and 73 kHz at fast_hot; the startup runs fail their
       chop-period check like the chop runs.
   * - 3
     - The kit's pnp model has NF(T) and IKF(T) terms that the zero-TC argument left out; the small
       W0p68L0p68 unit alone gives about 50 ppm/C.
     - Fails tempco_box
     - W3p40L3p40 units for Q1 to Q3, a res_high_po shunt Rs across Q3 (120 units, 41% of the branch
       current) and a trim target centred on the box.
     - trim ``box_ppm`` at tt
     - Built.
   * - 4
     - Mismatch that one trim cannot remove (XTI drawn with IS, mirror gm/I over temperature) had no budget.
     - Risk to vref_trimmed_mismatch
     - Q1:Q2 as 2:16 units, mirror devices of 320 um2, a 2.4 mV budget line.
     - trim ``err_pct`` over 20 samples, with ``error_125c_mv`` printed alone
     - Built.
   * - 5
     - The residual offset reaches Vref with a gain near 10, and EA and EB saw injected charge through
       different impedances.
     - Risk to vref_trimmed and chopped_matches_dc
     - A 17.7 kOhm res_high_po (four R_U units, no DC current) between EA and its chopper switches.
     - chop ``offset_uv`` and ``dc_gap_mv``
     - Built. No valid chopped run yet; runs at other temperatures and supplies are not made.
   * - 6
     - A reference that never started is flat, settled and supply-independent, so settle and psrr_dc pass
       on a dead circuit.
     - Passes a dead circuit
     - Every bench checks Vref in 1.164 to 1.236 V and the core current within 30% of design (the drop on
       R1 against VT ln 8) before it prints, and prints a failing value otherwise.
     - unit tests in ``tests/test_benches.py``; the planted start-up fault is not built yet
     - Checks built; the fault is on the pending list.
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
     - Built. A post check that PI1 rose every 2 us was added after the divider was found to drop counts.
   * - 9
     - CI time counted one run per bench; the chop bench runs 23 times.
     - Cost, time-outs
     - CLK held in slowramp; seconds per chop period measured.
     - per-bench times in the README
     - Measured on the first whole run.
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
