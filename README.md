# Comtaf

Comtaf is a 4-bit, 125 MS/s flash ADC for the pulse digitizer of an automotive lidar receiver, on SKY130. All
15 thresholds come from one resistor-loaded NMOS differential pair whose res_high_po loads are tapped, so only
the tap ratios need to match. At reset a calibration search trims the pair's offset and then its tail current,
which sets the scale of every threshold, so the transitions hold over -40 to 125 C and 1.62 to 1.98 V.

```
 vinp ─┐  ┌───────────┐ hp,hn ┌────────────────────────┐ dp, dn, 14 taps ┌──────────────┐ therm[14:0] ┌────────────────┐
 vinn ─┼─►│ comtaf_th │──────►│ comtaf_core            │────────────────►│ 15 x         │────────────►│ comtaf_logic   │─► code[3:0]
 vcm  ─┘  │ TG T/H,   │       │ lvt pair, tapped loads │                 │ comtaf_      │             │ (SystemVerilog)│─► cal_done
          │ cal short │       │ tail DAC, offset DAC   │                 │ comparator   │             │ cal search,    │─► cal_error
          └─────▲─────┘       └───▲────────▲───────────┘                 └──────▲───────┘             │ encoder        │─► cal_ref
 clk ─► comtaf_clock_gen ─────────┼────────┼────────────────────────────────────┘                     └──┬─────────────┘
 ibias (25 uA, bench) ────────────┘        └─── offset_trim, tail_trim, cal_short, cal_done ────────────┘
```

The full scale is 400 mVpp differential around vcm = 1.15 V (LSB 25 mV). Thermometer bit k is 1 when
vinp - vinn > (k - 7) x 25 mV. The design is described in `doc/datasheet.rst`, the review of its plan in
`doc/design_review.rst`, and what went wrong on the way in `doc/design_notes.rst`.

## Results

The core (`comtaf_core`: input pair, tapped load strings and both trim DACs) is drawn by `layout/comtaf_core.py`.
The sign-off checks it with Magic's and KLayout's rule decks, netgen's LVS and Magic's extraction, and every
bench of `signoff/comtaf.toml` simulates its extracted netlist (capacitance only), with the track-and-hold, the
comparators and the clock generator as schematics with estimated wire loads. The sign-off runs no antenna
rules, and density rules only on cells marked as finished tiles, so the core's density is left to the level
above. Magic's antenna check, with the kit's own rules on the flattened core, runs as the project's own check
(`make antenna`, part of `make test`) and finds no violation. Model figures come from the real-number model
(`model/comtaf_adc_model.sv`) with parameters from the same corner's block runs. The Kind column says which,
and the Operating point column says whether a figure was taken after the converter's own calibration by its
logic or at the trim search's codes, which stand in for it where the column says so. Every row of the
specification is met. `signoff run` ends in SIGNOFF PASS on `signoff/core.toml` and `signoff/crossings.toml`
and in SIGNOFF OPEN on `signoff/comtaf.toml`, whose one failing item, a planted fault too small to move the
row it aims at, is listed in `signoff/pending`.

