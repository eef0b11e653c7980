Comtaf datasheet
================

Comtaf converts a 400 mVpp differential input around 1.15 V into a 4-bit code at 125 MS/s. It calibrates
itself after every reset, in 94 clock cycles, against a +175 mV reference that the system applies when the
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
on a single comparator decision. An offset trial is decided on the sample held two cycles after its write,
because the offset DAC takes more than a cycle to settle at the fast, hot corner. The gain trials last five
cycles because a tail bit that turns on kicks the shared bias line. Each search ends with a check trial two
DAC steps beyond its result, on the side its last trial did not decide, whose decision must differ from the
last trial's.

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
   * - 4 to 28
     - offset search, six trials of four cycles
     - shorted to vcm
     - comparator 7
   * - 28 to 44
     - reference check, tail code 0
     - +175 mV (cal_ref high)
     - three successive ones from comparator 14, read 12 to 14 cycles after cal_ref rose
   * - 44 to 74
     - gain search, five trials of five cycles, and its check trial
     - +175 mV
     - comparator 14
   * - 74 to 94
     - offset touch-up, three trials of four cycles after four cycles of settling, and its check trial
     - shorted to vcm
     - comparator 7, in a window of eight codes from four below the first result
   * - 94
     - cal_done rises
     - the signal
     -

When the reference check fails, the gain search is skipped and cal_done rises at edge 64 with cal_error.
cal_error also rises when a search ends on its first or last code, when a check trial decides as the last
trial did, or when the touch-up ends on its window's first or last code. A single wrong decision therefore
leaves the result within one DAC step of its target or raises cal_error. The reference must be settled
within 12 cycles of cal_ref rising.

The offset DAC is sign and magnitude. From code 32 up, code - 32 double units of about 1.25 uA flow into
dp, and from code 31 down, 31 - code double units flow into dn, so only the correction flows in the loads
(codes 31 and 32 both steer none).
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

Conditions
----------

The system must give the converter the following. Every bench feeds it this way.

.. list-table::
   :header-rows: 1

   * - Input
     - Condition
   * - vinp, vinn
     - a source of 50 ohm or less at each pin, common mode 1.15 V; the benches add 1 pF a pin
   * - vcm
     - 1.15 V from 50 ohm or less
   * - ibias
     - 25 uA into the pin (the benches use a current source from vdd with 10 Mohm beside it)
   * - clk
     - 125 MHz, 50 % duty, 100 ps edges through 50 ohm in the benches; 200 MHz was converted at tt only
   * - Reference
     - +175 mV differential at vinp, vinn, settled within 12 cycles of cal_ref rising and held until it falls
   * - rst_n
     - asynchronous, active low; calibration restarts on every release
   * - vdd
     - 1.62 to 1.98 V, -40 to 125 C

Calibration holds for the temperature and supply at which it ran. The system should reset the converter,
and let it recalibrate, whenever the die temperature or the supply has moved since the last calibration,
because the drift adds to the full-scale error that calibration leaves. After calibration the top
transition moves with temperature by about 0.017 LSB a degree, and by 0.30 LSB for a supply move from
1.98 V to 1.62 V (+0.145 and -0.156 LSB from 1.8 V). A move from 1.8 V to either end of the range shifts no
transition by more than 0.21 LSB. These drifts are from the model drift record at tt (below). A change of
25 C (about 0.43 LSB), or the supply move from 1.98 V to 1.62 V, therefore puts the full-scale error beyond
half an LSB wherever calibration left a residual of the same sign. The nominal tt calibration of ``make
review-cal-mismatch`` (schematic core) ended at +0.17 LSB, for example, and 25 C of warming takes it to
about +0.6 LSB.

With the supply held, the die temperature may move by at most 8 C between calibrations. That is half an LSB,
less the largest full-scale error after calibration (0.349 LSB at ff_hot, extracted core, in the table
below), divided by 0.017 LSB a degree, which gives 8.9 C.

Performance
-----------

