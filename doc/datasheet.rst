Comtaf datasheet
================

Comtaf converts a 400 mVpp differential input around 1.15 V into a 4-bit code at 125 MS/s. It calibrates
itself after every reset, in 89 clock cycles, against a +175 mV reference that the system applies when the
converter asks for it.

How it works
------------

A transmission-gate track-and-hold (``comtaf_th``) samples the input 0.4 ns after the clock falls. The held
voltage drives one lvt NMOS pair (``comtaf_core``) whose loads are four parallel res_high_po strings a side,
each tapped at seven points. With the pair's currents :math:`I_P` and :math:`I_N`, a tap at fraction
:math:`a` of the load (counted from vdd) on the P side crosses the N drain when :math:`a I_P = I_N`, and
the same holds with the sides exchanged, so every threshold is the pair's overdrive :math:`I_{SS}/g_m` times a
function of its tap fraction alone. Comparator 7 compares the two drains, comparator 7 + j the N drain with P
tap j, and comparator 7 - j N tap j with the P drain. Because every threshold scales with the same overdrive,
tap matching sets the linearity and the pair's own mismatch only sets the offset.

Each of the 15 comparators (``comtaf_comparator``) reaches its two nodes through PMOS switches that open
about 100 ps before the strobe, so the StrongARM latch's kickback lands on its own gates and not on the
preamplifier. A NAND SR latch holds each decision until the next strobe. The logic (``comtaf_logic``)
registers the thermometer word on the falling clock edge and counts its ones, so a single bubble costs at
most one code. The code lags the sampling edge by two clock cycles.

Calibration
-----------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Input
     - Decision
   * - Offset search
     - 29
     - shorted to vcm
     - comparator 7, majority of 3
   * - Reference check
     - at most 16
     - +175 mV (cal_ref high)
     - three successive ones from comparator 14, after a wait of 13 cycles
   * - Gain search
     - 25
     - +175 mV
     - comparator 14, majority of 3
   * - Offset touch-up
     - 19
     - shorted to vcm
     - comparator 7, in a window of eight codes around the first result
   * - Done
     - 89 in all
     - the signal
     - cal_done high

The offset DAC steers 31 units of about 1.3 uA between the two drains (a step near 1 mV at the input at tt).
The tail DAC adds 31 steps of 30 uA to a fixed 185 uA, which covers the current that the DC trim search needs
at every process and temperature pair with two codes to spare. A higher tail code raises every threshold. When calibration is done,
half a step of each DAC is switched in, which centres both searches' residuals. cal_error rises when a
search ends on its first or last code or when the reference never arrives. The reference must be settled
within 12 cycles of cal_ref rising.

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
     - 125 MHz, 50% duty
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

All figures are from the schematic (transistors with estimated wire loads), from ``signoff run
signoff/comtaf.toml`` at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, slow resistors) and ff_hot (1.98 V,
125 C, fast resistors). No layout is drawn yet, and the real-number model is not built yet.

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
     - 89
     - 89
     - 89
     - cal
   * - Tail code chosen by the calibration
     - 2 to 29
     - 21
     - 26
     - 19
     - cal
   * - Offset after calibration
     - +-6 mV
     - 0.07 mV
     - 0.11 mV
     - 0.06 mV
     - cal
   * - Full-scale error after calibration
     - +-0.5 LSB
     - -0.03 LSB
     - -0.07 LSB
     - 0.00 LSB
     - cal
   * - Worst code error, 55.3 MHz sine at 125 MS/s
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - sine
   * - Worst code error, full-scale ramp, and missing codes
     - 1 LSB, none
     - 1 LSB, none
     -
     -
     - ramp
   * - DNL after the trim search, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.20 LSB
     - 0.13 LSB
     - 0.42 LSB
     - linearity
   * - INL, endpoint line, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.23 LSB
     - 0.18 LSB
     - 0.48 LSB
     - linearity
   * - Offset before trim, range over 12 mismatch samples
     - printed only
     - -5.1 to 1.7 mV
     - -4.9 to 2.4 mV
     - -5.5 to 0.8 mV
     - linearity
   * - Converter supply power at 125 MS/s, without the logic
     - 
     - 2.48 mW
     - 2.26 mW
     - 2.85 mW
     - sine
   * - Supply power with the logic as kit cells
     - 4.5 mW
     - 2.77 mW
     -
     -
     - power
   * - Worst code error, 55.3 MHz sine at 200 MS/s (stretch)
     - 1 LSB
     - 3 LSB
     -
     -
     - sine_fast

The held input is referred to in the sine and ramp figures, as the specification asks. The calibration
figures are referred to the bench's input, where the reference is applied, so the track-and-hold's gain
(1.047 at tt) is trimmed out with the rest. The mismatch figures are from 12-sample runs of the linearity
bench at each corner (``signoff sim signoff/comtaf.toml linearity --corner C``), made after its comparator
bracket was widened (see the design notes).
