Simulation time
===============

The whole-converter decks dominate the sign-off run. Each transient point evaluates about 450 comparator
transistors, and a 125 MHz cycle needs 110 to 170 points, so one cycle costs about 5 CPU-seconds at tt and
more at ss_cold, where the latches regenerate slowly. Removing the comparators from a deck cut its time
sevenfold in a 40 ns check (``build/dev`` speed decks), which is why the plan's budget of 5 CPU-minutes a deck
was not reached. Every run below is one ngspice process on one thread.

.. list-table:: Wall time of each run in a whole ``signoff run signoff/comtaf.toml`` on 8 cores, from the
   start of its deck to its last log line (a clean clone, eight runs at a time, so close to CPU time). The
   power and levels figures are from their own runs at tt.
   :header-rows: 1

   * - Bench
     - Cycles
     - tt
     - ss_cold
     - ff_hot
     - Plan's budget
   * - ramp
     - 228
     - 28.8 min
     -
     -
     - 5 CPU-min
   * - sine
     - 164
     - 22.4 min
     - 23.2 min
     - 20.1 min
     - 5 CPU-min
   * - cal
     - 162
     - 21.0 min
     - 22.3 min
     - 18.7 min
     - 5 CPU-min
   * - power (sine deck, then the logic as kit cells)
     - 164
     - about 44 min
     -
     -
     - 7 CPU-min
   * - levels
     - 18
     - under 1 min
     -
     -
     -
   * - linearity, one sample
     - DC and 11 short transients
     - about 1.5 min
     - about 1.5 min
     - about 1.5 min
     - 1.5 CPU-min

The logic bench, the reset test and the unit tests take under a minute together. The crossings
configuration runs four linearity samples in about 3 minutes.

The whole CI run is therefore set by the power bench, whose logic run alone takes about 27 minutes of the
44. The first whole run, with the planted circuit fault still aimed at the ramp bench, took 80 minutes on 8
cores. The fault now aims at the levels bench, which takes under a minute, and the whole ``.ci/run`` on a
clean clone then took 54.5 minutes (256 CPU-minutes), against the 30 minutes the plan aimed at. A lighter comparator model for the decks is not an option,
because the rows must be met by transistors.