The core is drawn (``layout/comtaf_core.py``, 91.1 x 306.4 um) and every transistor figure below simulates
its extracted netlist with the rest of the converter as schematics with estimated wire loads (kind
"extracted core"). Model figures come from the real-number model with parameters from the same corner's
block runs (kind "model"). The figures are from the clean-clone CI run of commit 0838607 recorded in
``doc/timing.rst`` at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, slow resistors) and ff_hot (1.98 V, 125 C,
fast resistors).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Kind
     - Bench
   * - Calibration, cycles from reset release
     - at most 100
     - 94
     - 94
     - 94
     - extracted core
     - cal
   * - Offset and tail codes, calibration (trim search)
     -
     - 31, 13 (30, 13)
     - 30, 21 (30, 20)
     - 29, 8 (32, 8)
     - extracted core
     - cal
   * - Offset after calibration
     - +-6 mV
     - -1.00 mV
     - 1.05 mV
     - 2.99 mV
     - extracted core
     - cal
   * - Full-scale error after calibration
     - +-0.5 LSB
     - -0.070 LSB
     - 0.173 LSB
     - 0.349 LSB
     - extracted core
     - cal
   * - Worst code error, 55.3 MHz sine at 125 MS/s, after calibration
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - extracted core
     - sine
   * - Worst code error and missing codes of the bisection levels, after calibration
     - 1 LSB, none
     - 1 LSB, none
     -
     -
     - extracted core
     - ramp
   * - Clocked DNL and INL, transitions bisected after calibration
     - 0.5 LSB
     - 0.050, 0.103 LSB
     -
     -
     - extracted core
     - ramp
   * - DNL and INL after the trim search
     - 0.5 LSB
     - 0.060, 0.075 LSB
     - 0.043, 0.066 LSB
     - 0.055, 0.086 LSB
     - extracted core
     - linearity
   * - DNL, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.17 LSB
     - 0.31 LSB
     - 0.36 LSB
     - extracted core
     - linearity
   * - INL, worst over 12 mismatch samples
     - 0.5 LSB
     - 0.20 LSB
     - 0.31 LSB
     - 0.45 LSB
     - extracted core
     - linearity
   * - Offset after the trim search, 12 mismatch samples
     - +-6 mV
     - -0.63 to 0.82 mV
     - -0.63 to 0.47 mV
     - -0.77 to 0.71 mV
     - extracted core
     - linearity
   * - Offset before trim, 12 mismatch samples
     - printed only
     - -6.4 to 3.6 mV
     - -6.8 to 3.7 mV
     - -6.2 to 3.2 mV
     - extracted core
     - linearity
   * - Residue of a full-scale step
     - 0.5 LSB
     - 0.086 LSB
     - 0.240 LSB
     - 0.033 LSB
     - extracted core
     - settling
   * - ENOB, 55.0 MHz at 125 MS/s, -0.04 dBFS: FFT, and sine fit against the full scale
     - at least 3.6 bits (stretch 3.8)
     - 4.00, 4.03
     - 3.98, 4.06
     - 3.92, 3.94
     - model
     - model
   * - DNL and INL of the model after its own calibration
     -
     - 0.038, 0.065 LSB
     - 0.067, 0.125 LSB
     - 0.050, 0.050 LSB
     - model
     - model
   * - Model against transistors, each at its own calibration's codes, worst transition
     - 0.15 LSB (tt)
     - at most 0.094 LSB
     -
     -
     - model; extracted core
     - model
   * - Converter supply power at 125 MS/s, without the logic
     -
     - 2.51 mW
     - 2.37 mW
     - 2.75 mW
     - extracted core
     - sine
   * - Supply power with the logic as 474 kit cells
     - 4.5 mW
     - 2.83 mW
     -
     -
     - extracted core; logic as kit cells
     - power
   * - Worst code error, 55.3 MHz sine at 200 MS/s, after calibration at 200 MS/s (stretch)
     - 1 LSB
     - 1 LSB
     -
     -
     - extracted core
     - sine_fast
   * - ENOB, 55.0 MHz at 200 MS/s: FFT, and sine fit (stretch figure, printed only)
     - 3.8 bits
     - 3.77, 3.91
     -
     -
     - model
     - model_fast

The sine and ramp code errors are taken against an ideal quantizer of the held input, as the specification
asks, and the clocked transitions against the bench input. The calibration figures are referred to the
bench input, where the reference is applied, so the track-and-hold's gain is trimmed out with the rest.

