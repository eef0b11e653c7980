Simulation time
===============

The whole ``.ci/run`` on a clean clone of commit 820d44d took 20.1 minutes on 8 cores and 119.0 CPU-minutes
(117.1 user and 1.9 system, from the shell's ``time``), against the 140 CPU-minutes that the current issue
allows. On two cores that is about an hour. Every run is one ngspice process on one thread, and the longest,
the cal bench at ss_cold, took 12.5 minutes, against the 25 allowed.

.. list-table:: Runs of the clean-clone CI run. Each figure is the time from the first to the last file of
   the run's folder, with eight runs at a time on eight cores, so it is close to, and slightly above, the
   run's CPU time.
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Minutes a run
     - Minutes in all
   * - comtaf: cal (calibration with the logic in d_cosim, 115 cycles)
     - 3
     - 11.5 to 12.5
     - 35.9
   * - comtaf: linearity (3 corners, 12 mismatch samples at each)
     - 39
     - 0.6 to 1.1, mean 0.82
     - 31.9
   * - comtaf: ramp (trim search, 219 cycles)
     - 1
     - 12.3
     - 12.3
   * - comtaf: sine (trim search, 68 cycles)
     - 3
     - 4.1 to 4.8
     - 13.4
   * - comtaf: power (sine record, then 9 samples of the logic as kit cells)
     - 1
     - 6.5
     - 6.5
   * - comtaf: sine_fast (trim search, 68 cycles at 5 ns)
     - 1
     - 2.8
     - 2.8
   * - comtaf: settling
     - 3
     - 0.5 to 0.6
     - 1.7
   * - comtaf: levels
     - 1
     - 0.7
     - 0.7
   * - core: linearity on the extracted core
     - 3
     - 0.9 to 1.0
     - 2.8
   * - crossings: linearity at seven crossings, settling at one
     - 8
     - 0.9 to 1.6
     - 9.1

The rest of the run (the unit tests, the logic's lint, synthesis, benches and d_cosim library, the layout,
its extraction, DRC and LVS, and the three planted faults) takes the remaining few CPU-minutes. The faults
check of the main configuration took 68 s and that of the core 5 s.

Each deck that holds the whole converter spends about 14 s expanding the kit's device subcircuits before it
simulates anything (the operating point alone of a linearity fixture's deck from an earlier CI run took
14.7 s, 13.8 of it expansion). A linearity run is that fixture, with its six bisection rounds, and two
short searches on the core alone.

The calibration bench keeps the logic in ngspice, and a deck with any XSPICE instance takes about three
times as many time points, so the cal bench costs about 6 CPU-seconds a cycle, where the ramp and sine
records cost about 3. The conversion benches therefore run without the logic and code the comparators'
words with the RTL afterwards (``doc/design_notes.rst``). The clean-clone run of the first cut, whose ramp,
sine and power benches co-simulated the logic, cost 167 CPU-minutes.
