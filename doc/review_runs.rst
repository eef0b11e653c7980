Review runs
===========

Findings R1, R5 and R7 of the design review are checked on the transistor circuits by the benches in
``benches/review.toml``. They run outside CI, and ``make review-r1``, ``make review-r5`` and ``make review-r7``
repeat them, keeping each corner's printout and log in ``build/review``. Every figure below comes from the
schematic, and each table or paragraph names the command that produced it. The circuits are those with the
six-bit sign-and-magnitude offset trim, the comparators' charge-return devices on clk_sample_b, the short strobe
built from clkdlybuf4s50 stages and tail DAC units of 3.3/0.5.

The limits are those of ``benches/review.toml``. T14 may move by at most +-12.5 mV (half an LSB) and the
residue by at most 1 mV at the input, both placeholders until the review's rows are set. The R5 limits are
at least 0.05 V of tail margin, at least 0.1 V of pair margin and at most 0.03 V of switch drop.

Clocked fixture
---------------

R1 and R7 are command benches (``benches/review_r1.py`` and ``benches/review_r7.py``) built on the linearity
bench's clocked fixture. It holds ``comtaf_adc`` flattened without its logic (track-and-hold, core, 15
comparators and clock generator), with the trims held by sources, cal_short low and cal_done high, so the half
steps are on. Each run starts with the linearity bench's own trim search at its corner, so the trim codes and
the reference T14 come from the same run as the clocked figures, and no code is written into a deck. The
differential input then holds one level a sample. A new level arrives 1 ns after the rising clock edge that
strobes the sample before it, while the track-and-hold tracks, and is held at the next falling edge.

.. list-table:: Trim search of each run (``make review-r1``, that is
   ``signoff sim benches/review.toml review_r1 --corner C --samples 0``)
   :header-rows: 1

   * - Corner
     - offset_trim
     - tail_trim
     - hold_gain
     - t14_search_mv
   * - tt
     - 30
     - 13
     - 1.0415
     - 173.99
   * - ss_cold
     - 32
     - 21
     - 1.0310
     - 175.55
   * - ff_hot
     - 30
     - 8
     - 1.0668
     - 176.66

The R7 runs at the same corners found the same codes. t14_search_mv is what the linearity bench prints as
t14_mv: the top transition of the DC sweep of the core at the searched codes, with each comparator's threshold
bisected in the clocked fixture and the track-and-hold's gain taken from its held samples.

R1 strobe kickback
------------------

``signoff sim benches/review.toml review_r1 --corner C --samples 0`` at tt, ss_cold and ff_hot holds the input for
three samples at each of 125 to 225 mV and reads the third. The strobe is the rising edge of clk_latch at half
supply. The DC column is the core's own transfer with the clock high, which keeps the hold nodes tracking and
the comparator switches closed. The bench then bisects T14 on held levels within +-50 mV of the search's T14,
in eight rounds that each read the third strobe (0.39 mV resolution). It checks that every decision sits near
a rail and that both ends of the bracket moved.

.. list-table:: T14 (mV)
   :header-rows: 1

   * - Corner
     - From the search
     - Clocked
     - t14_shift_mv
     - Core DC crossing of dn - tp7
   * - tt
     - 173.99
     - 174.96
     - +0.98
     - 183.05
   * - ss_cold
     - 175.55
     - 176.13
     - +0.59
     - 180.56
   * - ff_hot
     - 176.66
     - 177.63
     - +0.98
     - 195.19

The r1_t14_shift row is met at all three corners, within 1.0 mV (0.04 LSB). The earlier circuit, without the
charge-return devices, put the clocked T14 24.6 mV below the DC one at tt. The core's DC crossing of dn - tp7
lies 5 to 19 mV higher than T14 because it leaves out comparator 14's threshold and the track-and-hold's gain,
which the search includes.

.. list-table:: v(dn) - v(tp7) and comparator 14 at tt (mV), third sample at each level
   :header-rows: 1

   * - Input
     - Held
     - DC
     - 0.1 ns before clk rises
     - At the strobe
     - 0.1 ns after
     - Gates at the strobe
     - Gates 0.1 ns after
     - therm14
   * - 125
     - 130.22
     - -71.99
     - -65.70
     - -44.12
     - -54.67
     - -59.94
     - -50.10
     - 0
   * - 150
     - 156.32
     - -39.64
     - -32.26
     - -9.24
     - -20.41
     - -28.97
     - -24.14
     - 0
   * - 175
     - 182.45
     - -9.28
     - -1.10
     - 23.14
     - 11.34
     - -0.06
     - -0.06
     - 0
   * - 200
     - 208.62
     - 18.66
     - 27.31
     - 52.48
     - 40.53
     - 26.46
     - 21.89
     - 1
   * - 225
     - 234.81
     - 43.72
     - 52.46
     - 78.30
     - 66.09
     - 50.19
     - 41.55
     - 1

