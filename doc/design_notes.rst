Design notes
============

Each entry records a design failure met while building Comtaf: what failed, its cause and its fix.
Figures that name the CI run come from ``signoff/comtaf.toml`` and ``signoff/core.toml``, which simulate the
drawn core's extracted netlist with the other blocks as schematics, or from ``signoff/crossings.toml`` and
``benches/review.toml``, which simulate the schematics. Older entries name the review run that gave them,
which simulated the schematics of the time.

Tail DAC range missed the hot corners
-------------------------------------

The first tail DAC (fixed part 400 uA, 25 uA steps) left ff_hot needing a code below 0, because the top
transition there was already above 175 mV at code 0. The plan's current ratios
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

With standard-VT gates the whole-converter sine at ss_cold held only 123 mV for a 200 mV input. At
1.62 V and -40 C the NMOS of each gate is off at 1.15 V and the PMOS has little overdrive. Both are now lvt
(PMOS 12/0.35, NMOS 4/0.15), and the track-and-hold's gain is now 1.040, 1.029 and 1.064 at tt, ss_cold and
ff_hot (hold samples of the linearity bench in the CI run). Wider gates tracked better still but made the
signal-dependent hold step grow at ff_hot.

Comparator switches opened after the strobe
-------------------------------------------

In the first whole converter at tt the comparator switch phase crossed half supply 161 ps after the strobe
(the R1 review run), so the latches' kick reached the drains and taps, and the clocked top transition sat
14.9 mV below the DC one. One clkbuf_4 drove 30 switch gates and 60 fF of wire, and the latches' kick
coupled back into that net. The switch phase now has a clkbuf_16, and the strobe starts one
clkdlybuf4s25 after the clock, so the switches are open before the latches fire at every corner
(``signoff sim benches/review.toml review_phases --corner C``: 186 ps at ff_hot to 470 ps at ss_cold).

Tracking started before the strobe
----------------------------------

With the longer strobe delay the track phase, timed by its own delay cell from the clock, began 129 ps
before the strobe at tt (R1 review run), so the held input moved while the latches decided. The track phase
now starts at the first stage of the strobe chain, after the latches have fired, and ends where the clock
falls, so the hold starts at the falling edge.

Clocked transitions differ from the DC ones
-------------------------------------------

The review of the first cut found the converter's own clocked INL at 0.27 LSB at tt and 0.34 LSB at
ff_hot, where the DC linearity rows gave 0.03 to 0.06 LSB, and the calibration at tail codes 21, 26 and 19
where the DC trim search chose 15, 22 and 8. The cause is the charge that each comparator's input switch
drops on both of its nodes when it opens. A drain carries eight switches and a tap one, so the drains
rise by several times as much as the taps as the switches open, and each tap follows its drain by its own
fraction of the string. Every threshold therefore moves by an amount that grows with its tap's distance from
the drain, which bends the transfer and, at the top, moves the transition that the gain search trims.

Each input node now has a shorted PMOS (0.9/0.35, lvt) on a complementary switch phase, which takes the
channel charge back as the switch opens, and a smaller one (0.42/0.35) on each gate side. The complementary
phase is built one gate shorter than the switch phase and leads it (130 ps as the switches open at tt, as
little as 12 ps as they close at ff_cold, review_phases bench), and two cross-coupled inv_4 cells keep the
lead from growing. The return devices are sized for that lead. The linearity bench now takes every
comparator's threshold from the whole clocked converter without its logic (its drain shared with seven other
switches, the clock generator's own phases, the track-and-hold's gain), so its search lands where the
calibration does: tail code 14, 20 and 8 against the calibration's 13, 21 and 8 at tt, ss_cold and ff_hot (CI
run). The ramp bench's clocked INL is 0.088, 0.048 and 0.126 LSB and its DNL 0.061, 0.048 and 0.085 LSB at tt,
ss_cold and ff_hot (``signoff sim signoff/comtaf.toml ramp --corner C``), and each clocked transition lies
within 0.043, 0.039 and 0.073 LSB of the DC one (``doc/review_runs.rst``).

A delay cell with a broken model at ss
--------------------------------------

The first short strobe was timed by dlygate4sd3 cells. At ss the kit's model for one of its transistors
falls into a bin whose parameters ngspice rejects (Dsub and Pclm negative), and the cell then switches far
faster than at tt, so the strobe at ss was much shorter than intended. signoff runs ngspice with
the model check off, so nothing failed. The strobe is now three clkdlybuf4s50 stages, each gated by the
delayed clock so that a slow chain can never reach into the next cycle, and the benches that build the
clocked converter (linearity, convert, settling) turn the model check back on, so such a bin now stops the
run.

