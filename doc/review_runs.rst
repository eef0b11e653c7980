Review runs
===========

Findings R1, R5 and R7 of the design review are checked on the transistor circuits by the decks in
``benches/review.toml``. They run outside CI, and ``make review-r1``, ``make review-r5`` and
``make review-r7`` repeat them, keeping each corner's printout and ngspice log in ``build/review``. Every
figure below comes from the schematic, from the runs named in each section. The circuits were those with lvt
track-and-hold gates and the clkdlybuf4s25 strobe delay.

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

Note that the linearity bench trims the core alone, so the track-and-hold's gain is not trimmed out here as
it is by the calibration in the converter.

R1 strobe kickback
------------------

``signoff sim benches/review.toml review_r1 --corner tt --samples 0`` holds the input for three cycles at
each of 125 to 225 mV and reads the third strobe. The strobe is the rising edge of clk_latch at half supply.
The DC column is the core's own transfer with the clock held high (hold nodes tracking, comparator switches
open). The deck then bisects T14 on held levels (six rounds of three cycles, 0.4 mV resolution).

.. list-table:: v(dn) - v(tp7) and comparator 14 at tt (mV)
   :header-rows: 1

   * - Input
     - Held
     - DC
     - 0.1 ns before clk rises
     - At the strobe
     - 0.1 ns after
     - Gates at the strobe
     - therm14
   * - 125
     - 130.2
     - -62.8
     - -54.5
     - -19.3
     - -64.4
     - -26.3
     - 0
   * - 150
     - 156.3
     - -33.5
     - -24.2
     - 9.8
     - -39.0
     - 2.0
     - 0
   * - 175
     - 182.4
     - -6.5
     - 3.4
     - 36.5
     - -15.7
     - 28.1
     - 1
   * - 200
     - 208.6
     - 17.7
     - 27.8
     - 60.4
     - 5.1
     - 51.3
     - 1
   * - 225
     - 234.9
     - 38.8
     - 48.6
     - 80.8
     - 23.1
     - 71.2
     - 1

The clocked T14 is 158.8 mV against 173.66 mV from the linearity bench, 14.9 mV (0.59 LSB) low. The
core's own DC crossing of dn - tp7 is 181.4 mV, and comparator 14's offset from its own bench accounts for
the difference to 173.66 mV. The review's failing case, a drain 0.28 V below its tap and T14 2.7 LSB off,
does not occur. The concern still holds in part, for three reasons:

- The track-and-hold holds 182.4 mV for 175 mV (gain 1.047 from 125 to 225 mV), which moves T14 down by
  about 7 mV. The calibration in the converter would absorb this gain, so the other 8 mV are the ones
  that matter.
- Just before the clock rises, dn - tp7 is 8 to 10 mV above its DC value. The held gain error explains 6
  to 8 mV of it, and about 2 mV is the drain not yet recovered from the kick it takes when the switches
  close after reset.
- The comparator switches are not open at the strobe. clk_sample crosses half supply 161 ps after the
  strobe and 0.75 vdd 378 ps after it, and in_on rises 129 ps before the strobe. The clock edge moves
  dn - tp7 up by about 33 mV before the strobe, and the latch then pulls it 45 to 58 mV down within
  0.1 ns, so the strobe charge still reaches the core. This is the likely source of the other 8 mV.

R5 common mode at ss_cold
-------------------------

``signoff sim benches/review.toml review_r5 --corner ss_cold --schematic`` and the same at ff_cold take the
DC operating point of the core at the top tail code, 1.15 V common mode and -200, 0 and +200 mV. Voltages
are in V, and the pair margin is Vds - Vdsat of the side that carries the current.

.. list-table:: Core headroom at tail code 31
   :header-rows: 1

   * - Corner
     - Input
     - Tail
     - Bit-4 Vds - Vdsat
     - Switch drop
     - Pair margin
     - ISS (mA)
   * - ss_cold
     - +0.2
     - 0.293
     - 0.150
     - 0.034
     - 0.211 (P)
     - 1.080
   * - ss_cold
     - -0.2
     - 0.293
     - 0.151
     - 0.034
     - 0.242 (N)
     - 1.080
   * - ss_cold
     - 0
     - 0.282
     - 0.141
     - 0.033
     - 0.609, 0.640
     - 1.078
   * - ff_cold
     - +0.2
     - 0.339
     - 0.210
     - 0.022
     - 0.152 (P)
     - 1.079
   * - ff_cold
     - -0.2
     - 0.340
     - 0.211
     - 0.022
     - 0.189 (N)
     - 1.079
   * - ff_cold
     - 0
     - 0.329
     - 0.201
     - 0.022
     - 0.557, 0.595
     - 1.077

The concern is met. The tail source keeps at least 0.14 V above Vdsat (50 mV needed) and the pair at least
0.15 V (0.1 V needed). The bit-4 switch drops 34 mV at ss_cold, 4 mV over the 30 mV allowed for the tail
legs.

R7 drain settling
-----------------

``signoff sim benches/review.toml review_r7 --corner ss_cold --samples 0`` and the same at ff_hot hold the
input at -200 mV for one cycle, then at T_k = (k - 7) x 25 mV for three cycles and at T_k + 25 mV for
three more. The comparator's input differential at the core is read at the strobe of the first cycle at
T_k (stepped) and of the third (settled). The local gain is the change of the settled value over one LSB,
and the residue is stepped minus settled. The held input's own residue, read 0.5 ns before the strobe, is
given apart.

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
     - -44.35
     - -44.87
     - 1.669
     - 0.51
     - 0.31
     - -0.02
   * - 3
     - ss_cold
     - -30.17
     - -29.15
     - 2.394
     - -1.02
     - -0.43
     - 0.05
   * - 7
     - ss_cold
     - -7.04
     - 0.24
     - 3.506
     - -7.28
     - -2.08
     - 0.22
   * - 11
     - ss_cold
     - 17.00
     - 29.31
     - 2.240
     - -12.30
     - -5.49
     - 0.35
   * - 14
     - ss_cold
     - 33.54
     - 44.92
     - 1.491
     - -11.38
     - -7.63
     - 0.33
   * - 0
     - ff_hot
     - -8.25
     - -8.34
     - 0.596
     - 0.08
     - 0.14
     - 0.00
   * - 3
     - ff_hot
     - -7.11
     - -6.72
     - 0.934
     - -0.39
     - -0.42
     - 0.04
   * - 7
     - ff_hot
     - -5.07
     - 0.04
     - 1.447
     - -5.10
     - -3.53
     - 0.15
   * - 11
     - ff_hot
     - 2.11
     - 6.87
     - 0.875
     - -4.76
     - -5.44
     - 0.24
   * - 14
     - ff_hot
     - 7.15
     - 8.59
     - 0.514
     - -1.44
     - -2.80
     - 0.23

The concern holds. The residue reaches 7.6 mV at the input at ss_cold (T14) and 5.4 mV at ff_hot (T11),
while the error budget allows 1 mV each for shape drift and trim residuals and has no term for it. The
held input is settled within 0.4 mV, so the residue is the core's. It grows with the swing of dn, which
carries eight comparator inputs. The comparators on the P drain (k = 0 and 3) keep within 0.5 mV. Note
that the settled values are not zero at T_k, because the switch clock edge moves the core just before the
strobe (see R1). That part is the same in every cycle and drops out of the residue.
