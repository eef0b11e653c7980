Review runs
===========

Findings R1, R5 and R7 of the design review are checked on the transistor circuits by the decks in
``benches/review.toml``. They run outside CI, and ``make review-r1``, ``make review-r5`` and
``make review-r7`` repeat them, keeping each corner's printout and ngspice log in ``build/review``. Every
figure below comes from the schematic, from the runs named in each section. These runs were made after three
changes to the circuits. The comparator switch phase now has a clkbuf_16 driver and the strobe a
clkdlybuf4s25 delay, the track phase is taken from the strobe through one buffer, and every tail DAC switch
is 1.25 times wider. The printouts shorten long lists of figures, so some figures are read from the ngspice
logs, as each section says.

The limits are those of ``benches/review.toml``. T14 may move by at most +-12.5 mV (half an LSB) and the
residue by at most 1 mV at the input, both placeholders until the review's rows are set. The R5 limits are
at least 0.05 V of tail margin, at least 0.1 V of pair margin and at most 0.03 V of switch drop.

Clocked fixture
---------------

The R1 and R7 decks instantiate ``comtaf_adc`` (track-and-hold, core, 15 comparators and clock generator)
without the logic. Clock, bias and input sources follow ``benches/converter.inc``, except that the clock
starts high so that the operating point has the hold nodes tracking. The differential input is held at DC
levels that change 1 ns after a rising clock edge. Bench sources hold the trims at the codes that the
linearity bench's DC search chose at the same corner, with cal_short low and cal_done high, so the half
steps are switched in. The decks pick the codes from the supply and stop with an error if the temperature
is not that of tt, ss_cold or ff_hot.

.. list-table:: Trim codes and T14 from ``signoff sim signoff/comtaf.toml linearity --corner C --samples 0``
   :header-rows: 1

   * - Corner
     - offset_trim
     - tail_trim
     - t14_mv
   * - tt
     - 15
     - 15
     - 173.66
   * - ss_cold
     - 15
     - 22
     - 173.28
   * - ff_hot
     - 15
     - 8
     - 175.99

These linearity runs were made before the tail switches were widened and have not been repeated, so the
decks still hold these codes and the R1 deck still compares against this T14. At tt the core's own DC
crossing of dn - tp7, which the R1 deck measures, moved only from 181.4 to 181.5 mV across the changes.
The codes at ss_cold and ff_hot were not checked again. Note also that the linearity bench trims the core
alone, so the track-and-hold's gain is not trimmed out here as it is by the calibration in the converter.

R1 strobe kickback
------------------

``signoff sim benches/review.toml review_r1 --corner tt --samples 0`` holds the input for three cycles at
each of 125 to 225 mV and reads the third strobe. The strobe is the rising edge of clk_latch at half supply.
The DC column is the core's own transfer with the clock held high (hold nodes tracking, comparator switches
open). The deck then bisects T14 on held levels in six rounds, each reading the second strobe, which gives
0.4 mV resolution. The printout ends within the 175 mV row, so the rest of the table, the clock phases and
the clocked T14 are read from the ngspice log.

.. list-table:: v(dn) - v(tp7) and comparator 14 at tt (mV)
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
     - 130.2
     - -62.9
     - -54.2
     - -21.4
     - -40.4
     - -28.0
     - -23.1
     - 0
   * - 150
     - 156.3
     - -33.6
     - -23.7
     - 14.5
     - -7.6
     - 1.4
     - 1.1
     - 1
   * - 175
     - 182.4
     - -6.6
     - 4.1
     - 40.6
     - 19.3
     - 28.3
     - 23.3
     - 1
   * - 200
     - 208.6
     - 17.7
     - 28.8
     - 67.1
     - 44.7
     - 52.4
     - 43.1
     - 1
   * - 225
     - 234.8
     - 38.7
     - 49.9
     - 89.5
     - 66.3
     - 73.0
     - 60.0
     - 1

The comparator switches now open before the strobe. clk_sample crosses half supply 263 ps and 0.75 vdd
191 ps ahead of the strobe, where before the changes it crossed half supply 161 ps after it. in_on rises
452 ps after the strobe, where it rose 129 ps before it, so the hold nodes no longer start to track before
the decision. The latches' kick still pulls dn - tp7 down by 19 to 23 mV within 0.1 ns of the strobe
(45 to 58 mV before the changes), and comparator 14's gates, now cut off from the core, move less.

The clocked T14 is 149.0 mV against 173.66 mV from the linearity bench, so it sits 24.6 mV (0.99 LSB) low.
Before the changes it was 14.9 mV low. The core's own DC crossing of dn - tp7 is 181.5 mV, and comparator
14's offset from its own bench accounts for the difference to 173.66 mV. The track-and-hold holds 182.4 mV
for 175 mV (gain 1.046 from 125 to 225 mV), which moves T14 down by about 7 mV. The calibration in the
converter would absorb this part. We put the rest down to the clock edges, as the design notes do. Between
the rising clock and the strobe, dn - tp7 rises by 33 to 40 mV, and the gates that the comparator holds lie
6.7 to 16.5 mV below it at the strobe. At 150 mV the gates are already 35 mV above the drain's DC value,
and therm14 is 1 there. The charge that each switch leaves on its gates as it opens depends on the two nodes
it reads, a drain with eight switches against a tap with one, so it moves each threshold by its own amount.

