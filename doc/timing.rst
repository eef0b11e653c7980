Simulation time
===============

The whole ``.ci/run`` on a clean clone of commit e2b5049 took 30.5 minutes on 8 cores and 143.4 CPU-minutes
(140.4 user and 3.0 system, from the shell's ``time``), against the 180 CPU-minutes that the current issue
allows. On two cores that is about 72 minutes, within CI's 120. Every ngspice run is one process on one
thread, and the longest, the cal bench at ss_cold, took 11.4 minutes, against the 25 allowed.

.. list-table:: Runs of the clean-clone CI run. Each figure is the time from the first to the last file of
   the run's folder, with up to eight runs at a time on eight cores, so it is close to, and slightly above, the
   run's CPU time. The flow runs with two threads.
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Minutes a run
     - Minutes in all
   * - comtaf: linearity (3 corners, 12 mismatch samples at each)
     - 39
     - 0.65 to 1.56, mean 0.87
     - 33.8
   * - comtaf: cal (calibration with the logic in d_cosim, then two slow ramps)
     - 3
     - 9.3 to 11.4
     - 31.2
   * - comtaf: sine (trim search, 68 cycles)
     - 3
     - 4.0 to 5.0
     - 13.3
   * - comtaf: model (block runs, model; at tt also the transistor bisection and the 200 MS/s runs)
     - 3
     - 2.8 (ss_cold, ff_hot) to 7.1 (tt)
     - 12.9
   * - comtaf: ramp (trim search, 219 cycles)
     - 1
     - 12.0
     - 12.0
   * - comtaf: power (sine record, then 9 samples of the logic as kit cells)
     - 1
     - 6.6
     - 6.6
   * - comtaf: settling (trim search, then the steps)
     - 3
     - 1.4 to 1.5
     - 4.4
   * - comtaf: sine_fast (trim search, 68 cycles at 5 ns)
     - 1
     - 3.9
     - 3.9
   * - comtaf: flow (OpenROAD flow and timing at three corners, two threads)
     - 1
     - 3.3
     - 3.3
   * - comtaf: levels
     - 1
     - 0.9
     - 0.9
   * - comtaf: faults (the model bench at tt for the bus-order slip, levels, logic)
     - 3
     - 0.7 to 7.4
     - 9.2
   * - core: linearity on the extracted core
     - 3
     - 0.85 to 0.90
     - 2.6
   * - crossings: linearity at seven crossings, settling at one
     - 8
     - 0.7 to 1.3
     - 7.7

The rest of the run (the unit tests, the logic's lint, synthesis, benches and d_cosim library, the model's
Icarus and Verilator runs, the layout, its extraction, DRC and LVS, and the core's planted fault) takes the
remaining few CPU-minutes.

Each deck that holds the whole converter spends about 14 s expanding the kit's device subcircuits before it
simulates anything (the operating point alone of a linearity fixture's deck from an earlier CI run took
14.7 s, 13.8 of it expansion). A linearity run is that fixture, with its six bisection rounds, and two
short searches on the core alone.

The model bench at tt spends 3.7 of its 7.1 minutes on the transistor bisection (five rounds of sixteen
samples of the clocked converter) and 0.6 on the 200 MS/s fixture. Its block runs take about 2.5 minutes at
every corner, most of it the core's 64 DC sweeps, the fixture and the settling steps, and the model itself
runs for about 20 seconds in Icarus: its calibration and 4096-sample sine, then nine bisection rounds.

The calibration bench keeps the logic in ngspice, and a deck with any XSPICE instance takes about three
times as many time points, so the cal bench costs about 6 CPU-seconds a cycle, where the ramp and sine
records cost about 3. The conversion benches therefore run without the logic and code the comparators'
words with the RTL afterwards (``doc/design_notes.rst``). The clean-clone run of the first cut, whose ramp,
sine and power benches co-simulated the logic, cost 167 CPU-minutes, and the run of commit 820d44d, before
the model and the flow, 119.