Every conversion figure is taken after the converter's own calibration. The sine, 200 MS/s, power, cal and
levels benches run the whole converter with its logic through d_cosim from reset, and their stimulus starts at
the first sample held after cal_done, so the switch to conversion is in their records and its first samples
count like the rest. The ramp bench calibrates the same way and then bisects every clocked transition on
held inputs in a second deck at the calibration's codes, which starts in calibration (short on, half steps off)
and switches to conversion at its first falling edge as the logic does. The linearity and settling rows stand
in for the calibration with the linearity bench's trim search, which follows the logic's rules on the core's
DC operating points and the comparators' clocked thresholds; the cal bench runs that search beside the
calibration, and a row holds their tail codes within one of each other at every corner and crossing. The model
calibrates itself with the same logic.

The specification's stretch row for ENOB is judged on the 125 MS/s figure, which the model meets at every
corner. At 200 MS/s, with the track-and-hold and the comparators from their block runs at a 5 ns clock and the
drains' share of the previous sample from their time constant over the shorter half period, the model gives
3.77 bits at tt by its FFT and 3.91 bits by the sine fit, short of 3.8 by the former.

Power
-----

.. list-table:: Supply power at tt, 125 MS/s, 55.3 MHz sine, 32 samples after calibration (power bench, CI run)
   :header-rows: 1

   * - Part
     - Power
   * - Track-and-hold, core, comparators, clock generator and buffers (vdd)
     - 2.47 mW
   * - ibias branch (25 uA at the pin)
     - 0.05 mW
   * - Logic, 474 kit cells driven by the run's thermometer words for five samples
     - 0.32 mW
   * - Total
     - 2.83 mW

The logic's share is simulated on the kit's standard-cell SPICE netlists, which carry no junction areas and no
capacitance inside the cells. On cells extracted from the kit's layouts the same window drew 0.68 mW against
0.35 mW in a power bench experiment at tt, which would put the total near 3.2 mW. The bench also prints
OpenROAD's report_power of the logic on the same window's activity: 0.73 mW in the CI run, on the bench's own
synthesised netlist with the tt Liberty, because the routed block of the flow bench is built in parallel and
is not there when the power bench runs.

Logic implementation
--------------------

``comtaf_logic`` goes through the kit's stock OpenROAD flow (``flow/run.sh``, sky130_fd_sc_hd) with the SDC
in ``flow/comtaf_logic.sdc``: an 8 ns clock whose falling edge clocks every register, the thermometer word
arriving 0.2 to 3.5 ns after the rising edge (the strobe's delay at ss_cold plus a comparator's decision on
1 mV), and the trims and flags due 3 ns after the falling edge, well
before the next sample. The flow bench times the routed block one corner at a time with its extracted
parasitics and a 5 % derate.

.. list-table:: Flow bench, CI run
   :header-rows: 1

   * - Figure
     - Value
   * - Router violations
     - 0
   * - Worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V
     - 0.178 ns (slow corner)
   * - Worst hold slack, same corners
     - 0.088 ns (fast corner)
   * - Cells and cell area (no taps, decaps or fill)
     - 642 cells, 5544 um2
   * - Power at tt with an activity of 0.1 on the thermometer inputs
     - 938 uW

The power bench's 0.32 mW comes from the kit cells driven by a real conversion record, and is the figure
the power row uses. The flow's figure rests on an activity set by hand and is printed only. The logic grew
from 515 to 642 cells with the checks that follow each search.

Real-number model
-----------------

``model/comtaf_adc_model.sv`` is a real-number SystemVerilog model of the converter with the product's own
``comtaf_logic`` inside it, so it calibrates itself exactly as the converter does. It runs in Icarus and in
Verilator, which write identical codes (``make model-example-verilator``). Every parameter comes from block
runs that the model bench (``benches/model.py``) makes at the same corner and mismatch sample, so the
model's figures carry the converter's errors at that operating point.

The track-and-hold follows the input through one pole while it tracks and holds
:math:`v_h = G\,v_t + v_0` at each sample (:math:`v_s` with the calibration short on). The comparators
see the held value plus a share :math:`m` of the previous one, :math:`x = v_h + m\,(v_{h,n-1} - v_h)`, and
comparator :math:`k` fires when :math:`x + n_k` exceeds