| Row | Limit | Result | Corners | Kind | Operating point | Bench |
|---|---|---|---|---|---|---|
| Ramp, worst code error against the held input | at most 1 LSB | 1 LSB, no missing code | tt | extracted core | calibration; transitions bisected at its codes after the switch | ramp |
| Ramp, clocked DNL and INL against the endpoint line | at most 0.5 LSB | 0.050 and 0.103 LSB, bracketed to 0.047 LSB | tt | extracted core | as above | ramp |
| 55.3 MHz sine at 125 MS/s, worst code error | at most 1 LSB | 1 LSB | tt, ss_cold, ff_hot | extracted core | calibration, then conversion in one run | sine |
| Calibration cycles after reset release | at most 100 | 94 | tt, ss_cold, ff_hot | extracted core | calibration | cal |
| Offset after calibration, input-referred | within +-6 mV | -1.00 to 2.99 mV | tt, ss_cold, ff_hot | extracted core | calibration, then slow ramps in one run | cal |
| Full-scale error after calibration | within +-0.5 LSB | -0.070 to 0.349 LSB | tt, ss_cold, ff_hot | extracted core | as above | cal |
| Tail code of the calibration less the trim search's | within +-1 code | 0, 1, 0 | tt, ss_cold, ff_hot | extracted core | both | cal |
| cal_error at the end of calibration | 0 | 0 | tt, ss_cold, ff_hot | extracted core | calibration | cal |
| DNL, worst | at most 0.5 LSB | 0.043 to 0.060 LSB; over 12 mismatch samples up to 0.17 (tt), 0.31 (ss_cold), 0.36 (ff_hot) | tt, ss_cold, ff_hot | extracted core | trim search | linearity |
| INL, worst, endpoint line | at most 0.5 LSB | 0.066 to 0.086 LSB; over 12 mismatch samples up to 0.20 (tt), 0.31 (ss_cold), 0.45 (ff_hot) | tt, ss_cold, ff_hot | extracted core | trim search | linearity |
| Offset after the trim search, mismatch | within +-6 mV | -0.77 to 0.82 mV | tt, ss_cold, ff_hot | extracted core | trim search | linearity |
| Offset before trim, printed only | none | -6.8 to 3.7 mV over the mismatch samples | tt, ss_cold, ff_hot | extracted core | before trim | linearity |
| Residue of a full-scale step where the comparators sample | at most 0.5 LSB | 0.033 to 0.240 LSB; 0.30 LSB at ss, 125 C, 1.62 V, passives high | tt, ss_cold, ff_hot and that crossing | extracted core; schematic at the crossing | trim search | settling |
| Supply power at 125 MS/s, 55.3 MHz sine | at most 4.5 mW | 2.83 mW: converter 2.51 (ibias branch 0.05 of it), logic as 474 kit cells 0.32 | tt | extracted core | calibration, then conversion in one run | power |
| Thermometer word at every code's centre | no wrong bit, no cal_error | none | tt | extracted core | calibration, then the centres in one run | levels |
| Drawn core: INL after the trim search, DRC, LVS | at most 0.5 LSB, clean | 0.066 to 0.086 LSB, no violation, match | tt, ss_cold, ff_hot | extracted core | trim search | `signoff/core.toml` |
| Trim search at seven crossings: tail code 2 to 29, full scale, offset, DNL, INL | as the rows | tail codes 4 to 27, every row met | crossings | schematic | trim search | `signoff/crossings.toml` |
| ENOB, 55.0 MHz at 125 MS/s, -0.04 dBFS | at least 3.6 bits | 3.92 to 4.00 bits (FFT); 3.94 to 4.06 bits (sine fit against the full scale) | tt, ss_cold, ff_hot | model | the model's own calibration | model |
| Model against the clocked transistors, worst transition | at most 0.15 LSB | at most 0.094 LSB; model at 30/13, transistors at 30/13 | tt | model; extracted core | each side's own calibration | model |
| Logic bench failures, reset test unknown bits, runs ending silently out of specification | 0, 0 | 0, 0, 0 | none | RTL | the model's own calibration | logic |
| Logic through the OpenROAD flow: router violations, worst setup and hold slack at the slow and fast corners with 5 % derate | no violation, slack at least 0 | 0 violations, setup 0.178 ns (slow), hold 0.088 ns (fast) | kit's ss and ff | routed logic | | flow |
| Stretch: 55.3 MHz sine at 200 MS/s | at most 1 LSB (printed only) | 1 LSB | tt | extracted core | calibration at 200 MS/s, then conversion | sine_fast |
| Stretch: ENOB of 3.8 bits (the locked row judges the 125 MS/s figure) | at least 3.8 bits (printed only) | 3.92 to 4.00 bits; at 200 MS/s 3.77 bits (FFT), 3.91 (sine fit) | tt, ss_cold, ff_hot | model | the model's own calibration | model, model_fast |

Every figure comes from the clean-clone CI run recorded in `doc/timing.rst` (`.ci/run`, which runs `signoff run`
on the three configurations in `signoff/`). The ramp, sine, 200 MS/s, power, cal and levels benches run the
whole converter with its logic through d_cosim from reset, and their stimulus starts at the first sample held
after cal_done, so the switch from calibration to conversion is in their records. The ramp's clocked
transitions are bisected on held inputs in a second deck at the calibration's codes, which starts in
calibration and switches as the logic does. The linearity and settling rows use the trim search as a stand-in
for the calibration; the cal bench runs it beside the calibration, and their tail codes agree within one at
every corner (0 at tt, 1 at ss_cold, 0 at ff_hot). The calibration at the seven crossings and with four
mismatch samples at tt are review runs (`doc/review_runs.rst`): every row holds at all seven crossings, and the
four samples' calibration and search land on the same codes. A coherent 256-sample sine through the transistors
after their own calibration, against the model on the same sine (`make model-record-enob`), puts the model's
ENOB 0.039 to 0.044 bit above the transistors' at tt, ss_cold and ff_hot (`doc/datasheet.rst`).

Known misses and weak points beside the rows:

- The planted fault of review finding R8, comparator 11's charge return on its own switch phase, is common mode
  and moves its transition by about 0.3 mV, so model_agreement cannot catch it; it is listed in
  `signoff/pending`. The same comparator with its two phases swapped is caught.
- At ff_hot the calibration ends three offset codes below the trim search, with 2.99 mV of offset and a
  full-scale error of +0.35 LSB, the least margin of any corner. Comparator 7 decides differently from sample
  to sample at a fixed shorted input there, a memory of about a millivolt (`doc/review_runs.rst`).
- The linearity fixture now decides on the third strobe of each held level, which put its trim search on the
  calibration's codes; the mismatch rows' worst INL at ff_hot rose with it from 0.24 to 0.45 LSB (sample 8).
- The logic's share of the supply power is simulated on the kit's cell netlists, which carry no parasitics;
  on cells extracted from the kit's layouts it roughly doubles (0.68 against 0.35 mW in a power bench
  experiment). Listed in `signoff/pending`.
- The R7 review run leaves 1.88 mV (tt) and 4.98 mV (ss_cold) of a full-scale step at the comparator gates,
  against the review's 1 mV placeholder (`make review-r7`), and the R5 review run at offset code 63 leaves
  the input pair 0.076 V (ss_cold) and 0.046 V (ff_cold) above saturation against 0.1 V (`make review-r5`).
  Both are open in `signoff/pending`; the rows they bear on are met.
- At 200 MS/s the model gives 3.77 bits at tt by its FFT, short of the stretch goal's 3.8.
- After calibration the full scale follows temperature at about 0.017 LSB a degree and moves 0.30 LSB from
  1.98 V to 1.62 V (model drift record). Added to the residual of calibration, 25 C or that supply move
  puts the full-scale error beyond half an LSB, so the system must recalibrate whenever temperature or
  supply moves, and with the supply held after at most 8 C (datasheet, Conditions).

![Drawn core](doc/comtaf_core_layout.png)

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

    make convert    # draws and extracts the core, converts a 55.3 MHz sine at tt and prints the codes
    make test       # what CI runs: unit tests, logic checks and the whole sign-off

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys (with read_slang),
Magic, netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, pytest and gdstk (matplotlib for `make plots` only), and `signoff`,
the sign-off command.
`signoff run signoff/comtaf.toml` runs every bench at the specification's corners and mismatch samples and
holds each figure to its limit. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

| Target | What it does |
|---|---|
| `make cosim` | Builds the logic's d_cosim library with Verilator (`build/cosim/comtaf_logic.so`) |
| `make unit` | Measurement code tests (pytest) |
| `make logic-check` | Lint, synthesis, reset test, the parameter file's freshness, self-checking bench and the co-simulation smoke deck |
| `make taps` | Refits the tap fractions to the core's DC run at tt and rewrites them in the core |
| `make tables` | Regenerates the gm/ID tables in `tables/` |
| `make layout`, `make layout-png` | Draws the core into `build/layout` with gdstk, and redraws `doc/comtaf_core_layout.png` |
| `make extracted` | Extracts the drawn core with Magic, merges its parallel units (`build/extracted`) and prints the two sides' wiring capacitance |
| `make antenna` | Magic's antenna check of the flattened core with the kit's rules; fails on any violation |
| `make review-r1`, `review-r5`, `review-r7` | Review runs outside CI (`doc/review_runs.rst`) |
| `make review-comparator`, `review-crossings`, `review-blocks` | The comparator's own benches, the whole-converter calibration at the seven crossings, and each block's shortest bench there |
| `make review-cal-mismatch` | The calibration and the trim search with four mismatch samples at tt |
| `make signoff` | `signoff run` on `signoff/comtaf.toml`, `signoff/core.toml` and `signoff/crossings.toml`, every one even after a failure |
| `make model-example`, `model-example-verilator` | The real-number model on example parameters in Icarus, and the same run in Verilator, whose codes must match |
| `make model-parameters` | Rewrites `tests/cases/model_parameters_tt.txt`, the logic bench's parameters, from the model's block runs at tt, with a digest of every file they come from |
| `make flow` | The logic through the OpenROAD flow and its timing, in `build/flow` |
| `make model-record-frequency`, `model-record-drift`, `model-record-mismatch` | Model records too long for CI (`doc/datasheet.rst`) |
| `make model-record-enob` | A coherent 256-sample sine through the transistors after their calibration, and the model's ENOB on it, at tt, ss_cold and ff_hot |
| `make plots` | Redraws the datasheet's plots from the sign-off run's model bench and the frequency record |