The concern holds. The review's failing case, a drain 0.28 V below its tap and T14 2.7 LSB off, does not
occur, since dn - tp7 stays between -21 and +90 mV at the strobe. But the r1_t14_shift row misses its
+-12.5 mV limit by 12.1 mV, and the shift has grown since the switches were made to open before the strobe.
The calibration trims the top transition in the converter, so what is left matters through the inner
transitions, which this deck does not measure.

R5 common mode at ss_cold
-------------------------

``signoff sim benches/review.toml review_r5 --corner ss_cold --samples 0 --schematic`` and the same at
ff_cold take the DC operating point of the core at the top tail code, with every offset bit set and the half
steps on, at 1.15 V common mode and -200, 0 and +200 mV. Voltages are in V, and the pair margin is Vds -
Vdsat of the side that carries the current. The printouts give only the worst of the three inputs, so the
rows are read from the ngspice logs.

.. list-table:: Core headroom at tail code 31
   :header-rows: 1

   * - Corner
     - Input
     - Tail
     - Bit-4 Vds - Vdsat
     - Switch drop (mV)
     - Pair margin
     - ISS (mA)
   * - ss_cold
     - +0.2
     - 0.292
     - 0.157
     - 27.3
     - 0.211 (P)
     - 1.081
   * - ss_cold
     - -0.2
     - 0.293
     - 0.157
     - 27.3
     - 0.241 (N)
     - 1.081
   * - ss_cold
     - 0
     - 0.282
     - 0.147
     - 26.7
     - 0.608, 0.639
     - 1.079
   * - ff_cold
     - +0.2
     - 0.339
     - 0.215
     - 17.9
     - 0.152 (P)
     - 1.080
   * - ff_cold
     - -0.2
     - 0.340
     - 0.216
     - 17.9
     - 0.188 (N)
     - 1.080
   * - ff_cold
     - 0
     - 0.329
     - 0.205
     - 17.6
     - 0.557, 0.595
     - 1.078

The concern is met at both corners, and all three rows pass. The tail source keeps at least 0.147 V above
Vdsat (0.05 V needed) and the pair at least 0.152 V (0.1 V needed). The bit-4 switch drops at most 27.3 mV
at ss_cold, inside the 30 mV allowed, where it dropped 34 mV before the tail switches were widened.

R7 drain settling
-----------------

``signoff sim benches/review.toml review_r7 --corner ss_cold --samples 0`` and the same at ff_hot hold the
input at -200 mV for one cycle, then at T_k = (k - 7) x 25 mV for three cycles and at T_k + 25 mV for
three more. The comparator's input differential at the core is read at the strobe of the first cycle at
T_k (stepped) and of the third (settled). The local gain is the change of the settled value over one LSB,
and the residue is stepped minus settled. The held input's own residue, read 0.5 ns before the strobe, is
given apart. The printouts end within the k = 14 row, so the rest of that row is read from the ngspice logs.

.. list-table:: Residue after a step from -FS
   :header-rows: 1

   * - k
     - Corner
     - Stepped (mV)
     - Settled (mV)
     - Gain
     - Residue (mV)
     - At the input (mV)
     - Held input (mV)
   * - 0
     - ss_cold
     - -11.04
     - -10.91
     - 1.619
     - -0.13
     - -0.08
     - -0.02
   * - 3
     - ss_cold
     - -6.19
     - -5.87
     - 2.305
     - -0.33
     - -0.14
     - 0.04
   * - 7
     - ss_cold
     - -0.78
     - -0.05
     - 3.423
     - -0.73
     - -0.21
     - 0.19
   * - 11
     - ss_cold
     - 4.73
     - 5.77
     - 2.204
     - -1.04
     - -0.47
     - 0.29
   * - 14
     - ss_cold
     - 9.52
     - 10.80
     - 1.450
     - -1.29
     - -0.89
     - 0.24
   * - 0
     - ff_hot
     - -91.92
     - -91.93
     - 0.736
     - 0.01
     - 0.01
     - 0.01
   * - 3
     - ff_hot
     - -63.59
     - -63.32
     - 1.182
     - -0.27
     - -0.23
     - 0.03
   * - 7
     - ff_hot
     - -2.16
     - 0.00
     - 1.815
     - -2.16
     - -1.19
     - 0.11
   * - 11
     - ff_hot
     - 61.31
     - 63.49
     - 1.095
     - -2.19
     - -2.00
     - 0.17
   * - 14
     - ff_hot
     - 91.10
     - 91.76
     - 0.626
     - -0.66
     - -1.06
     - 0.16

The concern holds at ff_hot. The r7_residue row is met at ss_cold, where the residue reaches 0.89 mV at the
input (T14), and missed at ff_hot, where it reaches 2.00 mV (T11) and T7 and T14 are over 1 mV as well.
Before the changes the residue reached 7.6 mV at ss_cold and 5.4 mV at ff_hot. The held input is within
0.3 mV of its settled value, so the residue is the core's. It is largest on the comparators that read dn
(k = 7, 11 and 14), which see the largest steps, and the comparators on the P drain (k = 0 and 3) keep
within 0.25 mV.

Two points limit what the table says. The deck reads the core's nodes at the strobe, but the comparators
now hold their gates from the moment the switches open, which was 263 ps before the strobe at tt in the R1
run and was not measured at ss_cold or ff_hot. The drains have had less time to settle at that moment, so
the residue that the comparators hold may be larger than the table shows. The residue at the gates was not
measured. Also, the settled values are not zero at T_k, because the clock edges move the core before the
strobe (see R1) and the trims come from the DC bench. At ff_hot they reach 92 mV at T0 and T14, against
11 mV at ss_cold, and the run does not show why. This offset is the same in every cycle and drops out of
the residue.