Tail code changes kick the bias line
------------------------------------

When a tail bit turns on, its mirror unit pulls charge from the shared gate line, and the line then
recovers through the reference device. With three-cycle gain trials the top comparator decided 12 ns after
the write while the tail current was still about three codes low, so the gain search ended high. The tail
mirrors are now at half their former length (unit 3.3/0.5, reference 5/0.5), which halves the gate area on
the line, and each gain trial now lasts five cycles and is decided on the sample strobed about 28 ns after
the write. Calibration is done 76 cycles after reset release (cal bench), within the 100 allowed.

The offset DAC's common current moved the top transition
--------------------------------------------------------

The first six-bit offset DAC was offset-binary, with every unit on one drain or the other. The mid code then
put 32 units into the loads, which lowered both drains and moved the outer thresholds by more than the tail
trim could take back at tt. The DAC is now sign and magnitude: five magnitude bits of double units, steered to
dp or dn by the sign bit, so only the correction flows in the loads. A code moves the offset by about 1.0 mV
at ss_cold, 1.3 mV at tt and 1.9 mV at ff_hot (offsets before and after trim of the CI run's mismatch
samples), so the range at ss_cold is about +-31 mV against the plan's +-19 mV, 9.6 times the 3.2 mV sigma of
the offset before trim.

Decks with the logic took three times the time points
-----------------------------------------------------

A deck with any XSPICE instance took about three times as many time points as the same converter without
it, and the first cut blamed the bridges' events. Runs of the first 30 calibration cycles at tt showed
otherwise: removing the code outputs' bridges, the thermometer bridges or the bridge delays changed nothing
(5293 to 5382 accepted points), and a lone d_pulldown with no bridge at all gave the same 5294 points against
1900 without it. ngspice cuts the truncation error tolerance trtol from 7 to 1 as soon as the circuit holds
an event-driven instance, and a deck without the logic at trtol 1 gave exactly the points of the deck with it.
The decks with the logic now set xtrtol back to 7 (``benches/converter.inc``), as every deck without the logic
runs, and take 636 points for ten cycles against 1702. The calibration's result moved with it: at tt it ended
on tail code 13 at trtol 1 and on 11 at trtol 7, at trtol 3 and at trtol 1 with reltol 2e-4, so it was the
loose trtol 1 run that stood apart. The conversion benches now calibrate with their logic in the same run
(next entry), which only this made affordable.

Settling after a full-scale step
--------------------------------

The first R7 review run, made while the switches still opened after the strobe, found up to 7.6 mV of
input-referred residue at the next strobe at ss_cold and 5.4 mV at ff_hot. The review of the first cut
found that at ss, 125 C, 1.62 V with the passives high the converter converted a
55.3 MHz sine with errors of up to 2 LSB, each towards the previous sample's code. The drains carry eight
comparators' gates, which the latches pull down during evaluation, and the charge they bring back when the
switches reconnect must settle before the next sample is isolated. The short strobe reconnects the switches
well before the clock falls at tt, and the track-and-hold holds from the falling edge, which gives the drains
most of a cycle. At that crossing the three-stage strobe still ends late, so the switches reconnect near the
falling edge, when the hold starts. The settling bench steps the held input across the full scale and reads
what is left of the step at each comparator's gates where its switch opens. It first read 0.1 ns before the
clock edge, up to 1 ns before the switches open at the slow corners, which overstated the residue there.
Read where the switches open it gave 0.33 LSB there and 0.087, 0.249 and 0.034 LSB at tt,
ss_cold and ff_hot (CI run of commit 820d44d), against the 0.5 LSB of the new rows. Run at the trims of the
linearity bench's search since, the bench gives 0.34, 0.089, 0.245 and 0.034 LSB (CI run of commit e2b5049).

A drain equalizer, a switch across the drains closed at the start of the hold, was tried while the strobe
chain still used the dlygate4sd3 cells whose model is broken at ss. Its residues came from that chain and
did not describe the circuit. It was taken out, and the settling rows are met without it.

Residue over the review's placeholder
-------------------------------------