The core's nodes still jump between the clock edge and the strobe. At 175 mV, dn - tp7 rises from -1.1 to
+23.1 mV at tt, from -7.0 to +41.6 mV at ff_hot and from +0.7 to +3.7 mV at ss_cold. Comparator 14's gates no
longer follow. At the strobe they sit 1.0 mV above what the core presented before the edge at tt, 5.6 mV above
at ff_hot and 0.6 mV below at ss_cold. The concern is met with the present phases. What remains moves T14 by
about 1 mV, and the calibration in the converter trims the top transition in any case.

R5 common mode
--------------

``signoff sim benches/review.toml review_r5 --corner C --samples 0 --schematic`` at tt, ss_cold and ff_cold takes
the DC operating point of the core at the top tail code (31), with the half steps on and every offset bit set,
at 1.15 V common mode and -200, 0 and +200 mV. With the sign-and-magnitude DAC, every bit set is code 63, the
end of the range, which puts the whole correction (31 double units) into the P drain. ``--at ocode=N`` runs
another offset code. The pair margin is Vds - Vdsat of the side that carries the current. The printouts give
only the worst of the three inputs, so the rows are read from the ngspice logs.

.. list-table:: Core headroom at tail code 31 and offset code 63
   :header-rows: 1

   * - Corner
     - Input
     - Tail (V)
     - Bit-4 Vds - Vdsat (V)
     - Switch drop (mV)
     - Pair margin (V)
     - ISS (mA)
   * - tt
     - +0.2
     - 0.300
     - 0.151
     - 23.7
     - 0.287 (P)
     - 1.225
   * - tt
     - -0.2
     - 0.301
     - 0.153
     - 23.7
     - 0.387 (N)
     - 1.226
   * - tt
     - 0
     - 0.293
     - 0.145
     - 23.5
     - 0.634, 0.735
     - 1.223
   * - ss_cold
     - +0.2
     - 0.272
     - 0.147
     - 25.5
     - 0.076 (P)
     - 1.206
   * - ss_cold
     - -0.2
     - 0.276
     - 0.151
     - 25.7
     - 0.173 (N)
     - 1.207
   * - ss_cold
     - 0
     - 0.268
     - 0.143
     - 25.3
     - 0.476, 0.582
     - 1.204
   * - ff_cold
     - +0.2
     - 0.323
     - 0.212
     - 16.3
     - 0.046 (P)
     - 1.164
   * - ff_cold
     - -0.2
     - 0.329
     - 0.217
     - 16.4
     - 0.141 (N)
     - 1.166
   * - ff_cold
     - 0
     - 0.320
     - 0.209
     - 16.1
     - 0.445, 0.555
     - 1.163

The tail margin (at least 0.143 V) and the switch drop (at most 25.7 mV) are met at every corner. The pair
margin is met at tt and missed at ss_cold (0.076 V) and ff_cold (0.046 V), at +200 mV on the P side, which
carries the offset correction. The same runs with ``--at ocode=N`` show that each offset code costs the P
drain about 3 mV of headroom:

.. list-table:: Worst pair margin (V) against the offset code, tail code 31
   :header-rows: 1

   * - Corner
     - Code 32 (no correction)
     - 48
     - 55
     - 63
   * - ss_cold
     - 0.173
     - 0.121
     - 0.100
     - 0.076
   * - ff_cold
     - 0.141
     - 0.090
     - 0.069
     - 0.046

The row holds up to code 55 at ss_cold and up to about code 45 at ff_cold (interpolated), that is for
corrections of up to 23 and 13 codes at the tail's top code. The earlier offset-binary DAC kept 31.5 units
in each drain at every code, so every bit set was an ordinary case there. Here it is the end of the trim range,
and the row as written is missed.

R7 drain settling
-----------------

``signoff sim benches/review.toml review_r7 --corner C --samples 0`` at tt, ss_cold and ff_hot takes the
transitions T0, T3, T7, T11 and T14 from the DC sweep of its own search. Each gets one sample at the far end of
the range (+200 mV for T0 and T3, -200 mV for the others), three at the transition and three one LSB above it.
The stepped sample is the first at the transition and the settled one the third. Comparator k's inputs are read
at the core 0.1 ns before the clock rises and at the strobe, and its gates at the strobe, which is what the
latch decides on. The local gain is the change of the settled value one LSB up, and the residue is stepped
minus settled, referred to the input by that gain. The held input's residue is read 0.1 ns before the clock
rises and referred to the input by the track-and-hold's gain. The row's figure, worst_residue_input_mv, is
taken at the gates. The earlier deck read the core's nodes at the strobe, which the comparators no longer see.

