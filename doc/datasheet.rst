Comtaf datasheet
================

Comtaf converts a 400 mVpp differential input around 1.15 V into a 4-bit code at 125 MS/s. It calibrates
itself after every reset, in 76 clock cycles, against a +175 mV reference that the system applies when the
converter asks for it.

How it works
------------

A transmission-gate track-and-hold (``comtaf_th``) tracks the input while the clock is high and holds it
from the falling edge. The held voltage drives one lvt NMOS pair (``comtaf_core``) whose loads are four
parallel res_high_po strings a side, each tapped at seven points. With the pair's currents :math:`I_P` and
:math:`I_N`, a tap at fraction :math:`a` of the load (counted from vdd) on the P side crosses the N drain
when :math:`a I_P = I_N`, and the same holds with the sides exchanged, so every threshold is the pair's
overdrive :math:`I_{SS}/g_m` times a function of its tap fraction alone. Comparator 7 compares the two
drains, comparator 7 + j the N drain with P tap j, and comparator 7 - j N tap j with the P drain. Because
every threshold scales with the same overdrive, tap matching sets the linearity and the pair's own mismatch
only sets the offset.

Each of the 15 comparators (``comtaf_comparator``) reaches its two nodes through PMOS switches that open
before the strobe, so the StrongARM latch's kickback lands on its own gates and not on the preamplifier.
As each switch opens, a shorted PMOS on each of its nodes, driven by a complementary phase, takes back the
switch's channel charge. Without it the eight switches on a drain would lift the drain several times more
than the single switch on a tap, and every threshold would move by its own amount. A NAND SR latch holds
each decision until the next strobe. The logic (``comtaf_logic``) registers the thermometer word on the
falling clock edge and counts its ones, so a single bubble costs at most one code. The code lags the
sampling edge by two clock cycles.

Clock phases
------------

``comtaf_clock_gen`` makes every phase from the input clock with kit cells.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts
     - Ends
   * - Comparator switches open (clk_sample high)
     - clk rises
     - the strobe ends
   * - Return devices (clk_sample_b), complementary
     - just before clk_sample rises (130 ps at tt)
     - just before clk_sample falls (12 ps at the fast, cold corners)
   * - Strobe (clk_latch)
     - one clkdlybuf4s25 after clk rises
     - after three clkdlybuf4s50 stages, or when clk falls
   * - Track (in_on)
     - after the first stage of the strobe chain
     - clk falls, which starts the hold
   * - Calibration short (sh_on)
     - as the track phase, while cal_short is high
     - as the track phase

Every stage of the strobe chain is reset by the delayed clock, so a slow chain never reaches into the next
cycle. At the slow corners the strobe can last until the clock falls, and the comparator inputs then
reconnect as the hold starts.

Calibration
-----------

Edges are falling clock edges counted from the release of rst_n. Every trial writes a trim and is decided
on a single comparator decision, taken from a sample that was held a full cycle after the write. The gain
trials last longer because a tail bit that turns on kicks the shared bias line.

.. list-table::
   :header-rows: 1

   * - Edges
     - Phase
     - Input
     - Decision
   * - 1 and 2
     - reset synchronizer
     - shorted to vcm
     -
   * - 4 to 22
     - offset search, six trials of three cycles
     - shorted to vcm
     - comparator 7
   * - 22 to 38
     - reference check, tail code 0
     - +175 mV (cal_ref high)
     - three successive ones from comparator 14, read 12 to 14 cycles after cal_ref rose
   * - 38 to 63
     - gain search, five trials of five cycles
     - +175 mV
     - comparator 14
   * - 63 to 76
     - offset touch-up, three trials of three cycles after four cycles of settling
     - shorted to vcm
     - comparator 7, in a window of eight codes from four below the first result
   * - 76
     - cal_done rises
     - the signal
     -

When the reference check fails, the gain search is skipped and cal_done rises at edge 51 with cal_error.
cal_error also rises when a search ends on its first or last code. The reference must be settled within
12 cycles of cal_ref rising.

The offset DAC is sign and magnitude. From code 32 up, code - 32 double units of about 1.25 uA flow into
dp, and from code 31 down, 31 - code double units flow into dn, so only the correction flows in the loads.
A step is about 1 mV at the input at tt. The tail DAC adds five binary bits of 2 to 32 units of about
16.5 uA to a fixed 24 units (about 400 uA). A higher tail code raises every threshold. When calibration is
done, one unit of each DAC is switched in, half a step, which centres both searches' residuals.