.. math::

   T_k = V_{ov}(t, c)\,f_k(t, c) + u_k, \qquad s_k u_k + \tfrac12 \kappa_k u_k^2 = \theta_k - \Delta_k(o, c)

where :math:`V_{ov}` is the pair's overdrive :math:`I_{SS}/g_m` at tail code :math:`t` and centre state
:math:`c` (the half steps that cal_done switches in), :math:`f_k` the tap function, :math:`s_k` and
:math:`\kappa_k` the slope and curvature of comparator :math:`k`'s input differential at its transition,
:math:`\theta_k` its own threshold in the converter and :math:`\Delta_k(o, c)` the offset DAC's change of
that differential at offset code :math:`o`. The parabola matters because the offset DAC feeds one drain,
so a code moves the outer comparators from under half to nearly twice as far as the middle one, and the
linear term alone left errors of up to 5 mV twelve codes from the middle at tail code 16. After a trim
changes, every threshold moves to its new value with the drain time constant. :math:`n_k` is a Gaussian draw of the comparator's noise.

.. list-table:: Model parameters and the runs that give them, with their values at tt
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
   * - :math:`V_{ov}`, :math:`f_k`, :math:`s_k`, :math:`\kappa_k` at all 32 tail codes, both centre states
     - DC sweeps of the extracted core alone, 5 mV steps, and its drains at +-0.9 V
     - :math:`V_{ov}` 0.186 to 0.363 V
   * - :math:`\Delta_k` at all 64 offset codes
     - operating points of the extracted core at zero input, tail code 16
     - about 1.3 mV a code at comparator 7
   * - :math:`\theta_k`
     - the fifteen comparators with the clock generator, each input on the core's Thevenin source for its
       node (level from the core's operating point, resistance and capacitance from its admittance at
       1 GHz, plus the wire load), eight comparators sharing each drain; each comparator's input bisected on
       the third strobe of a held level
     - within 2.2 mV
   * - :math:`G`, :math:`v_0`, :math:`v_s`
     - the track-and-hold with the core as its load, four held samples
     - :math:`G` = 1.04
   * - track pole
     - AC run of the converter's operating point while it tracks, 50 ohm source
     - 455 MHz (349 ps)
   * - :math:`m` and the drain time constant
     - the settling bench's full-scale steps, at comparators 0, 7 and 14
     - 0.0065, 0.80 ns
   * - :math:`\sigma_{n,k}`
     - ``.noise`` of the hold node while tracking, and of each comparator's gates behind its closed switches
       on the core with all fifteen comparators as load, referred to the held input
     - 0.18 to 0.48 mV

The noise is an estimate. ngspice has no periodic noise analysis, so the bench integrates ``.noise`` at the
nodes that are sampled, which gives what the switches freeze on the hold capacitors and on the comparator
gates. The latch's own noise while it regenerates is not in it.

The model bench runs the model on a coherent sine of 1801 of 4096 clock periods (55.0 MHz at 125 MS/s) at
0.199 V amplitude (-0.04 dBFS of the 400 mVpp full scale), 4096 samples with noise on. It prints the ENOB from
the FFT and, beside it, the ENOB of IEEE 1241 from a four-parameter sine fit whose residue is referred to
the full scale, because the FFT's figure rises as the converter loses gain (an ideal quantizer on this
record gives 3.958 bits at 0.200 V and 4.036 at 0.193 V). It then finds every code transition of the model
by bisection on held DC inputs, noise off. At tt the converter as transistors calibrates itself with its
logic through d_cosim, and the same transitions are bisected on the clocked converter (track-and-hold,
extracted core, fifteen comparators and the clock generator at 125 MHz, flattened from ``comtaf_adc``) at the
codes that calibration chose: three rounds of sixteen samples, each sample at one transition's trial level
after the level of the transition below it, from brackets of 0.1875 LSB either side of the model's
transition. Both sets of calibration codes are printed, and so is the model at the transistors' codes. The
transistor side shares no data with the model beyond the model's transitions, which only centre its brackets.
The agreement figure is the farther end of each final bracket (1.17 mV wide) from the model's transition, so
it bounds the difference and cannot read below 0.047 LSB; a transition outside its bracket reads at least
0.1875 LSB. The model at 200 MS/s runs in a bench of its own (``model_fast``), with the track-and-hold and the
comparators from block runs at a 5 ns clock.

