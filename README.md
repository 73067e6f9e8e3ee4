# yarrow-sense

yarrow-sense is a current-feedback instrumentation amplifier for the low-side battery
current-sense channel of a power-management chip, on the SKY130 1.8 V devices. It amplifies
0 to 10 mV by 100 around a 0.2 V reference, at an input common mode of -0.1 to 0.3 V. Two input
stages are auto-zeroed in ping-pong by slow active nulling loops and chopped at 25 kHz, half the
auto-zeroing frequency, with dump phases that keep switching transients from the output. The
gain can be set to 10, 20, 50, 100, 200, 500 or 1000 by a 3-bit code, and reset selects 100.
The cells are hand-written SPICE, sized from ngspice gm/ID tables, and the timing generator is
synthesisable SystemVerilog that runs in every whole-circuit testbench through d_cosim.

```
 inp,inn ─┬─► pp_stage a ──op/on──┐                         ┌──────── 20 pF
 fb,ref  ─┤      │  ▲ nl  ▲ cmc   ├─► mid_stage ─► out_stage ─► out ─┤
          └─► pp_stage b ──op/on──┘   (C_M2)        (C_M1)           │
                 │  ▲           ▲                                    │
        null_int a|b (C_AZ)   cmfb a|b          ref ◄─ gain_div ◄───┘ (fb tap)
 bias ─► every block    timing_gen (clk 3.2 MHz, rst_n, gain[2:0]) ─► 14 phase lines, 7 tap lines
```

## Results

Every row of the specification is met at the three corners (tt: 1.8 V, 27 C; ss_cold: ss,
1.62 V, -40 C, resistors and capacitors high; ff_hot: ff, 1.98 V, 85 C, low), with 12 mismatch
samples a corner for offset, CMRR and the stage's gain ratio, the stretch rows included, and so
is every row of the project. Both ping-pong stages are simulated as the extraction of the drawn
stage (capacitance only), and every other cell as its schematic. The figures are the worst of
each row from the `signoff run` of both configurations that `.ci/run` made in a fresh clone of
commit 2428ce3 with an empty HOME (rc 0, 25.2 minutes of wall time and 151.7 CPU-minutes on
8 cores). Both `signoff/pp_stage.toml` and `signoff/yarrow.toml` ended SIGNOFF PASS, and every
planted fault was caught. A later run of `.ci/run` on commit ca9a957 gave the same figures but took
30.2 minutes and 177.3 CPU-minutes (`doc/cpu.rst`). `signoff/pending` holds the parts not built
yet and two open findings, the gain-10 step and that run time.
The datasheet is `doc/datasheet.rst`.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| function_tt (step_v) | 0.98 to 1.02 V | 0.99966 V | tt | extracted stages |
| function (step_v) | 0.98 to 1.02 V | 0.99891 V | ff_hot | extracted stages |
| settling | at most 20 us | 13.32 us | tt | extracted stages |
| offset | at most 20 uV | 2.65 uV | ss_cold, sample 4 | extracted stages |
| offset_stretch | at most 5 uV (stretch) | 2.65 uV, met in all 108 readings | ss_cold, sample 4 | extracted stages |
| cmrr | at least 100 dB | 140.5 dB | ff_hot, sample 5 | extracted stages |
| gain_error | at most 2% | 0.229% | ff_hot | extracted stages |
| switching_transient (out - ref) | at most 10 mV | 0.154 mV | ff_hot | extracted stages |
| supply_current | at most 500 uA | 331 uA | tt | extracted stages |
| phase_margin | at least 50 deg | 87.3 deg | ff_hot, 1.98 V, 85 C | extracted stages |
| loop_phase_margin | at least 50 deg | 75.1 deg | ff_hot, 1.62 V, 85 C | extracted stages |
| startup | 0.9 to 1.1 | 0.99993 | ff_hot, 1.98 V, -40 C | schematic (bias cell) |
| noise (white_nv) | at most 60 nV/rtHz | 54.3 nV/rtHz | ss_cold, 1.62 V, 85 C | extracted stages, estimated from .noise |
| model_gain_match | at most 0.3% | 0.0150% | ss_cold | model against extracted stages |
| model_noise_stretch | at most 1.3 (stretch) | 1.000 | every corner | model parameters |
| logic_bench | 0 failures | 0 | | RTL and model in Icarus |
| logic_reset | 0 unknowns | 0 | | RTL in Icarus |
| flow_slack | at least 0 ns | 0.09 ns (hold, fast corner) | ss_n40C_1v60 and ff_n40C_1v95 Liberty | routed timing generator |
| flow_violations | 0 | 0 | | routed timing generator |
| gain_ratio (pp_stage alone) | at most 2% | 1.12% | ss_cold, 1.62 V, -40 C, sample 1 | extracted stage, 12 samples a corner |
| pp_stage DRC, LVS | 0 errors, match | 0 errors, match | | drawn stage |
| clocked_noise (project row) | at most 60 nV/rtHz | 54.6 nV/rtHz | ss_cold | model, parameters from block runs, low because the model takes the stage's flicker as 1/f from 1 Hz and the kit's flicker falls more slowly |
| handover (project row) | at most 10 mV | 1.99 mV | ss_cold, sample 3 | extracted stages |
| gain_error_gains (project row) | at most 2% | 0.137% | ff_hot, gain 10 | extracted stages, operating points |
| static_gain_check (project row) | at most 0.5% | 0.245% | ff_hot | operating points against clocked runs at gains 10 and 1000 |
| phase_margin_gains (project row) | at least 50 deg | 60.8 deg | ff_hot, gain 10, 1.98 V, 85 C | extracted stages |
| loop_phase_margin_gains (project row) | at least 50 deg | 63.6 deg | ff_hot, gain 10, 1.62 V, 85 C | extracted stages |
| model_gain_match_gains (project row) | at most 0.3% | 0.083% | tt | model against operating points |
| model_converge (project row) | at most 200 us | 126 us | ss_cold | model, raw offsets of the worst of 12 samples |