The converter has no feedback amplifier and no self-biased block (the tail bias comes from the system's
25 uA), so it has no stability or start-up figures.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, 1.15 V common mode, 400 mVpp full scale
   * - vcm
     - in
     - 1.15 V, used by the calibration short
   * - ibias
     - in
     - 25 uA into the core's mirror
   * - clk
     - in
     - 125 MHz, 50 % duty
   * - rst_n
     - in
     - active-low reset of the logic, restarts calibration
   * - code[3:0]
     - out
     - conversion result, two cycles after the sampling edge
   * - cal_ref
     - out
     - high while the +175 mV reference is wanted
   * - cal_done, cal_error
     - out
     - calibration finished, and finished on a railed code or without a reference
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Performance
-----------

The core is drawn (``layout/comtaf_core.py``, 91.1 x 306.4 um) and every figure below simulates its
extracted netlist with the rest of the converter as schematics with estimated wire loads. The figures are
from the clean-clone CI run recorded in ``doc/timing.rst`` at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
slow resistors) and ff_hot (1.98 V, 125 C, fast resistors), except the ramp at ss_cold and ff_hot, which
was run once outside CI (``signoff sim signoff/comtaf.toml ramp --corner C``). The real-number model is not
built yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Calibration, cycles from reset release
     - at most 100
     - 76
     - 76
     - 76
     - cal
   * - Tail code, calibration (trim search)
     -
     - 13 (14)
     - 21 (20)
     - 8 (8)
     - cal, linearity
   * - Offset after calibration
     - +-6 mV
     - -0.92 mV
     - 0.13 mV
     - -0.93 mV
     - cal
   * - Full-scale error after calibration
     - +-0.5 LSB
     - -0.056 LSB
     - 0.007 LSB
     - 0.003 LSB
     - cal
   * - Worst code error, 55.3 MHz sine at 125 MS/s
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - sine
   * - Worst code error, ramp, and missing codes
     - 1 LSB, none
     - 1 LSB, none
     - 1 LSB, none
     - 1 LSB, none
     - ramp
   * - Clocked DNL and INL of the ramp
     - 0.5 LSB (tt)
     - 0.061, 0.088 LSB
     - 0.048, 0.048 LSB
     - 0.085, 0.126 LSB
     - ramp
   * - DNL and INL after the trim search
     - 0.5 LSB
     - 0.046, 0.081 LSB
     - 0.056, 0.066 LSB
     - 0.080, 0.102 LSB
     - linearity
   * - DNL, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.27 LSB
     - 0.13 LSB
     - 0.31 LSB
     - linearity
   * - INL, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.33 LSB
     - 0.16 LSB
     - 0.24 LSB
     - linearity
   * - Offset after the trim search, 12 mismatch samples
     - +-6 mV
     - -0.63 to 0.86 mV
     - -0.63 to 0.27 mV
     - -0.84 to 0.87 mV
     - linearity
   * - Offset before trim, 12 mismatch samples
     - printed only
     - -6.4 to 3.6 mV
     - -6.6 to 3.7 mV
     - -5.9 to 3.0 mV
     - linearity
   * - Residue of a full-scale step
     - 0.5 LSB
     - 0.087 LSB
     - 0.249 LSB
     - 0.034 LSB
     - settling
   * - Converter supply power at 125 MS/s, without the logic
     -
     - 2.56 mW
     - 2.33 mW
     - 2.80 mW
     - sine
   * - Supply power with the logic as 364 kit cells
     - 4.5 mW
     - 2.87 mW
     -
     -
     - power
   * - Worst code error, 55.3 MHz sine at 200 MS/s (stretch)
     - 1 LSB
     - 1 LSB
     -
     -
     - sine_fast

The sine and ramp code errors are taken against an ideal quantizer of the held input, as the specification
asks, and the clocked transitions against the bench input. The calibration figures are referred to the
bench input, where the reference is applied, so the track-and-hold's gain is trimmed out with the rest.

The sine, ramp and power benches run the trim search of the linearity bench at their own clock and then
convert with the trims held at its codes, their comparators' words coded by the logic's RTL. The
calibration itself runs with its logic in ngspice in the cal bench, and lands within one tail code of that
search at every corner. The cal bench's offset and full-scale error come from slow ramps converted at the
trims that its logic chose.