The R7 review run (``make review-r7``), now at the trims of its own search and read at the comparator gates,
leaves 1.88 mV of a full-scale step at tt and 4.98 mV at ss_cold, against the review's placeholder of 1 mV
(0.73 mV at ff_hot). When the switches close after the strobe, each comparator's gates still hold the sample
from before the step, and the eight comparators on each drain pull the drain-to-tap difference back by about
245 mV at tt and 320 mV at ss_cold. The drains recover with time constants near 0.7 ns (tt) and 0.9 ns
(ss_cold), and part of the recovery couples through the input pair into the hold capacitors. At ss_cold the
strobe still runs until about 0.3 ns after the clock falls. The specification's half an LSB is far from
reached, and the ``step_residue`` rows at 0.5 LSB are met, so the placeholder stays open in
``signoff/pending``. The ways out are a shorter strobe at the slow corners, a reset of the comparator gates
to a common level before they reconnect, and a larger hold capacitor for the held input's share.

Pair headroom at the end of the offset range
--------------------------------------------

The R5 review run (``make review-r5``) at the top tail code and offset code 63 leaves the input pair 0.076 V
above saturation at ss_cold and 0.046 V at ff_cold, against 0.1 V. The sign-and-magnitude DAC puts all of its
31 double units into the P drain at that code, where the offset-binary one split them, and each code costs
about 3 mV of headroom. The row holds up to code 55 at ss_cold and about 45 at ff_cold (``--at ocode=N``),
while the CI run's mismatch samples reach codes 24 to 35. More headroom would need a lower load or common
mode, which costs gain or tail headroom, so the case stays open in ``signoff/pending``.

Tail range at the fast, cold crossing
-------------------------------------

At ff, -40 C and 1.98 V with the passives high the first cut's calibration railed at tail code 31. Its range
had been set from DC searches, which landed up to 11 codes below the clocked calibration. With the switch
charge returned the two agree, and the DAC's range was set again from the searches at every corner and
crossing: the fixed part is 24 units and the bits are 2 to 32 units. The search now picks 28 at
that crossing (CI run, ``signoff/crossings.toml``), and the whole-converter calibration there picks 27
with no cal_error and a full-scale error of 0.06 LSB (``signoff sim benches/review.toml cal --corner
ff_cold_high``).

Calibration above the search at the slow, hot crossing
------------------------------------------------------

At ss, 125 C, 1.62 V with the passives high the whole-converter calibration picks tail code 5 where the
linearity bench's search picks 3, and ends with a full-scale error of +0.25 LSB (``signoff sim
benches/review.toml cal --corner ss_hot_high``), within the +-0.5 LSB row but the largest of any run. At
ss_hot, with the passives low, it picks 5 against the search's 4 and ends at +0.07 LSB. The cause has not
been separated. The bias line recovers more slowly after a tail bit switches at slow and hot silicon, and
the fixture strobes its first sample from an operating point, which the architecture review found about
2 mV from the converter's steady state there (finding A4). A longer last gain trial would test the first;
it stays open.

Sine at 200 MS/s
----------------

The stretch run at 200 MS/s gave 3 LSB in the first cut. At 5 ns the clock generator's fixed delays leave
the preamplifier far less time between the hold and the strobe than at 8 ns. With the short strobe it now
gives 1 LSB, with 31 of 64 samples a code off (sine_fast bench, CI run). The row gates nothing.

Comparator thresholds outside the bisection bracket
---------------------------------------------------

The first linearity bench bisected each comparator's offset within +-10 mV, and 12 of the 36 mismatch runs of
the first whole sign-off run stopped with an offset outside it, because the final comparator's switches add up
to 12 mV where its two source impedances differ. The bench now bisects each comparator's threshold in the
clocked converter around the core's own DC differential at zero input, and stops if any threshold reaches
the bracket's edge, within +-20 mV in six rounds.

Mismatch samples that mixed two cores
-------------------------------------

The first CI run of the clocked linearity bench stopped in 5 of its 36 mismatch samples with a comparator
threshold outside the bisection bracket, and the thresholds that it did find spread over +-30 mV in a pattern
that followed each comparator's distance from the middle, where the comparators' own offsets are about
1 mV. The kit draws each device's mismatch in the order the netlist expands, and the search's deck held the
core alone while the clocked fixture put the track-and-hold first, so the two decks of one sample held two
different cores. In tt sample 11 the fixture's core gave DC differentials about 12 % below the search's
core at every comparator. The fixture now puts the core first, and its DC differentials then equal the
search's to the last digit. Four mismatch samples at ss_cold afterwards found every threshold within
4.5 mV (``signoff sim signoff/comtaf.toml linearity --corner ss_cold --samples 4``).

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
- The reset test held bit 14 low through the reference check, so the check always failed and the test never
  ran the gain search. Bit 14 now stays high through the check and is random in the search, and the test
  checks that cal_done rises at edge 76.
