Simulation time
===============

The whole ``.ci/run`` on a clean clone of commit 0838607, with an empty HOME and ``../shared`` beside it, took
47.6 minutes on 8 cores and 239.9 CPU-minutes (236.9 user and 3.0 system, from ``/usr/bin/time``), against the
60 minutes allowed. ``make signoff`` runs seven benches at a time. Every run's time-out is at most 30 minutes,
and the longest run, the model bench at tt with the planted tail-bit fault, took 11.6 minutes, 39 % of its 30.
On this host the levels bench (its calibration and the sixteen code centres, 113 cycles of the whole converter
with its logic) took 6.4 minutes; a host on which it takes more than about 8 minutes is slower than this one.

.. list-table:: Runs of the clean-clone CI run. Each figure is the time from the first to the last file of
   the run's folder, with up to seven runs at a time, so it is close to, and slightly above, the run's CPU
   time. The flow runs with two threads.
   :header-rows: 1

   * - Configuration and bench
     - Time-out (minutes)
     - Runs
     - Minutes a run
     - Share of the time-out, worst
   * - comtaf: model (at tt the block runs, the transistors' calibration and the agreement)
     - 30
     - 3
     - 2.95 (ff_hot) to 11.40 (tt)
     - 38 %
   * - comtaf: faults on the model bench at tt (tail bits swapped, comparator phases swapped, return phase)
     - 30
     - 3
     - 10.82 to 11.64
     - 39 %
   * - comtaf: sine (calibration with the logic, then 64 samples)
     - 30
     - 3
     - 6.80 to 8.26 (ss_cold)
     - 28 %
   * - comtaf: cal (calibration with the logic, 32 slow-ramp samples, trim search)
     - 30
     - 3
     - 6.97 to 8.18 (ss_cold)
     - 27 %
   * - comtaf: ramp (calibration with the logic, then four bisection rounds)
     - 30
     - 1
     - 8.00
     - 27 %
   * - comtaf: sine_fast (as sine at 5 ns)
     - 30
     - 1
     - 7.93
     - 26 %
   * - comtaf: power (calibration with the logic and 32 sine samples, then five samples of the logic as kit
       cells)
     - 30
     - 1
     - 7.76
     - 26 %
   * - comtaf: levels, and its planted fault
     - 30
     - 2
     - 6.25 to 6.41
     - 21 %
   * - comtaf: model_fast (block runs at 8 and 5 ns, the model at 200 MS/s)
     - 30
     - 1
     - 3.92
     - 13 %
   * - comtaf: flow (OpenROAD flow and timing at three corners, two threads)
     - 15
     - 1
     - 4.36
     - 29 %
   * - comtaf: linearity (3 corners, 12 mismatch samples at each)
     - 10
     - 39
     - 1.19 to 3.15, mean 1.71
     - 32 %
   * - comtaf: settling
     - 10
     - 3
     - 2.13 to 2.24
     - 22 %
   * - comtaf: logic bench and its planted fault
     - 30
     - 2
     - under 0.7
     - 2 %
   * - core: linearity on the extracted core
     - 20
     - 3
     - 1.53 to 1.80
     - 9 %
   * - crossings: linearity at seven crossings, settling at one
     - 20, 10
     - 8
     - 1.59 to 2.60
     - 25 %

The rest of the run (the unit tests, the logic's lint, synthesis, benches and d_cosim library, the model's
Icarus and Verilator runs, the layout, its extraction, antenna check, DRC and LVS, and the core's planted
fault) takes the remaining few CPU-minutes.

A deck with any XSPICE instance runs at trtol 1 unless told otherwise, which tripled its time points; the decks
with the logic set xtrtol back to 7, which every other deck uses (``doc/design_notes.rst``). A cycle of the
whole converter then costs about the same with the logic as without it: 2.5 s at tt and 3.1 s at ss_cold in
this run's sine bench, against 4.6 s at ss_cold in the stopped run below, with eight runs at a time. Every
conversion bench spends its first 94 cycles in the logic's calibration. The calibration at the seven crossings (seven runs of about 8 minutes) is a review run
beside CI (``make review-crossings``).

An earlier clean-clone run of the same benches with eight runs at a time, the power bench on 64 samples and
the calibration at the crossings in the crossings configuration was stopped after 26 minutes with four runs
past 40 % of their time-outs (power 14.0, sine at ss_cold 12.2, cal at ss_cold 11.4 and ramp 11.4 minutes).
