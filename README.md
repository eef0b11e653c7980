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

Every figure below is from the schematic (transistors, with estimated wire loads) unless marked, and names the
run that made it. The rows that are not met yet, and every part not built yet, are listed in `signoff/pending`,
which CI prints.

| Row | Limit | Result | Corners | Kind | Run |
|---|---|---|---|---|---|
| Ramp, worst code error against the held input | at most 1 LSB | 1 LSB, no missing code | tt | schematic | ramp bench |
| 55.3 MHz sine at 125 MS/s, worst code error | at most 1 LSB | 1 LSB at tt, ss_cold and ff_hot | all three | schematic | sine bench |
| Calibration cycles after reset release | at most 100 | 89 | all three | schematic | cal bench |
| Offset after calibration, input-referred | within +-6 mV | 0.06 to 0.11 mV | all three | schematic | cal bench |
| Full-scale error after calibration | within +-0.5 LSB | -0.07 to 0.00 LSB | all three | schematic | cal bench |
| DNL, worst, after the trim search | at most 0.5 LSB | 0.017 to 0.037 LSB; over 12 mismatch samples up to 0.20 (tt), 0.13 (ss_cold), 0.42 (ff_hot) | all three | schematic | linearity bench |
| INL, worst, endpoint line | at most 0.5 LSB | 0.027 to 0.059 LSB; over 12 mismatch samples up to 0.23 (tt), 0.18 (ss_cold), 0.48 (ff_hot) | all three | schematic | linearity bench |
| Offset after the trim search, mismatch | within +-6 mV | -0.8 to 0.9 mV | all three | schematic | linearity bench |
| Offset before trim, printed only | none | -5.5 to 2.4 mV over the mismatch samples | all three | schematic | linearity bench |
| Supply power at 125 MS/s, 55.3 MHz sine | at most 4.5 mW | 2.77 mW: converter 2.48 (ibias branch 0.05 of it), logic as 338 kit cells 0.29 | tt | schematic | power bench |
| Thermometer word at every code's centre | no wrong bit | none wrong | tt | schematic | levels bench |
| Logic bench failures, reset test unknown bits | 0 and 0 | 0 and 0 | none | RTL | logic bench |
| Stretch: 55.3 MHz sine at 200 MS/s | at most 1 LSB (printed only) | 3 LSB, missed | tt | schematic | sine_fast bench |
| ENOB, model agreement, flow | see the specification | not built yet | | model | listed in signoff/pending |

The figures come from `signoff run signoff/comtaf.toml` on a clean clone with 8 cores, and the mismatch
figures from 12-sample runs of the linearity bench at each corner (`signoff sim signoff/comtaf.toml
linearity --corner C`), made after its comparator bracket was widened to +-30 mV. The trim search of the
linearity bench also runs at four crossings of process, supply, temperature and passives
(`signoff run signoff/crossings.toml`), where it picks tail codes 6 to 25 of 0 to 31.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

    make convert    # converts a 55.3 MHz sine at tt and prints the codes and figures
    make test       # what CI runs: unit tests, logic checks and the whole sign-off

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys (with read_slang),
the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command.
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
| `make review-r1`, `review-r5`, `review-r7` | Review runs outside CI (`doc/review_runs.rst`) |
| `make review-comparator`, `review-crossings` | The comparator's own benches, and the whole-converter calibration at ff_cold and ss_hot |
| `make signoff` | `signoff run signoff/comtaf.toml` |