- The ramp bench first stepped its input by 1.25 mV, exactly 0.05 LSB, and the bench input it reads at each
  track end differs from the stimulus by a little, so its widest bracket came out at 0.0501 LSB. The steps
  are now 1.2 mV.
- After the offset DAC gained its sixth bit and the comparator its return phase, the taps and levels decks
  still had the old ports and the planted top-level fault's patch no longer applied. Each now has the
  current ports, and the levels deck checks that its fixed trims are still the calibration's.
- The power bench first loaded the logic's flop states with .ic on about 600 nodes, which made each
  operating-point iteration slow (27 s for the operating point alone). The flop outputs are now held by
  switches that open before the window.

Model thresholds off by millivolts away from the middle offset code
-------------------------------------------------------------------

The model's first threshold equation referred each comparator's threshold and the offset DAC's change at
its inputs to the held input through the core's slope at the transition alone. Against crossings of the
core's own DC sweeps at tt (the model bench's core run, ``signoff sim signoff/comtaf.toml model --corner tt``
on the tree before commit 5b39383), that left errors of up to 5 mV twelve offset codes from the middle at tail code
16, and 11 mV at tail code 8, because the offset DAC feeds one drain and moves an outer comparator's
differential by tens of millivolts, where its transfer is curved. The model now solves the parabola through
the slope and curvature at each transition (both fitted to eight sweep points), which brings the error at
tail code 16 under 0.7 mV for codes 16 to 48. Far search trials that reach past the parabola's top keep
only their sign, which is all they need.

Logic bench cases set up for the example parameters
---------------------------------------------------

With the model's parameters from the tt block runs (``tests/cases/model_parameters_tt.txt``), two
logic-bench cases failed. In reference_12_late the
track-and-hold's measured 349 ps time constant left the sample taken just after the reference arrived only
two thirds of the way from -200 mV to +175 mV. Its raw decision was therefore already wrong, and the bench's
inversion of samples taken within a cycle of a change made it right again. The input before the reference is
now +200 mV, so a partly tracked sample stays above the top threshold. In offset_railed_low the offset DAC's
code 0 lifts the top threshold far more than the middle one (187 mV against 60 mV at tail code 0), so a pair
offset just beyond the DAC's reach also hid the reference, and the logic correctly took its missing-reference
path. The case now derives its pair offset from the model's tables so that the top threshold stays 8 mV below
the reference. Neither failure was in the logic. The fixed gain scales of the other cases suit the tt file:
with the model's parameters at tt and -40 C, full_scale_before_reference (scale 0.86) rails the gain search
at tail 31, and the single noise_1mV case lands two codes high. The logic bench reads only the tt file.

Logic missed setup at the slow corner with the kit's full adders
----------------------------------------------------------------

The first pass through the OpenROAD flow (``flow/run.sh``, before commit 5b39383) mapped the encoder's count of ones onto the kit's full adders, a
chain of eight slow cells that missed setup by 0.03 ns at ss, 100 C, 1.60 V. The flow now leaves adder
mapping to ABC (``ADDER_MAP_FILE`` empty). An output budget of 2 ns after the falling edge also failed at
the slow corner, because the clock tree and a register's clock-to-output alone take about 2.2 ns. The trims
have until the next track-and-hold sample, so the SDC gives them 3 ns after the falling edge.

Thermometer word constrained too early
--------------------------------------

The flow's first SDC let the thermometer word arrive at most 1 ns after the rising edge, which a latch's
buffer meets on its own but the converter does not: the strobe alone starts 1.32 ns after the edge at
ss_cold (clock-phase run) and a comparator may take 2 ns to decide 1 mV. The SDC now allows 3.5 ns, and the
routed logic still keeps 0.21 ns of setup slack at the kit's slow corner (CI run), because
each thermometer bit goes straight into its register.

Model agreement read half its last step
---------------------------------------

The first CI run of the model bench (commit 5b39383) printed model_agreement as the distance from the model's
transition to the middle of the transistors' final bisection bracket, and every transition read exactly
0.016 LSB. The brackets start centred on the model's transitions, so the model's value stays an end of the
bracket as long as every decision falls toward it, and the midpoint is then always half the last step away.
The figure said nothing below 0.031 LSB and looked like a measured difference. It is now the farther end of
the final bracket from the model's transition, a bound, which reads 0.031 LSB (CI run of commit e2b5049).