.. list-table:: Residue at the input after a full-scale step (mV), from ``make review-r7``
   :header-rows: 1

   * - Corner
     - Read at
     - T0
     - T3
     - T7
     - T11
     - T14
   * - tt
     - gates
     - +1.61
     - +1.78
     - -1.33
     - -1.88
     - -1.76
   * - tt
     - held input
     - +1.91
     - +1.55
     - -0.92
     - -1.55
     - -1.91
   * - ss_cold
     - gates
     - +4.71
     - +4.80
     - -3.04
     - -4.94
     - -4.98
   * - ss_cold
     - held input
     - +2.34
     - +1.59
     - -0.95
     - -1.63
     - -2.32
   * - ss_cold
     - core, 0.1 ns before clk rises
     - +8.91
     - +7.65
     - -4.25
     - -7.86
     - -9.52
   * - ff_hot
     - gates
     - +0.49
     - +0.66
     - -0.59
     - -0.73
     - -0.56
   * - ff_hot
     - held input
     - +0.71
     - +0.60
     - -0.36
     - -0.62
     - -0.74

The r7_residue row is met at ff_hot (0.73 mV) and missed at tt (1.88 mV) and ss_cold (4.98 mV). Every residue
lies on the side of the sample before the step. At tt and ff_hot the held input carries nearly all of it, and
what the core and the comparators add is at most 0.41 and 0.23 mV (worst_residue_after_hold_input_mv). At
ss_cold the core adds up to 3.3 mV on top of 2.3 mV in the held input.

The R7 records show where it comes from. When the comparator switches close after the strobe, each comparator's
gates still hold the sample before the step, and the eight comparators on each drain pull the drains back
towards it: dn - tp7 moves by 245 mV at tt and 320 mV at ss_cold against the settled cycle. The drains recover
with a time constant of roughly 0.7 ns at tt and 0.9 ns at ss_cold. Part of the recovery reaches the hold
capacitors through the input pair, so at tt the held input, already 0.7 mV short at the end of tracking, drifts
by another 1.3 mV during the hold. At ss_cold the strobe is 2.0 ns wide and the switches close only about
0.3 ns after the clock falls, so the drains have about 4.5 ns to recover before the switches open again and are
still 4 to 9 mV (input-referred) off at the clock edge.

The earlier run at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier R7 deck, with the trims written into it, read settled values of -91.9 mV at T0 and +91.8 mV at T14
at ff_hot, against 11 mV at ss_cold. We repeated it on the circuits it was written for, in a copy of the
project at that revision, with a probe bench added there that reads the clock edge, clk_sample's half-supply
crossing and the strobe (``signoff sim benches/review.toml r7_probe --corner C --samples 0``, not kept).
The plain deck reproduced -91.924 and +91.761 mV exactly.

.. list-table:: Earlier circuit, comparator 14 at T14 in the settled cycle (mV)
   :header-rows: 1

   * - Corner
     - clk_sample at half supply before the strobe (ps)
     - dn - tp7 before the clock edge
     - At clk_sample's half-supply crossing
     - At the strobe
     - Gates before the clock edge
     - Gates at the strobe
   * - tt
     - 286
     - +4.1
     - +89.1
     - +30.6
     - +4.8
     - +26.8
   * - ss_cold
     - 566
     - +9.6
     - +88.4
     - +7.5
     - +9.4
     - +20.9
   * - ff_hot
     - 220
     - +1.5
     - +90.5
     - +91.8
     - +2.2
     - +40.5

The +-92 mV was neither a residue nor an artefact of the fixture. It was the channel charge that the comparator
switches gave up as clk_sample rose, and it was the same in every cycle. Each drain carries eight switches and
each outer tap one, so at ff_hot the drains rose by about 138 mV (dn to 2.05 V, above the 1.98 V supply) while
tp7 rose by 47 mV. At tt and ss_cold the drains had partly or mostly recovered by the strobe, but at ff_hot the
strobe came only 220 ps after the switch phase crossed half supply and the drains still carried the whole
kick. Being the same in the stepped and the settled cycle, it dropped out of the residue. It did reach the
comparators' gates, 38 mV of it at ff_hot, because a switch passes the drains' level until its gate is nearly at
the supply, and that part is what moved the clocked T14 in R1. In the present circuit the charge-return devices
keep it off the gates. The core's nodes at T14 still sit +43.1 mV (ff_hot), +21.9 mV (tt) and +4.6 mV (ss_cold)
away at the strobe, but comparator 14's gates hold -0.1, -1.2 and +0.8 mV (R7 runs above).

