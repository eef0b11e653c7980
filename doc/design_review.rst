Design review
=============

The architecture was reviewed before any circuit was drawn, by readers who worked concrete cases through it
at its worst corners. A second reading of the plan added cases C1 and C2. The first cut was then read as a
design review and run against cases that its own configurations leave out (F1 to F6), and the changes that
followed (a complementary switch phase, new comparator ports, a sign-and-magnitude offset DAC with a sixth
bit, a new strobe chain) were reviewed by a reader who had no part in them (A1 to A4). The built converter was
read again in full, run on a clean clone on another machine of the same kind and at corners its
configurations leave out (G1 to G9). The table keeps each finding with its fix and the test or run that
covers it. Figures quoted here name the run that produced them; the results
of the runs themselves are in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Strobe kickback of eight latch inputs lands on each drain while each tap carries one, so at tt the top
       comparator sees its drain 0.28 V below its tap and the gain search rails.
     - serious
     - PMOS input switches in every comparator open before the strobe and close after reset, so the strobe
       charge lands on the comparator's own gates. The switches' own charge, which moved the clocked
       transitions (F1), is taken back by return devices on a complementary phase.
     - ``make review-r1``: the clocked converter at the trims of its own search, held input stepped through
       +175 mV, T14 against the same run's DC T14; the ramp bench's clocked transitions.
   * - R2
     - Linearity closes only at tt: at ff_hot the outer gain is about 0.6 and a 3 mV comparator sigma fails the
       12-sample mismatch rows.
     - serious
     - Budget from ff_hot: comparator sigma at most 1.3 mV with every pair sized, ISS near 700 uA and RL 0.86
       kohm. Error budget kept per corner.
     - The locked ``dnl_mismatch`` and ``inl_mismatch`` rows (linearity bench, 12 samples at each corner).
   * - R3
     - A 4 um2 input pair with a 1/0.15 latch pair gives 3.5 to 4.5 mV of comparator offset, not 3.
     - serious
     - Sizes for every pair (input pair 20 um2 a device), total sigma budget 1.3 mV.
     - Comparator offset bench (``benches/comparator_offset.sp``, 12 samples a corner) and the linearity bench,
       which bisects all 15 comparators at their own input levels and source impedances.
   * - R4
     - The tail DAC tops out at 1.48 x while ss_cold needs 1.54 x and the cold crossings 1.6 x, so the search
       rails at code 31 and raises cal_done with nothing to say so.
     - serious
     - Pair at L = 0.5 um; tail DAC range set from DC runs of the core at all five process and temperature
       pairs with spare codes at both ends; cal_error on a railed code.
     - ``cal`` and ``linearity`` benches print tail_trim at every corner; the ``tail_trim_spare`` row holds the
       search two codes from either end at seven crossings (``signoff/crossings.toml``).
   * - R5
     - vcm = 1.1 V starves the tail at ss_cold (0.14 to 0.19 V across it at the top code).
     - moderate
     - vcm = 1.15 V, and an lvt input pair, which gives about 0.15 V more across the tail.
     - ``make review-r5``: DC operating point of the core at ss_cold with the top tail code and +-200 mV,
       printing the tail's Vds - Vdsat and the pair's saturation margin.
   * - R6
     - CI exceeds 30 minutes at the plan's own caps.
     - serious
     - Whole-converter deck at most 5 CPU-minutes, a linearity sample at most 1.5, faults aimed at cheap items.
       The decks with the logic run at the trtol of every other deck (G1).
     - Timing table in ``doc/timing.rst``, from a clean-clone CI run. Missed: every conversion bench now
       calibrates first, so the whole-converter runs take 6.8 to 8.3 minutes and the model bench at tt 11.4;
       the whole run took 47.6 minutes and 240 CPU-minutes (commit 0838607), within its 60 minutes.
   * - R7
     - The drain time constant with taps is 0.75 to 0.94 ns, and the reset kick leaves 2 to 6 mV at the next
       strobe.
     - serious
     - Elmore constant at most 0.6 ns at ss_cold; kickback residue kept as its own error term, now measured
       where each comparator's switch opens (F2).
     - ``make review-r7``; the settling bench's ``step_residue`` rows at every corner and at the slow, hot
       crossing.
   * - R8
     - Model agreement compared against the model's own source data measures only interpolation.
     - serious
     - Transistor transitions from the clocked converter at the codes its own logic chose in ngspice,
       bisected on held DC inputs (three rounds of sixteen samples); the model bisected the same way at its
       own codes. The model's comparator thresholds come from a block run of the comparators on the core's
       Thevenin networks (G4).
     - ``model_agreement`` row. The planted fault ``comparator_phases_swapped`` (comparator 11's switch and
       return phases exchanged) fails it; the review's own case, ``comparator_return_phase``, is common mode
       and moves the transition by about 0.3 mV, so it is not caught and stays listed in ``signoff/pending``.
       The tail-bit bus-order slip ``tail_bits_swapped`` fails it too.
   * - R9
     - The logic runs in d_cosim and draws nothing from vdd, so the power row leaves it out.
     - moderate
     - Power bench takes the sine bench's record, then runs the synthesised logic as kit cells on that
       record's thermometer words for nine samples, its flops loaded from a gate-level run, and adds both and
       the ibias branch.
     - ``power`` bench.
   * - R10
     - 55 MHz at 125 MS/s repeats every 25 samples, leaving gaps of 1.78 LSB between held values.
     - moderate
     - 55.3 MHz for the transistor sines, 1801/4096 of fs for the model's FFT.
     - ``tests/test_stimulus.py``: 64 distinct held values with the largest gap at most 0.8 LSB, and 55 MHz
       shown to fail.
   * - R11
     - The offset is trimmed at tail code 16 and drifts once the gain search moves ISS.
     - moderate
     - Offset touch-up after the gain search, in a window of eight codes around the first result.
     - Linearity bench prints the offset after each phase, with mismatch at each corner.
   * - R12
     - A late reference clears the gain MSB and calibration ends 1.4 LSB low with cal_done high.
     - moderate
     - Tail code 0 during a reference check that waits for three successive bit-14 ones; cal_error on a
       time-out or a railed code.
     - Logic bench cases with the reference 4, 8, 11 and 13 cycles late and missing, and railed trims.
   * - R13
     - One tail code moves the top transition 0.16 to 0.18 LSB at ff_hot, and an uncentred search leaves up to a
       full step.
     - minor
     - Half a step of each DAC switched in when cal_done rises, so each search's residual is centred (a fixed
       half step only moves the point the search finds).
     - ``linearity`` bench prints t14 at the chosen and the next tail code at every corner.
   * - C1
     - The tail range is set at ss_cold and ff_hot, where process and temperature partly cancel. Fast silicon
       when cold and slow silicon when hot need more and less current than either.
     - serious
     - The range comes from DC runs of the core at ff_cold and ss_hot too, with two codes to spare at each end.
     - ``signoff/crossings.toml``: the linearity bench's trim search at seven crossings of process, supply,
       temperature and passives, with rows for two spare tail codes, full scale, offset, DNL and INL. The
       whole-converter calibration at the crossings is run once (``make review-crossings``,
       ``doc/review_runs.rst``).
   * - C2
     - The reference check accepts a user's full-scale input that is still present when cal_ref rises, and the
       gain is trimmed to it.
     - serious
     - The logic waits 13 cycles after cal_ref rises before it looks for three successive bit-14 ones; the
       reference must be settled by then.
     - Logic bench case with the input at +200 mV until the reference arrives 11 cycles after cal_ref.
   * - F1
     - The linearity rows come from DC sweeps at tail codes the converter never calibrates to, and its own
       clocked INL is 0.27 LSB at tt and 0.34 LSB at ff_hot.
     - serious
     - Return devices take back each comparator switch's charge; the linearity bench takes every comparator's
       threshold from the whole clocked converter without its logic, so its search lands on the
       calibration's tail code.
     - Ramp bench rows ``clocked_dnl``, ``clocked_inl`` and ``clocked_resolution`` at tt; the ramp once at
       ss_cold and ff_hot and the side-by-side of DC and clocked transitions in ``doc/review_runs.rst``.
       Held: clocked INL 0.088, 0.048 and 0.126 LSB at tt, ss_cold and ff_hot, within 0.073 LSB of the DC
       transitions.
   * - F2
     - At ss, 125 C, 1.62 V with passives high a sine converts with 2 LSB errors towards the previous sample.
     - serious
     - Short strobe that reconnects the comparator inputs early, hold from the falling clock edge; the
       residue is read where each comparator's switch opens.
     - ``step_residue`` rows (settling bench) at tt, ss_cold and ff_hot and at ``ss_hot_high`` in
       ``signoff/crossings.toml``. Held: 0.34 LSB at that crossing.
   * - F3
     - At ff, -40 C, 1.98 V with passives high the calibration rails at tail code 31.
     - serious
     - Tail range set again from searches that now agree with the calibration.
     - ``tail_trim_spare`` row at ``ff_cold_high`` in ``signoff/crossings.toml``; the whole-converter
       calibration there, run once (``doc/review_runs.rst``). Held: search 28, calibration
       27.
   * - F4
     - A clean-clone CI costs 167 CPU-minutes, with the core, the model and the flow still to come.
     - serious
     - Shorter records: a bisected ramp, 32 samples of the cal bench's slow ramps and of the power bench's
       sine, a power bench whose logic runs for five samples. The conversion benches first ran without the
       co-simulated logic; they calibrate with it again since its decks run at trtol 7 (G1, G2).
     - ``doc/timing.rst`` from a clean-clone CI run. Held in that run: 119 CPU-minutes before the model and the
       flow (commit 820d44d), 143 with them (commit e2b5049) against 180. With every conversion bench
       calibrating first: 240 CPU-minutes and 47.6 minutes on 8 cores (commit 0838607).
   * - F5
     - Review decks with trim codes written in, a wave record without a header or cut short that still gives
       figures, logic benches that fail only through make's ordering.
     - moderate
     - Review benches take their codes from their own search; the levels bench keeps fixed codes and checks
       that they are still the calibration's; the record readers refuse such records; make failures fail the
       logic bench.
     - ``tests/test_convert.py`` and ``tests/test_cal.py``; ``levels_codes_current`` row;
       ``benches/logic.sh``. Held.
   * - F6
     - The offset DAC spans about +-11 mV at ss_cold, about 4.5 sigma of the spread before trim.
     - moderate
     - Sign-and-magnitude DAC with a sixth bit.
     - ``offset_mismatch`` and ``offset_before_trim`` rows. Held: about +-31 mV at ss_cold, 9.6 sigma of the
       offset before trim.
   * - A1
     - The short strobe's dlygate4sd3 cells fall into a model bin that ngspice rejects at ss, and signoff runs
       with the model check off, so the strobe was three times too short there with no error.
     - serious
     - Strobe chain of clkdlybuf4s50 stages, each reset by the delayed clock; the benches that build the
       clocked converter turn the model check back on.
     - Linearity, conversion and settling benches at every corner and crossing. Held.
   * - A2
     - A tail bit's mirror unit kicks the shared bias line, and 12 ns later the top threshold is still about
       three codes off, so three-cycle gain trials end high.
     - serious
     - Tail mirrors at half length, five-cycle gain trials.
     - Logic bench with the kick in its converter model; cal bench at every corner. Held: calibration within
       one tail code of the search at tt, ss_cold and ff_hot (13, 21 and 8 against 14, 20 and 8).
   * - A3
     - The 321-sample ramp with the logic co-simulated would cost about 30 CPU-minutes alone.
     - serious
     - Ramp of 215 samples, fine only near each transition, without the co-simulated logic.
     - ``doc/timing.rst``. Held.
   * - A4
     - The linearity fixture strobes its first sample after the operating point, which differs from the
       converter's steady state by about 2 mV at the slow, hot corners.
     - minor
     - The fixture holds each round's input for two strobes and decides on the third, and so does the model's
       comparator block. At ss, 125 C, 1.62 V with passives high the search moved from tail code 3 and offset
       30 to 5 and 32, the calibration's codes there.
     - ``cal_tail_code_difference`` rows at every corner, and ``make review-crossings`` at the seven crossings
       of ``signoff/crossings.toml`` (``doc/review_runs.rst``).
   * - G1
     - A clean clone on a slower host ran 58 minutes and failed, because the ramp bench passed its 25-minute
       time-out and ``make signoff`` stopped before the core and the crossings.
     - serious
     - A deck with any XSPICE instance ran at trtol 1, which ngspice sets on its own and which tripled its
       time points; the decks with the logic set xtrtol back to 7. The ramp's transitions are bisected on held
       inputs instead of a 215-sample ramp. No time-out is above 30 minutes, and ``make signoff`` runs every
       configuration before it fails.
     - ``doc/timing.rst`` from the clean-clone CI run.
   * - G2
     - The conversion rows were taken at the trim search's codes with cal_done high from the operating point,
       one tail code from the logic's calibration, and the switch to conversion was in no record.
     - serious
     - The ramp, sine, 200 MS/s, power, cal and levels benches calibrate with the logic through d_cosim and
       convert after cal_done in the same run; the ramp's bisection runs in a second deck that starts in
       calibration at its codes and switches as the logic does. The cal bench runs the trim search beside the
       calibration and prints both codes.
     - The conversion rows; ``cal_tail_code_difference`` at the three corners; ``make review-crossings`` at the
       seven crossings and ``make review-cal-mismatch`` with four mismatch samples at tt (``doc/review_runs.rst``).
   * - G3
     - The transistors were bisected at the model's calibration codes, not at their own.
     - serious
     - Each side at its own calibration's codes, both printed; the model at the transistors' codes printed
       beside it.
     - ``model_agreement`` row.
   * - G4
     - The model's comparator thresholds came from the clocked converter it is compared with, so a dynamic
       fault in one comparator was followed by the model.
     - serious
     - Thresholds from a block run of the fifteen comparators on the core's Thevenin source for each node, with
       the clock generator as drawn; the track-and-hold from its own run.
     - Planted faults ``comparator_return_phase`` (the review's case, common mode, not caught: a listed miss in
       ``signoff/pending``) and ``comparator_phases_swapped`` (caught).
   * - G5
     - One wrong decision ended calibration out of specification with cal_error low.
     - serious
     - A check trial two DAC steps beyond each search's result, whose decision must differ from the last
       trial's; cal_error on a failed check or a touch-up on its window's edge. Offset trials are decided on
       the third sample after the write, because the offset DAC settles slower than a cycle at ff_hot.
     - Logic bench: one wrong decision at each trial, none silent; ``cal_error`` rows at every corner and in the
       review run at the crossings.
   * - G6
     - The centre switch's gate broke Magic's antenna rule (ratio 491 on metal2), and the checks the sign-off
       leaves out were not stated.
     - serious
     - The switch moved to the channel end of its row; Magic's antenna check on the flattened core runs in
       ``make test`` and fails on any violation; README lists the layout checks.
     - ``make antenna``: no violation.
   * - G7
     - The model's FFT ENOB rises as the converter loses gain.
     - moderate
     - The input level in dBFS and an IEEE 1241 sine-fit ENOB referred to the full scale printed beside it.
     - Model bench; ``tests/test_spectrum.py``.
   * - G8
     - The logic bench's model parameters could go stale unnoticed.
     - moderate
     - The parameter file records a digest of every file it is made from, and the logic bench fails naming the
       files that changed.
     - ``make logic-parameters-check``, before the logic bench.
   * - G9
     - hp and hn differed by 11 % and dp and dn by 5 % in wiring capacitance; one via2 cut carried a row's
       current.
     - minor
     - Mirrored gate tracks, both sides' tracks and columns over the same channel wiring, alternating tap
       tracks, two cuts on every via2 of a wide net.
     - Balance table of ``make extracted``: hp/hn within 1.3 %, dp/dn within 0.5 %. Missed: the tap pairs
       stay 2.5 to 4.1 % apart.