Model bench's first runs
------------------------

The model bench's first runs at tt stopped three times before they gave figures. The AC run echoed an
element of a vector (``$&gain[0]``), which ngspice does not expand, so the value now goes through a scalar
first. The gate noise run had no AC value on its input source and ngspice aborted the noise analysis, so the
source gets one before the runs. The core's sweeps of +-0.24 V missed the outer transitions from tail code
30 up, where the overdrive is largest, so they now run over +-0.5 V.

Conversion rows at the trim search's codes
------------------------------------------

The ramp, sine, 200 MS/s and power benches converted at the linearity bench's DC trim search with cal_done
high from the operating point, while the logic calibrated one tail code away at tt and ss_cold, and the switch
from calibration to conversion was in no record. Each of them now runs the converter with its logic through
d_cosim from reset, and its stimulus starts at the first sample held after cal_done, so the released short,
the reference leaving the input and the half steps switching in are in the record. The cal and levels benches
run the same way, so no bench holds trim codes written into its deck. The ramp bench cannot afford its 215
ramp samples after an 84-cycle calibration (about 14 minutes under a full CI load), so it calibrates first and
then bisects every clocked transition on held inputs in a second deck. That deck starts from an operating
point in calibration at the calibration's codes (short on, half steps off) and switches to conversion at the
fixture's first falling edge, as the logic does at cal_done. Four rounds from 0.375 LSB either side of each
ideal transition leave brackets of 0.047 LSB.

The search stood two tail codes below the calibration when slow and hot
-----------------------------------------------------------------------

At ss, 125 C, 1.62 V with the passives high the logic's calibration ended on tail code 5 and offset 32 (cal
bench, full-scale error -0.008 LSB) where the linearity bench's search chose 3 and 30. The linearity fixture
decided each bisection round on the first strobe after an operating point, which at the slow, hot corners
differs from the state the converter reaches after a few samples of one level: deciding on the third strobe
instead moved the search to 5 and 32 there, with the worst comparator threshold at 4.69 mV against 2.19 mV,
and at tt from 14 to 13, the calibration's code (linearity bench runs at both). The fixture now holds each
round's input for two strobes before the one it decides on (``SETTLING_STROBES``), at about 36 s more a run,
and the model's comparator block does the same.

Mismatch drew another core in the converter than in the core's own decks
------------------------------------------------------------------------

The kit draws mismatch device by device in the order the netlist expands, and comtaf_adc placed the
track-and-hold before the core, so with mismatch a deck of the whole converter held a different core than the
core-only decks of the trim search. The core now comes first in comtaf_adc, so the calibration deck, the
linearity fixture and the search's deck of one sample hold the same core and the same comparators.

One wrong decision ended calibration out of specification
---------------------------------------------------------

cal_error watched only railed codes, so a single wrong comparator decision could end calibration up to 32 mV
off with cal_error low. After the gain search and after the touch-up the logic now runs one check trial two
DAC steps beyond the result, on the side its last trial did not decide, and the two decisions must differ. A
touch-up that ends on its window's edge also raises cal_error. The exact bracket (the code next to the result)
gave false errors in 10 of 100 runs at the measured comparator noise, and in the noiseless case whose first
gain trial decides while the tail line still kicks; the two-step check gives none in 100. A result may then
stay one step off without an error, which near the top of the tail range can exceed 0.5 LSB: the logic bench's
sweep across the trim ranges found one such run of 580 on the parameters of the time, and none on the
parameters regenerated since. The checks moved cal_done to falling edge 84, and the four-cycle offset trials
of the next entry to 94.

Calibration at ff_hot ended with cal_error
------------------------------------------

With the checks in place, the cal bench at ff_hot ended with cal_error, offset code 29 and 3.0 mV of offset.
Its record showed comparator 7 at a fixed shorted input still reading the previous code's decision on the
second sample after a trim change (0, 0 and then 1 after a step from code 29 to 31), and changing between
samples at the code it settles on, a memory of about a millivolt. An offset trial was decided on that second
sample, so the check trial read the code before it. Offset trials now last four cycles and are decided on the
third sample, which moves cal_done to edge 94, within the 100 allowed. The calibration at ff_hot then ends
without cal_error on the search's tail code, but still at offset code 29 with 2.99 mV of offset and a
full-scale error of +0.35 LSB (cal bench, CI run), three codes below the search's 32; the memory itself is
not cured (``doc/review_runs.rst``).