Comparator benches
------------------

``benches/comparator.sp`` and ``benches/comparator_offset.sp`` drive clk_sample_b as the complement of
clk_sample, leading its rising edge by 130 ps and its falling edge by 90 ps, as the clock generator does at tt
(phases run below). The offset bench has 900 ohm on one input and 300 ohm on the other.

.. list-table:: Comparator at tt (``signoff sim benches/review.toml comparator --corner tt --samples 0``,
   and ``comparator_offset`` at tt with ``--samples 0`` and ``--samples 12``)
   :header-rows: 1

   * - Figure
     - Value
   * - Decision at 1 mV / 10 mV
     - 0.58 / 0.50 ns
   * - Wrong decisions, memory errors
     - 0, 0
   * - Power (core and clock load)
     - 54.1 uW (44.5 and 9.6)
   * - Input capacitance, inp / inn
     - 82.4 / 71.3 fF
   * - Kick at the strobe, inp / inn
     - -1.40 / -1.42 fC
   * - Kick at reconnection, inp / inn
     - +1.39 / +1.41 fC
   * - Offset without mismatch, hysteresis
     - +1.54 mV, 0 mV
   * - Offset over 12 mismatch samples
     - sigma 0.96 mV, mean 0.73 mV, -1.27 to +2.01 mV

Both rows are met: the decision at 1 mV (2 ns allowed) and the offset sigma (1.3 mV allowed).

Clocked and DC transitions
--------------------------

The linearity bench takes each comparator's threshold from the clocked converter without its logic and
then sweeps the core at DC, while the ramp bench converts a slow ramp with the whole clocked converter at
the same search's trims. Both run their own trim search, and the calibration, with the logic in ngspice,
lands within one tail code of it at every corner. The tt figures are from the clean-clone CI run, and the
ramp at ss_cold and ff_hot from ``signoff sim signoff/comtaf.toml ramp --corner C``, run once outside CI at
the same circuit. The core is the extracted one throughout.

.. list-table:: Trim codes and clocked linearity
   :header-rows: 1

   * - Corner
     - Search offset and tail code
     - Calibration offset and tail code
     - Clocked DNL (LSB)
     - Clocked INL (LSB)
     - DC DNL (LSB)
     - DC INL (LSB)
     - Worst clocked minus DC (LSB)
   * - tt
     - 32, 14
     - 32, 13
     - 0.061
     - 0.088
     - 0.046
     - 0.081
     - 0.043
   * - ss_cold
     - 30, 20
     - 31, 21
     - 0.048
     - 0.048
     - 0.056
     - 0.066
     - 0.039
   * - ff_hot
     - 32, 8
     - 32, 8
     - 0.085
     - 0.126
     - 0.080
     - 0.102
     - 0.073

The ramp's steps are 1.2 mV near each transition, so every clocked transition is bracketed to 0.048 LSB and
a difference below about 0.05 LSB is within that bracket. The first cut's clocked INL was 0.27 LSB at tt and
0.34 LSB at ff_hot, with the calibration four to eleven tail codes above the DC search.

