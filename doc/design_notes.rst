Design notes
============

Each entry records a design failure met while building Comtaf: what failed, its cause and its fix.

Tail DAC range missed the hot corners
-------------------------------------

The first tail DAC (fixed part 400 uA, 25 uA steps) left ff_hot needing a code below 0: the top transition
was already 180 mV at code 0 (core DC run, ``build/dev`` exploration deck, ff_hot). The plan's current ratios
(1.54 x and 0.59 x of tt) came from hand estimates, and with the lvt pair and these loads the spread is
narrower but shifted down. The range now comes from DC runs at tt, ss_cold, ff_hot and the crossings ff_cold
and ss_hot: 200 uA plus 31 steps of 30 uA, which leaves the hot corners near code 3 and ff_cold near code 23.

Tail starved at ss_cold with a standard-VT pair
-----------------------------------------------

With an nfet_01v8 pair at vcm = 1.15 V the tail node sat at 0.14 V at ss_cold with 700 uA (core DC run), far
below what a mirror at the top tail code needs. The pair is now nfet_01v8_lvt, which puts the tail at 0.28 V
at ss_cold with the top code and leaves the bit-4 source 0.14 V above its Vdsat (``make review-r5``). The
lvt's larger VT mismatch only moves the offset, which is trimmed.

Search residuals were not centred
---------------------------------

The first core carried a fixed half step in both DACs (one offset unit into dp, half a tail step in the fixed
tail), meant to centre each search's residual. The linearity bench at tt still ended with the offset near
+1 mV, a whole step (12 mismatch samples from 0.14 to 0.98 mV), and the top transition always below 175 mV.
A DC run of the offset DAC showed even steps of 1.03 mV, so the DAC was not the cause. A fixed half step
moves the point that the search itself finds, so the search simply lands one half step elsewhere and the
residual keeps its one-sided range. The half steps are now switched in by cal_done, after both searches.
The offset at tt then ends at -0.02 mV (12 samples from -0.41 to 0.51 mV, linearity bench).

Track-and-hold lost a fifth of the signal at ss_cold
----------------------------------------------------

With standard-VT gates the held sine at ss_cold peaked near 165 mV for a 200 mV input (T/H and clock
generator alone, 55.3 MHz, ``build/dev`` deck), and the whole-converter sine at ss_cold held only 123 mV. At
1.62 V and -40 C the NMOS of each gate is off at 1.15 V and the PMOS has little overdrive. Both are now lvt
(PMOS 12/0.35, NMOS 4/0.15), which holds 199 mV at ss_cold. Wider gates tracked better still but made the
signal-dependent hold step grow to 12 % at ff_hot.

Comparator switches opened after the strobe
-------------------------------------------

In the whole converter at tt the comparator switch phase crossed half supply 161 ps after the strobe (the R1
review run, ``make review-r1``), so the latches' kick reached the drains and taps, and the clocked top
transition sat 14.9 mV below the DC one. One clkbuf_4 drove 30 switch gates and 60 fF of wire, and the
latches' kick coupled back into that net. An earlier check of the clock generator alone, without the
comparators, had shown the phase 80 ps ahead. The switch phase now has a clkbuf_16 and the strobe a
clkdlybuf4s25 delay, which puts the switch phase at three quarters of the supply 144 ps (ff_hot) to 375 ps
(ss_cold) ahead of the strobe in the whole converter (``build/dev`` timing deck).

Tracking started before the strobe
----------------------------------

With the longer strobe delay the track phase, timed by its own delay cell from the clock, began 129 ps
before the strobe at tt (R1 review run). The track phase is now taken from the strobe through one buffer,
so tracking starts 0.45 ns after the strobe at tt and the hold starts about 1.1 ns after clk falls.

Tail switch drop over budget
----------------------------

The bit-4 tail switch dropped 34 mV at ss_cold with the top code (``make review-r5``), over the 30 mV
budget. Every tail switch is now 1.25 times wider, and the drop is 27 mV.

Comparator budgets not all met
------------------------------

The comparator's own benches (``benches/comparator.sp`` and ``benches/comparator_offset.sp``, 12 samples a
corner) meet the plan's decision time (1.93 ns at 1 mV at ss_cold) but miss four of its budgets. The input
capacitance through the closed switch is 70 to 82 fF against 50 fF, because the 20 um2 input pair that holds
the offset down sets it. The offset sigma is 1.21, 1.13 and 1.39 mV at tt, ss_cold and ff_hot against 1.3 mV.
The power at tt is 52.3 uW against about 50 uW, of which 7 uW is the weak pull-down that keeps the latch's
tail node from creeping up in reset. At ss_cold a decision moves the next one by 0.7 to 1.05 mV, because
the floating gates drop about 0.5 V during evaluation and must recover through the switch.