Offset codes 31 and 32 give the same current
--------------------------------------------

The offset DAC is sign and magnitude, so codes 31 and 32 both steer no current. The first check counted offset
steps on the raw code and raised false errors at ss_cold and ff_hot in the model, so it counts the codes above
31 one lower.

Antenna ratio of the centre switch
----------------------------------

Magic's antenna check found the centre switch's gate (xsoh) at ratio 491 on metal2 against 400. The switch
stood at the far end of the offset row, so its centre track crossed the whole row on metal2. It now stands at
the row's channel end, and the check (``make antenna``, part of ``make test``) finds no violation. Magic checks
nothing, and says nothing, on a hierarchical layout read from GDS, so the check flattens the core first.

Pair wiring not balanced
------------------------

The extraction gave hp 12.56 fF and hn 11.24 fF (11 %) and dp and dn 5 % apart, because the gate tracks ran in
one order in both pair rows and the two sides' tracks and columns crossed different wiring in the channel. The
second row's gate tracks are now mirrored, both sides' tracks and columns span the same channel wiring, the
vdd column stands between dn and the gate columns, and wide nets get two cuts on every via2. hp and hn now agree
within 1.3 % and dp and dn within 0.5 % (``make extracted`` prints the table). The tap pairs stay 2.5 to 4.1 %
apart, P heavier, because the outer string columns face the dummies and the ring; alternating the tap tracks
moved only 0.2 to 0.6 fF.

The model agreed with its own source
------------------------------------

The model's comparator thresholds and track-and-hold samples came from the clocked converter at the trim
search's codes, and the transistors were bisected at the model's calibration codes, so model_agreement
measured interpolation. The comparators now take their thresholds from a block run in which each input sits
on the core's Thevenin source for its node (level from the core's operating point, resistance and capacitance
from its admittance at 1 GHz, plus the top level's wire load), eight comparators share each drain, and the
clock generator is the drawn schematic. The track-and-hold runs with the core as its load. Each side is then
compared at its own calibration's codes. The review's planted fault, comparator 11's return devices on its own
switch phase, is common mode on both inputs and moves its transition by only about 0.3 mV, so model_agreement
reads 0.094 LSB with it as without it (CI run) and does not catch it; it stays in as a listed miss. Swapping
comparator 11's two phases moves its transition by 8 mV and is caught (0.1875 LSB, outside its bracket).

The logic's power on cells without parasitics
---------------------------------------------

The power bench runs the synthesised logic as the kit's cells at transistor level, and the kit's standard-cell
SPICE netlists carry no junction areas and no capacitance inside the cells. One dfrtn_1 clocked at 125 MHz
draws 16.6 fJ a cycle from the kit's netlist, 42.7 fJ extracted from the kit's layout by Magic, and the Liberty
gives 40.7 fJ for its clock pin. With every used cell extracted, the bench's logic window draws 0.68 mW instead
of 0.35 mW with the same codes (power bench experiment at tt), which would put the row near 3.2 mW. The bench
still uses the kit's netlists, because the sign-off header includes them under the same cell names, and the
case is listed in ``signoff/pending``. The bench now writes the logic's SPICE with Yosys's write_spice, and
prints OpenROAD's report_power of the routed logic on the same window's activity beside it; that figure
includes the clock tree and the routing, and spreads the input activity as if the thermometer bits were
independent.

Runs over the time budget once every conversion bench calibrated
----------------------------------------------------------------

The first clean-clone run after the conversion benches took their own calibration was stopped after 26
minutes, because four of its runs were already past 40 % of their 30-minute time-outs (power 14.0 minutes,
sine at ss_cold 12.2, cal at ss_cold 11.4, ramp 11.4), and the calibration at seven crossings, then part of the
crossings configuration, would have carried the whole run past 60 minutes. In that run a cycle of the converter
cost about 4.6 s at ss_cold, so the 94 calibration cycles alone took seven minutes there; the recorded run,
with seven runs at a time, took 3.1 s (``doc/timing.rst``). The power bench now converts the
first 32 samples of the sine bench's stimulus and runs its logic window for five samples, the calibration at
the crossings is a review run beside CI (``make review-crossings``), and the sign-off runs seven benches at a
time.

