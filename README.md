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

The core (`comtaf_core`: input pair, tapped load strings and both trim DACs) is drawn by `layout/comtaf_core.py`
and passes Magic's and KLayout's rule decks and LVS; every bench of `signoff/comtaf.toml` simulates its
extracted netlist (capacitance only), with the track-and-hold, the comparators and the clock generator as
schematics with estimated wire loads. Model figures come from the real-number model
(`model/comtaf_adc_model.sv`) with parameters from the same corner's block runs. The Kind column says which.
Every row of the specification is met and `signoff run` ends in SIGNOFF PASS on all three configurations;
`signoff/pending`, which CI prints, holds only two open cases of the design review.

| Row | Limit | Result | Corners | Kind | Bench |
|---|---|---|---|---|---|
| Ramp, worst code error against the held input | at most 1 LSB | 1 LSB, no missing code | tt | extracted core | ramp |
| Ramp, clocked DNL and INL against the endpoint line | at most 0.5 LSB | 0.061 and 0.088 LSB, bracketed to 0.048 LSB | tt | extracted core | ramp |
| 55.3 MHz sine at 125 MS/s, worst code error | at most 1 LSB | 1 LSB | tt, ss_cold, ff_hot | extracted core | sine |
| Calibration cycles after reset release | at most 100 | 76 | tt, ss_cold, ff_hot | extracted core | cal |
| Offset after calibration, input-referred | within +-6 mV | -1.01 to 0.05 mV | tt, ss_cold, ff_hot | extracted core | cal |
| Full-scale error after calibration | within +-0.5 LSB | -0.070 to 0.050 LSB | tt, ss_cold, ff_hot | extracted core | cal |
| DNL, worst, after the trim search | at most 0.5 LSB | 0.046 to 0.080 LSB; over 12 mismatch samples up to 0.27 (tt), 0.13 (ss_cold), 0.31 (ff_hot) | tt, ss_cold, ff_hot | extracted core | linearity |
| INL, worst, endpoint line | at most 0.5 LSB | 0.066 to 0.102 LSB; over 12 mismatch samples up to 0.33 (tt), 0.16 (ss_cold), 0.24 (ff_hot) | tt, ss_cold, ff_hot | extracted core | linearity |
| Offset after the trim search, mismatch | within +-6 mV | -0.84 to 0.87 mV | tt, ss_cold, ff_hot | extracted core | linearity |
| Offset before trim, printed only | none | -6.6 to 3.7 mV over the mismatch samples | tt, ss_cold, ff_hot | extracted core | linearity |
| Residue of a full-scale step where the comparators sample | at most 0.5 LSB | 0.034 to 0.245 LSB; 0.34 LSB at ss, 125 C, 1.62 V, passives high | tt, ss_cold, ff_hot and that crossing | extracted core; schematic at the crossing | settling |
| Supply power at 125 MS/s, 55.3 MHz sine | at most 4.5 mW | 2.87 mW: converter 2.56 (ibias branch 0.05 of it), logic as 364 kit cells 0.31 | tt | extracted core | power |
| Thermometer word at every code's centre, and its fixed trims still the calibration's | no wrong bit, no stale check | none | tt | extracted core | levels |
| Drawn core: INL after the trim search, DRC, LVS | at most 0.5 LSB, clean | 0.066 to 0.102 LSB, no violation, match | tt, ss_cold, ff_hot | extracted core | `signoff/core.toml` |
| Trim search at seven crossings: tail code 2 to 29, full scale, offset, DNL, INL | as the rows | tail codes 3 to 28, every row met | crossings | schematic | `signoff/crossings.toml` |
| ENOB, 55.0 MHz at 125 MS/s | at least 3.6 bits | 4.020 to 4.025 bits | tt, ss_cold, ff_hot | model | model |
| Model against the clocked transistors, worst transition at the model's calibration codes | at most 0.15 LSB | at most 0.031 LSB, every transition | tt | model; extracted core | model |
| Logic bench failures (around the model, tt parameters), reset test unknown bits | 0 and 0 | 0 and 0 | none | RTL | logic |
| Logic through the OpenROAD flow: router violations, worst setup and hold slack at the slow and fast corners with 5 % derate | no violation, slack at least 0 | 0 violations, setup 0.210 ns (slow), hold 0.103 ns (fast) | kit's ss and ff | routed logic | flow |
| Stretch: 55.3 MHz sine at 200 MS/s | at most 1 LSB (printed only) | 1 LSB | tt | extracted core | sine_fast |
| Stretch: ENOB of 3.8 bits (the row judges the 125 MS/s figure) | at least 3.8 bits (printed only) | 4.020 to 4.025 bits; at 200 MS/s 3.77 bits | tt, ss_cold, ff_hot | model | model |