The switches also add an offset that depends on the two source impedances: with 900 ohm on one input and
300 ohm on the other and no node capacitance, the offset is -4.3 mV at tt and -9.8 mV at ff_hot, and zero
with equal impedances. With the drain's and the tap's capacitances added (700 fF and 90 fF) it is +1.5 and
+3.3 mV. The linearity bench measures every comparator at its own resistances, so this offset is in its
transitions, and the calibration trims it out of the top transition in the converter.

Drain settling after the switches reconnect
-------------------------------------------

When the comparator switches reconnect after reset, the gates, pulled about 0.8 V down during evaluation,
share their charge with the drains, and each drain carries eight of them. The R7 review run, made while
the switches still opened after the strobe, found up to 7.6 mV of input-referred residue at the next strobe
at ss_cold and 5.4 mV at ff_hot, against a budget of about 1 mV. With the clock phases fixed, the same run
(``make review-r7``) gives at most 0.89 mV at ss_cold and 2.0 mV at ff_hot (threshold 11), so ff_hot is
still over. The ways out are a smaller input pair (which costs offset), precharging the gates before they
reconnect, or a lighter drain.

Clocked transitions differ from the DC ones
-------------------------------------------

With the clock phases fixed, the R1 run at tt (``make review-r1``) still puts the clocked top transition
24.6 mV below the DC one from the linearity bench. About 7 mV of it is the track-and-hold's gain of 1.047,
which the linearity bench leaves out. The rest is charge that each comparator's switch leaves on its own
gate when it opens, which depends on the two nodes it reads, a drain with eight switches against a tap
with one. The calibration trims it out of the top transition, and the ramp and sine rows hold, but the
inner transitions move by other amounts. Dummy switches on a complementary switch phase from the clock
generator would cancel most of this charge. They change the comparator's and the clock generator's ports,
so they are left for the next revision, together with a model agreement row that will measure the
clocked transitions.

The same charge makes the whole-converter calibration choose higher tail codes than the DC trim search:
21 against 15 at tt, 26 against 22 at ss_cold and 19 against 8 at ff_hot (cal and linearity benches). At
ff_cold, where the DC search picks 25, the whole-converter calibration picks 27 and ends with a full-scale
error of -0.07 LSB and an offset of 0.08 mV (``signoff sim benches/review.toml cal --corner ff_cold``), so
four codes are left at the top. At ss_hot it picks 14 and ends at -0.03 LSB and 0.11 mV.

Comparator offsets outside the linearity bench's bracket
---------------------------------------------------------

The linearity bench bisected each comparator's offset within +-10 mV, which held for the first comparator.
The final comparator's switches add up to 12 mV at the comparator input where its two source impedances
differ, and 12 of the 36 mismatch runs of the first whole sign-off run stopped with the offset outside the
bracket. The bracket is now +-30 mV with two more bisection rounds, and the ff_hot run then finished all
12 samples (``signoff sim signoff/comtaf.toml linearity --corner ff_hot``).

Sine at 200 MS/s misses by 3 LSB
--------------------------------

The stretch run at 200 MS/s (sine_fast bench, tt) calibrates and converts, but its worst sample is 3 LSB
from the ideal code. At 5 ns the clock generator's fixed delays leave the preamplifier about 1.9 ns between
the hold and the strobe at tt, against 3.4 ns at 125 MS/s (timing deck in ``build/dev``). The cause has not
been analysed further, and the row gates nothing.

Failures in the benches and the build
-------------------------------------

These cost time rather than performance, and each has its fix in place.

- The d_cosim library build wrote a hidden ``.so`` and exited 0 when Verilator failed, because vlnggen only
  names its output after ``.v`` sources. The make rule builds in an empty folder of its own and insists on
  exactly one library there. Two builds at once shared a folder and one failed, so the folder now carries
  the process number.
- The first logic bench passed a mutant that took its votes one cycle early, because a random bad vote is
  masked by the majority of three. The bench now marks every sample taken too soon after a trim change and
  inverts its decision.
- The first comparator drove the NAND latch straight from the StrongARM outputs and showed over 1 mV of
  hysteresis, because a NAND input loads its node more while its other input is high. Two buf_1 cells now
  give both outputs the same load. The tail node, left floating in reset, crept up and pulled about 0.7 uA
  out of each input, so a weak bleeder now holds it down. Latch lengths of 0.5 and 0.3 um gave a 2.96 ns
  decision at 1 mV at ss_cold, and 0.25 and 0.15 um give 1.93 ns. A standard PMOS input switch was
  43 kohm at ss_cold, so the switches are lvt.
- The converter post script used ``numpy.trapz``, which numpy 2 no longer has, so the first runs gave no
  figure. It now uses the project's own trapezoidal average.
- The power bench's logic run first showed one wrong code out of 64: the trapezoidal rule rang on the logic
  supply and flipped a flop mid-cycle. It now integrates with Gear, and rebuilds the recorded inputs as
  clean 100 ps edges, which cut the breakpoints from about 17,000 to a few hundred.
- The device tables first gave an fT 15 % high, because BSIM4's cgg leaves out the overlap capacitances.
  fT now adds them.