Model records
-------------

Records too long for CI run on the model (``mk/records.mk``). Each names its run.

The model's ENOB is a claim about the transistors, and ``make model-record-enob`` tests it: a coherent sine
of 113 cycles in 256 samples (55.17 MHz at 125 MS/s, 195 mV) converted by the transistors after their own
calibration through d_cosim, and by the model from the same corner's block runs after its own, at commit
0838607's sources.

.. list-table:: ENOB of the same coherent sine, transistors and model (FFT; sine fit against the full scale)
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model less transistors (FFT)
     - Calibration codes, transistors and model
   * - tt
     - 3.995; 4.066
     - 4.034; 4.089
     - +0.039 bit
     - 30/13, 31/13
   * - ss_cold
     - 3.867; 3.983
     - 3.909; 4.018
     - +0.041 bit
     - 30/21, 32/22
   * - ff_hot
     - 3.951; 4.035
     - 3.994; 4.028
     - +0.044 bit
     - 33/8, 31/7

The model reads about 0.04 bit high at every corner, within the 0.05 bit that the record's row allows. On a
record of 256 samples one sample a code off adds about 0.03 bit of loss (its error power against the
quantization noise of the whole record), so the difference is about one sample's worth.

ENOB against input frequency, at tt and 125 MS/s, 0.199 V amplitude, 4096 samples
(``make model-record-frequency`` on ``tests/cases/model_parameters_tt.txt``):

.. list-table::
   :header-rows: 1

   * - Input frequency
     - ENOB
   * - 0.70 MHz
     - 4.015
   * - 12.24 MHz
     - 4.017
   * - 24.44 MHz
     - 4.022
   * - 36.65 MHz
     - 4.027
   * - 48.86 MHz
     - 4.026
   * - 54.96 MHz
     - 4.023
   * - 61.07 MHz
     - 4.022
   * - 62.47 MHz
     - 4.021

.. image:: enob_frequency.png

The flat curve shows that at 125 MS/s the converter's dynamic errors stay far below its quantization: the
track pole at 455 MHz and the 0.65 % of the previous sample move no code.

Drift after calibration at 27 C and 1.8 V, tt process (``make model-record-drift`` at commit 9e8384f). Each
setting's parameters come from its own block runs, and the model calibrates with the 27 C, 1.8 V parameters
and then converts with the others. Transitions are bisected to 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Worst transition drift
     - Top transition drift
     - Offset drift
     - DNL, INL
   * - -40 C
     - 1.184 LSB
     - -1.176 LSB
     - +0.10 mV
     - 0.076, 0.095 LSB
   * - 0 C
     - 0.473 LSB
     - -0.465 LSB
     - +0.00 mV
     - 0.056, 0.096 LSB
   * - 85 C
     - 0.930 LSB
     - +0.930 LSB
     - -0.10 mV
     - 0.056, 0.108 LSB
   * - 125 C
     - 1.578 LSB
     - +1.555 LSB
     - -0.10 mV
     - 0.062, 0.115 LSB
   * - 1.62 V
     - 0.207 LSB
     - +0.145 LSB
     - +0.10 mV
     - 0.109, 0.120 LSB
   * - 1.98 V
     - 0.191 LSB
     - -0.156 LSB
     - -0.10 mV
     - 0.048, 0.089 LSB

The top transition moves with the pair's overdrive, so the full scale follows temperature at about
0.017 LSB a degree while the offset stays within the record's 0.1 mV step. A change of 25 C after calibration
puts the full-scale error beyond half an LSB (Conditions).

Mismatch (``make model-record-mismatch``, 16 samples at tt, each with its own block runs and its own
calibration): DNL 0.064 to 0.278 LSB, INL 0.074 to 0.244 LSB and ENOB 3.89 to 4.02 bits, the worst in sample
6, which is also the linearity bench's worst tt sample. The calibration landed at offset codes 26 to 34 and
tail codes 10 to 15. The runs are those of ``make model-record-mismatch`` at commit 9e8384f.

Plots
-----

The plots are made by ``doc/plots.py`` (``make plots``) from the model bench of the clean-clone CI run of
commit e2b5049 and the frequency record.

.. image:: model_spectrum.png

.. image:: model_inl.png