.. list-table:: Transitions in mV, DC from the linearity bench and clocked from the ramp bench, and their
   difference in LSB
   :header-rows: 1

   * - Transition
     - tt DC
     - tt clocked
     - tt difference
     - ss_cold DC
     - ss_cold clocked
     - ss_cold difference
     - ff_hot DC
     - ff_hot clocked
     - ff_hot difference
   * - T0
     - -177.7
     - -178.0
     - -0.010
     - -173.4
     - -174.3
     - -0.036
     - -177.2
     - -178.0
     - -0.034
   * - T1
     - -153.5
     - -154.2
     - -0.028
     - -150.0
     - -149.3
     - +0.025
     - -154.0
     - -154.2
     - -0.009
   * - T2
     - -128.6
     - -129.2
     - -0.024
     - -125.2
     - -124.3
     - +0.036
     - -129.4
     - -130.4
     - -0.042
   * - T3
     - -103.7
     - -104.2
     - -0.020
     - -100.5
     - -100.5
     - -0.003
     - -103.8
     - -105.4
     - -0.066
   * - T4
     - -77.8
     - -78.0
     - -0.009
     - -75.4
     - -75.5
     - -0.004
     - -78.4
     - -78.0
     - +0.015
   * - T5
     - -52.3
     - -53.0
     - -0.026
     - -50.3
     - -49.3
     - +0.037
     - -52.4
     - -54.2
     - -0.073
   * - T6
     - -26.5
     - -26.8
     - -0.014
     - -24.9
     - -24.3
     - +0.024
     - -26.6
     - -26.8
     - -0.007
   * - T7
     - -0.5
     - -0.6
     - -0.003
     - +0.4
     - +0.7
     - +0.010
     - -0.8
     - -0.6
     - +0.007
   * - T8
     - +25.2
     - +25.6
     - +0.018
     - +25.9
     - +25.7
     - -0.011
     - +24.7
     - +25.6
     - +0.034
   * - T9
     - +51.0
     - +51.8
     - +0.031
     - +51.3
     - +50.7
     - -0.024
     - +50.5
     - +49.4
     - -0.043
   * - T10
     - +76.8
     - +76.8
     - +0.002
     - +76.5
     - +76.9
     - +0.016
     - +76.0
     - +75.6
     - -0.015
   * - T11
     - +101.9
     - +103.0
     - +0.043
     - +101.5
     - +101.9
     - +0.014
     - +101.7
     - +101.8
     - +0.003
   * - T12
     - +127.5
     - +128.0
     - +0.018
     - +126.3
     - +126.9
     - +0.021
     - +126.6
     - +128.0
     - +0.054
   * - T13
     - +151.9
     - +153.0
     - +0.043
     - +150.8
     - +150.7
     - -0.005
     - +151.0
     - +151.8
     - +0.030
   * - T14
     - +176.0
     - +176.8
     - +0.031
     - +174.7
     - +175.7
     - +0.039
     - +175.4
     - +175.6
     - +0.009

Residue after a full-scale step
-------------------------------

The settling bench (``benches/settling.py``) holds a level near comparator 14's, comparator 0's and comparator
7's threshold for two samples, steps to the far end of the range and back, and compares each comparator's
gates where its switch opens on the sample after the step with the same sample two cycles earlier. The
residue is referred to the held input by the core's DC slope at that comparator.

.. list-table:: Worst residue of the three comparators (CI run; the crossing from ``signoff/crossings.toml``)
   :header-rows: 1

   * - Corner
     - step_residue_lsb
     - Core
   * - tt
     - 0.087
     - extracted
   * - ss_cold
     - 0.249
     - extracted
   * - ff_hot
     - 0.034
     - extracted
   * - ss_hot_high (ss, 125 C, 1.62 V, passives high)
     - 0.331
     - schematic

Whole-converter calibration at the crossings
--------------------------------------------

The calibration bench as it was at commit c12e4cc (``benches/cal.sp``, the whole converter with its logic in
d_cosim through the calibration and the ramps after it) ran once at four
crossings with ``signoff sim benches/review.toml cal --corner C --samples 0`` (``make review-crossings``),
on the schematic core. The search's tail code is the linearity bench's at the same crossing in the CI run.

.. list-table:: Calibration at the crossings
   :header-rows: 1

   * - Crossing
     - cal_cycles
     - Tail code (search)
     - Offset code
     - cal_error
     - Offset (mV)
     - Full-scale error (LSB)
   * - ff_cold (ff, -40 C, 1.62 V, passives high)
     - 76
     - 24 (24)
     - 30
     - 0
     - 0.087
     - 0.125
   * - ff_cold_high (ff, -40 C, 1.98 V, passives high)
     - 76
     - 27 (28)
     - 30
     - 0
     - 0.057
     - 0.063
   * - ss_hot (ss, 125 C, 1.62 V, passives low)
     - 76
     - 5 (4)
     - 30
     - 0
     - 1.114
     - 0.066
   * - ss_hot_high (ss, 125 C, 1.62 V, passives high)
     - 76
     - 5 (3)
     - 30
     - 0
     - 1.114
     - 0.247

The first cut railed at tail code 31 with cal_error at ff_cold_high; it now ends at 27 with four codes to
spare. At ss_hot_high the calibration picked two codes above the search and ended a quarter of an LSB high.
These runs used the XSPICE decks' own trtol of 1 (next section). The calibration now runs at every crossing in
CI (``signoff/crossings.toml``), and the cause of the two codes was found (below).

Calibration at the seven crossings
----------------------------------

``make review-crossings`` ran the cal bench of commit 0838607's sources (the calibration with the logic
through d_cosim, the slow ramps after it in the same run and the trim search beside it) at the seven crossings
of ``signoff/crossings.toml`` on the schematic core, side by side, because ``benches/review.toml`` lists no
drawn core. Every row of ``benches/review.toml`` for it is met: 94 cycles, no cal_error, and the tail codes
of calibration and search within one of each other.