Every figure comes from the clean-clone CI run recorded in `doc/timing.rst` (`.ci/run`, which runs `signoff run`
on the three configurations in `signoff/`), except the ramp at ss_cold and ff_hot
(`signoff sim signoff/comtaf.toml ramp --corner C`, clocked INL 0.048 and 0.126 LSB), which was run once
outside CI. The sine, ramp and power benches convert at the trims of their own trim search, with the
comparators' words coded by the logic's RTL. The cal bench runs the whole converter with its logic in
ngspice through d_cosim until calibration is done, and converts its offset and full-scale ramps at the
trims the logic chose. Its tail code lands within one code of the search at every corner, so the linearity
figures describe the converter within one tail code of the operating point it calibrates itself to.

Known misses and weak points beside the rows:

- The R7 review run leaves 1.88 mV (tt) and 4.98 mV (ss_cold) of a full-scale step at the comparator gates,
  against the review's 1 mV placeholder (`make review-r7`). The specification's half an LSB is far off, and
  the `step_residue` rows are met, but the case is open in `signoff/pending`.
- The R5 review run at offset code 63 leaves the input pair 0.076 V (ss_cold) and 0.046 V (ff_cold) above
  saturation against 0.1 V (`make review-r5`). It holds to code 55 and 45, beyond the codes the mismatch
  runs reach (24 to 35), and is open in `signoff/pending`.
- The comparator's own offset sigma is 0.96 mV at tt (`make review-comparator`), within its 1.3 mV budget.
  The mismatch rows keep at least 0.16 LSB of margin at every corner; the closest is INL 0.33 LSB in tt
  sample 6.
- At ss, 125 C, 1.62 V with passives high the calibration picks tail code 5 where the trim search picks 3,
  and ends with a full-scale error of +0.25 LSB (`doc/review_runs.rst`). The cause has not been
  separated. A slower recovery of the bias line after a tail bit switches, and the fixture's first strobe
  from an operating point (review finding A4), are the candidates.

- At 200 MS/s the model gives 3.77 bits at tt, short of the stretch goal's 3.8. The locked stretch row
  judges the 125 MS/s figure, which is met at every corner.
- The logic bench lists two sweeps as known misses: one of ten runs with 1 mV of comparator noise lands two
  tail codes off, and nine of ten runs with upsets on the deciding comparators end off their codes,
  because each trial is decided on one sample. Its fixed gain scales suit the tt parameters it reads; with
  parameters at -40 C two more cases would fail (`doc/design_notes.rst`).
- After calibration the full scale follows temperature at about 0.017 LSB a degree (model drift record), so
  the system must recalibrate after 25 C of change.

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
| `make logic-check` | Lint, synthesis, reset test, self-checking bench and the co-simulation smoke deck |
| `make taps` | Refits the tap fractions to the core's DC run at tt and rewrites them in the core |
| `make tables` | Regenerates the gm/ID tables in `tables/` |
| `make layout`, `make layout-png` | Draws the core into `build/layout` with gdstk, and redraws `doc/comtaf_core_layout.png` |
| `make extracted` | Extracts the drawn core with Magic and merges its parallel units (`build/extracted`) |
| `make review-r1`, `review-r5`, `review-r7` | Review runs outside CI (`doc/review_runs.rst`) |
| `make review-comparator`, `review-crossings`, `review-blocks` | The comparator's own benches, the whole-converter calibration at the crossings, and each block's shortest bench there |
| `make signoff` | `signoff run` on `signoff/comtaf.toml`, `signoff/core.toml` and `signoff/crossings.toml` |
| `make model-example`, `model-example-verilator` | The real-number model on example parameters in Icarus, and the same run in Verilator, whose codes must match |
| `make model-parameters` | Rewrites `tests/cases/model_parameters_tt.txt`, the logic bench's parameters, from the model bench at tt |
| `make flow` | The logic through the OpenROAD flow and its timing, in `build/flow` |
| `make model-record-frequency`, `model-record-drift`, `model-record-mismatch` | Model records too long for CI (`doc/datasheet.rst`) |
| `make plots` | Redraws the datasheet's plots from the sign-off run's model bench and the frequency record |