The model takes every parameter from a run of its own block at the corner and reads no
whole-loop run (`doc/model.rst`), and it runs with the raw offsets of the worst of 12 mismatch
samples of its block runs (2.45 mV on stage a at tt). The drawn stage measures 52,958 um2
(`doc/plots/pp_stage_layout.png`, drawn by `doc/plots/plot_layout.py`). The planted faults (the
gain-100 tap switch on the wrong tap, the start-up sense device on the wrong gate, a handover
without its break in the timing generator, two codes of the tap decode swapped, and a finger of
the common-centroid array wired to the wrong pair) are caught by function_tt, startup,
logic_bench, gain_error_gains and LVS. Reset must be held 70 us after the supply and bias are
up, and the output is valid 40 us after release (`make powerup-run` at ss_cold, schematic, made
before the gain taps). After a change of gain code the output is valid again within 300 us. At
gain 10 the output carries spikes at the phase edges that grow with the input (23 mV at 90 mV
in), so a 1 V step there never settles within 2%; this is listed in `signoff/pending`. The
datasheet gives gain error, settling, phase margin and noise at every gain. The step response
at tt is `doc/plots/step.png` and the offset of every sample `doc/plots/offset.png`.

## Commands

| Command | What it does |
|---|---|
| `make` | checks its Python packages, builds the gm/ID tables, the d_cosim model and the stage's layout, runs the whole circuit at the typical corner (`signoff sim` of the step and dc benches) and plots the step response and the layout to `doc/plots/` |
| `make test` | runs the unit tests, the timing generator's Icarus test, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |
| `make datasheet` | after `make test`, writes the datasheet's table of figures and its offset plot from that run (`RUN="..."` names it) |

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make blocks` | every cell testbench of `benches/blocks/` at tt |
| `make crossings` | every cell testbench that a row of `benches/blocks/blocks.toml` uses, at the three corners and the five crossings (`doc/crossings.rst`) |
| `make runs` | the recorded runs: 1 uV read-back, nulling-loop convergence at three corners, power-up with the least reset time, and 1 ms from the settled start (`doc/runs.rst`) |
| `make cmrr-run` | after `make test`, the sample with the lowest CMRR again at the bench's and at a tight tolerance (`doc/runs.rst`) |
| `make cpu` | the CPU time of each bench alone and eight side by side, from the decks of a finished sign-off run (`doc/cpu.rst`) |
| `make layout` | draws the ping-pong stage into `build/layout/pp_stage.gds` |
| `make logic` | the timing generator's bench around the real-number model and its reset test (`doc/logic.rst`) |
| `make flow` | the stock OpenROAD flow on the timing generator, slow and fast corners (`doc/logic.rst`) |
| `make model-records` | the model bench at tt, then the model's records: nulling-loop convergence, noise spectrum from 0.1 Hz to 25 kHz and transfer curve, with their plots (`doc/model.rst`, about 40 minutes) |
| `make model-flicker` | the model bench at tt, then a 12 s noise record of the model fitted with white plus 1/f noise over 0.5 to 10 Hz (`doc/model.rst`, about 25 minutes) |
| `make gains-run` | phase margins, white noise and a 1 V step at every gain at tt (`doc/runs.rst`) |

## Tools

The project needs ngspice 45 with d_cosim and the Icarus link (ivlng), Icarus Verilog 13,
Python 3 with pytest, numpy, matplotlib and gdstk, the sky130A PDK under `$PDK_ROOT`, Magic,
netgen and KLayout for the checks of the drawn stage, OpenROAD-flow-scripts under `$FLOW_HOME`
with OpenROAD and Yosys for the timing generator's flow, and the sign-off command `signoff`. `signoff`
judges every figure against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The layout plot uses the klayout Python module of `$PYTHON_EXE`. `.ci/run`
installs the Python and Debian packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a cell, and the top `yarrow_cfia` |
| `rtl/` | the timing generator |
| `model/` | the real-number model, its run bench and measurements, and the block runs that give its parameters |
| `flow/` | the OpenROAD flow script, configuration and constraints of the timing generator |
| `layout/` | the gdstk script that draws the ping-pong stage |
| `benches/` | whole-circuit decks, their measurements, the d_cosim wrapper, the recorded runs and the cell testbenches |
| `design/` | gm/ID table deck and the device sizing |
| `signoff/` | the specification's limits (locked copies), the configurations and the pending list |
| `doc/` | datasheet, reference manual, model, timing generator, design review, headroom, crossings, recorded runs, run times and notes of design failures |
| `tests/` | unit tests of the measurements, sizes, loop wiring, model, flow reports and datasheet table, the planted faults, and the timing generator's Icarus test |