.. list-table:: Calibration and trim search at the crossings
   :header-rows: 1

   * - Crossing
     - Offset, tail (calibration)
     - Offset, tail (search)
     - Offset (mV)
     - Full-scale error (LSB)
   * - ff_cold (ff, -40 C, 1.62 V, passives high)
     - 32, 24
     - 32, 24
     - +0.007
     - +0.050
   * - ss_hot (ss, 125 C, 1.62 V, passives low)
     - 32, 5
     - 30, 4
     - -0.963
     - -0.068
   * - ff_hot_low (ff, 125 C, 1.62 V, passives low)
     - 32, 7
     - 32, 6
     - -0.990
     - +0.111
   * - ss_cold_high (ss, -40 C, 1.98 V, passives low)
     - 31, 25
     - 32, 25
     - -0.007
     - -0.010
   * - ss_hot_high (ss, 125 C, 1.62 V, passives high)
     - 31, 5
     - 32, 5
     - -0.966
     - +0.052
   * - ff_cold_high (ff, -40 C, 1.98 V, passives high)
     - 31, 27
     - 32, 27
     - -0.022
     - -0.011
   * - ss_hot_hv (ss, 125 C, 1.98 V, passives low)
     - 32, 5
     - 30, 6
     - -0.003
     - -0.310

The largest full-scale error is -0.31 LSB at ss, 125 C, 1.98 V, where the calibration ends one tail code below
the search (T14 at 167.3 mV).

Time points of the decks with the logic
---------------------------------------

The first 30 cycles of the tt calibration deck (the deck of the cal bench at commit c169d5d, on the schematic
core of that commit) were run as variants by hand with ``ngspice -b`` and ``rusage all``, three or four at a
time on this machine.

.. list-table:: Thirty calibration cycles at tt
   :header-rows: 1

   * - Variant
     - Accepted points
     - Rejected points
   * - as in the cal bench (logic through d_cosim, every bridge)
     - 5382
     - 1864
   * - code outputs left digital
     - 5356
     - 1854
   * - thermometer inputs not bridged
     - 5373
     - 1878
   * - bridge and d_cosim delays of 1 ps
     - 5381
     - 1864
   * - logic's outputs to unused nodes, trims from sources
     - 5358
     - 1916
   * - one d_pulldown and one dac_bridge, no logic
     - 5295
     - 1910
   * - no XSPICE instance, trims from sources
     - 1900
     - 261

Ten cycles of the last variant gave 636 points at the default trtol of 7 and exactly the 1702 of the variant
with a lone d_pulldown at trtol 1, and the lone d_pulldown with ``.option xtrtol=7`` gave the 636 again. The
whole tt calibration (79 cycles) then ended on these codes:

.. list-table:: Calibration at tt by simulator tolerance
   :header-rows: 1

   * - Options
     - Tail codes tried
     - Offset, tail
   * - trtol 1 (XSPICE's own)
     - 16, 0, 16, 8, 12, 14, 13
     - 32, 13
   * - xtrtol 7
     - 16, 0, 16, 8, 12, 10, 11
     - 32, 11
   * - xtrtol 3
     - 16, 0, 16, 8, 12, 10, 11
     - 32, 11
   * - trtol 1, reltol 2e-4
     - 16, 0, 16, 8, 12, 10, 11
     - 32, 11

The decision at tail code 12 differs, and the tighter run sides with trtol 7. The decks with the logic run at
xtrtol 7 since. The same deck with a PWL input source in place of a DC one ended on 13 at xtrtol 7, so a
trial that lands within a fraction of a millivolt of the reference can go either way, and one tail code
between two calibrations of one corner is within the simulation's own reach.

The search two codes below the calibration
------------------------------------------

The crossings configuration's linearity bench was run at ss_hot_high and the comtaf configuration's at tt
(``signoff sim signoff/crossings.toml linearity --corner ss_hot_high`` and ``signoff sim signoff/comtaf.toml
linearity --corner tt --samples 0``) with the fixture deciding on its first, second and third strobe of each
held input. The calibration's codes are the cal bench's at the same crossing (5 and 32 at ss_hot_high,
13 at tt).

.. list-table:: The trim search by the strobe its fixture decides on
   :header-rows: 1

   * - Corner
     - Strobe
     - Offset, tail
     - Full-scale error (LSB)
     - Worst comparator threshold (mV)
   * - ss_hot_high
     - first
     - 30, 3
     - -0.110
     - 2.19
   * - ss_hot_high
     - second
     - 30, 4
     - -0.005
     -
   * - ss_hot_high
     - third
     - 32, 5
     - +0.035
     - 4.69
   * - tt
     - first
     - 32, 14
     - +0.022
     -
   * - tt
     - third
     - 30, 13
     - -0.009
     -

The fixture now decides on the third strobe. The calibration itself at ss_hot_high, with the logic and the
decks of this issue, ends at offset 32 and tail 5 with a full-scale error of -0.008 LSB and 0.97 mV of offset
(cal bench, by hand), so the quarter LSB of the earlier run was the loose trtol's.

Calibration at ff_hot
---------------------

At ff_hot the cal bench first ended with cal_error, offset code 29 and 3.0 mV of offset, where the search
chose 32. Reading the thermometer word of every calibration sample from its record showed bit 7 changing
between samples at a fixed shorted input and code: at offset code 32 and tail code 8 it read 1, 1, 0, 1, 0,
0, 1, 0 over eight samples, and after the step from code 29 to the check trial's 31 it read 0, 0 and then 1.
The check trial, decided on the second sample after its write, therefore read the code before it. Offset trials
are now decided on the third sample (four cycles a trial, cal_done at edge 94), and the calibration at
ff_hot ends without cal_error on tail code 8 (the search's), with offset code 29, 2.99 mV of offset and a
full-scale error of +0.35 LSB (cal bench, by hand). Bit 7's changes at a fixed input show a memory of the
previous decision at ff_hot of about a millivolt at the comparator, which the touch-up then resolves toward
the lower code. The rows hold, with the least margin of any corner, and the cause is open.

Calibration with mismatch
-------------------------

``make review-cal-mismatch`` ran the cal bench with four mismatch samples at tt (the calibration with the logic,
the slow ramps after it and the trim search beside it, each sample's core and comparators drawn alike in every
deck of the sample).

.. list-table:: Calibration against the trim search, four mismatch samples at tt
   :header-rows: 1

   * - Figure
     - Over the four samples
   * - Offset code, calibration and search
     - 27 to 30 in both, no difference in any sample
   * - Tail code, calibration and search
     - 11 to 16 in both, no difference in any sample
   * - Offset after calibration
     - -1.00 to 0.00 mV
   * - Full-scale error after calibration
     - -0.010 to +0.050 LSB
   * - cal_error
     - 0 in every sample

The same command's nominal run at tt ended one tail code above its search (14 against 13) with a full-scale
error of +0.17 LSB.

Block runs at the crossings
---------------------------

Each block's shortest bench ran once at the two earlier crossings ff_cold (ff, -40 C, 1.62 V, passives high)
and ss_hot (ss, 125 C, 1.62 V, passives low) and at three more: ss_hot_hv (ss, 125 C, 1.98 V, low),
ff_cold_high (ff, -40 C, 1.98 V, high) and ss_hot_high (ss, 125 C, 1.62 V, high), all in one
``make -k review-blocks``. The track-and-hold's gain and pedestal come from the held samples of the linearity
bench's fixture, and the core's figures from its DC trim search, both from
``signoff sim benches/review.toml linearity --corner C --samples 0``. The rows of that bench in
``benches/review.toml`` are those of the crossings configuration.

.. list-table:: Track-and-hold and core DC run (linearity bench)
   :header-rows: 1

   * - Crossing
     - hold_gain
     - held_zero_mv
     - tail_trim
     - offset_trim
     - fs_error_lsb
     - offset_mv
     - dnl_lsb
     - inl_lsb
   * - ff_cold
     - 1.0272
     - -0.0003
     - 24
     - 32
     - +0.038
     - -0.439
     - 0.049
     - 0.069
   * - ss_hot
     - 1.0350
     - -0.0024
     - 4
     - 30
     - -0.037
     - +0.850
     - 0.050
     - 0.074
   * - ss_hot_hv
     - 1.0602
     - -0.0004
     - 7
     - 32
     - +0.034
     - -0.758
     - 0.075
     - 0.109
   * - ff_cold_high
     - 1.0527
     - -0.0008
     - 27
     - 32
     - -0.056
     - -0.420
     - 0.057
     - 0.091
   * - ss_hot_high
     - 1.0305
     - -0.0029
     - 3
     - 30
     - -0.107
     - +0.920
     - 0.048
     - 0.065

Every row is met. The tail code spans 3 (ss_hot_high) to 27 (ff_cold_high), which leaves three codes to spare
at the bottom and four at the top, where the row asks for two. The pedestal at zero input is below 3 uV, and
the signal-dependent part of the hold step shows in the gain, which is 1.03 to 1.06.

.. list-table:: Comparator (``signoff sim benches/review.toml comparator --corner C --samples 0`` and
   ``comparator_offset`` likewise)
   :header-rows: 1

   * - Crossing
     - Input common mode (V)
     - Decision at 1 mV (ns)
     - Decision at 10 mV (ns)
     - Power (uW)
     - Offset without mismatch (mV)
     - Hysteresis (mV)
   * - ff_cold
     - 1.05
     - 1.10
     - 0.90
     - 33.0
     - +1.02
     - 0.04
   * - ss_hot
     - 1.05
     - 1.67
     - 1.38
     - 36.6
     - +0.47
     - 0.43
   * - ss_hot_hv
     - 1.9
     - 0.57
     - 0.50
     - 75.7
     - +1.23
     - 0
   * - ff_cold_high
     - 1.9
     - 0.33
     - 0.28
     - 74.5
     - +1.62
     - 0
   * - ss_hot_high
     - 1.05
     - 1.67
     - 1.38
     - 36.6
     - +0.47
     - 0.43

The comparator decides correctly at every crossing, with no memory error, and meets the 2 ns row everywhere.
The benches take their input common mode from the supply, so ss_hot and ss_hot_high differ only in the
passives, which the comparator bench does not hold, and give the same figures.

The clock phases come from ``signoff sim benches/review.toml review_phases --corner C --samples 0``, which runs
the fixture at zero input and the reset trims and reads its third cycle. All edges are at half supply except the
switch's, which is taken where clk_sample reaches 0.75 vdd. The bench fails its row if any of the order checks
marked below is not positive.

.. list-table:: Clock phases (ps)
   :header-rows: 1

   * - Corner
     - Strobe delay from clk
     - Strobe width
     - Switch off before the strobe (checked)
     - clk_sample_b ahead of clk_sample, opening (checked)
     - Same, closing (checked)
     - Switch closing after the strobe ends (checked)
     - Strobe end before clk falls (checked)
     - Tracking after the strobe (checked)
     - Hold after clk falls
     - clk_sample_b rising before the track-phase end (checked)
   * - tt
     - 802
     - 1266
     - 240
     - 130
     - 81
     - 541
     - 1932
     - 382
     - 615
     - 2087
   * - ss_cold
     - 1322
     - 2030
     - 470
     - 210
     - 35
     - 966
     - 648
     - 598
     - 999
     - 717
   * - ff_hot
     - 676
     - 952
     - 186
     - 100
     - 53
     - 386
     - 2372
     - 258
     - 531
     - 2570
   * - ff_cold
     - 876
     - 1381
     - 289
     - 146
     - 12
     - 559
     - 1744
     - 411
     - 694
     - 1892
   * - ss_hot
     - 1143
     - 1977
     - 319
     - 178
     - 212
     - 861
     - 881
     - 673
     - 915
     - 1147
   * - ss_hot_hv
     - 830
     - 1350
     - 215
     - 125
     - 143
     - 576
     - 1820
     - 402
     - 621
     - 2008
   * - ff_cold_high
     - 633
     - 822
     - 191
     - 108
     - 15
     - 372
     - 2545
     - 200
     - 466
     - 2654
   * - ss_hot_high
     - 1143
     - 1976
     - 331
     - 177
     - 211
     - 856
     - 881
     - 673
     - 915
     - 1152

The phases keep their order at every corner and crossing. Two margins are thin. clk_sample_b leads
clk_sample's falling edge by only 12 and 15 ps at ff_cold and ff_cold_high, where the clock generator is built
for 100 to 200 ps. At ss_cold the strobe ends 0.65 ns before the clock falls and the switches reconnect only
0.72 ns before the track phase ends, which is the late reconnection behind R7's residue there.

R8 model agreement with a dynamic-only comparator fault
-------------------------------------------------------

The review asked for a planted fault that moves one comparator's dynamic behaviour but not its DC offset,
and expected model_agreement to catch it. We ran one such fault once on a copy of the tree of commit 5b39383:
comparator 11's charge-return devices driven by clk_sample, the switch's own phase, in place of
clk_sample_b (``signoff sim signoff/comtaf.toml model --corner tt`` on the patched copy). The model then
calibrated to offset code 30 and tail code 13 (32 and 14 without the fault), and every transition of the clocked
converter lay within its final 0.78 mV bracket of the model's, so within 0.031 LSB. The run printed the
brackets' midpoints then, 0.016 LSB at worst. ENOB was 4.014.

The fault is not caught, and for a reason the review did not foresee: the model takes every comparator's
threshold from the clocked converter itself (the linearity bench's fixture, at zero input), so a dynamic error
of one comparator that does not depend on the input is in the model as well. What the agreement does catch is
a difference between the converter and the model's block runs, such as the planted bus-order slip
``tests/faults/tail_bits_swapped.patch`` (0.50 LSB, CI run), or an input-dependent dynamic error, which the
zero-input fixture cannot see.
