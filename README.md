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

RESULTS_TABLE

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
| `make signoff` | `signoff run signoff/comtaf.toml` |
