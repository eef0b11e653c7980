Design review
=============

The architecture was reviewed before any circuit was drawn, by readers who worked concrete cases through it
at its worst corners. A second reading of the plan added cases C1 and C2. The table keeps each finding with
its fix and the test or run that covers it. Figures quoted here name the run that produced them; the results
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
     - PMOS input switches in every comparator open 140 to 380 ps before the strobe and close after reset, so
       the strobe charge lands on the comparator's own gates. Still open: the switches' own charge moves the
       clocked top transition 24.6 mV below the DC one at tt, which the calibration trims out.
     - ``make review-r1``: th, core and 15 comparators clocked at tt, held input stepped through +175 mV
       +-2 LSB, printing v(dn) - v(tp7) at the strobe; the ramp bench.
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
     - ``cal`` and ``linearity`` benches print tail_trim at every corner; the crossings are recorded once.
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
     - Timing table in ``doc/timing.rst``, from a whole sign-off run. Missed: a deck takes 19 to 29 minutes.
   * - R7
     - The drain time constant with taps is 0.75 to 0.94 ns, and the reset kick leaves 2 to 6 mV at the next
       strobe.
     - serious
     - Elmore constant at most 0.6 ns at ss_cold; kickback residue kept as its own error term. Still open:
       the residue is at most 0.89 mV at ss_cold but 2.0 mV at ff_hot.
     - ``make review-r7``: clocked core and comparators at ss_cold and ff_hot, stepping from -FS to each
       threshold and reading each comparator's differential at the strobe.
   * - R8
     - Model agreement compared against the model's own source data measures only interpolation.
     - serious
     - Transistor transitions from the clocked converter at the calibration's codes, bisected on held DC
       inputs; the model run at the same codes.
     - ``model_agreement`` row, once the model exists, with a planted dynamic-only comparator fault. Not built
       yet.
   * - R9
     - The logic runs in d_cosim and draws nothing from vdd, so the power row leaves it out.
     - moderate
     - Power bench runs the sine deck, then the synthesised logic as kit cells driven by that run's thermometer
       words, and adds both and the ibias branch.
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
     - Half a step added to the fixed tail current, so the search's residual is centred.
     - ``linearity`` bench prints t14 at the chosen and the next tail code at every corner.
   * - C1
     - The tail range is set at ss_cold and ff_hot, where process and temperature partly cancel. Fast silicon
       when cold and slow silicon when hot need more and less current than either.
     - serious
     - The range comes from DC runs of the core at ff_cold and ss_hot too, with two codes to spare at each end.
     - ``signoff/crossings.toml``: the linearity bench's trim search at ff_cold, ss_hot, ff_hot at 1.62 V and
       ss_cold at 1.98 V, with rows for two spare tail codes, full scale, offset, DNL and INL. ``make
       review-crossings``: the whole-converter calibration at ff_cold (tail code 27, -0.07 LSB) and ss_hot
       (tail code 14, -0.03 LSB), run once.
   * - C2
     - The reference check accepts a user's full-scale input that is still present when cal_ref rises, and the
       gain is trimmed to it.
     - serious
     - The logic waits 13 cycles after cal_ref rises before it looks for three successive bit-14 ones; the
       reference must be settled by then.
     - Logic bench case with the input at +200 mV until the reference arrives 11 cycles after cal_ref.
