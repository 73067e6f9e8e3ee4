# yarrow-sense

yarrow-sense is a current-feedback instrumentation amplifier for the low-side battery
current-sense channel of a power-management chip, on the SKY130 1.8 V devices. It amplifies
0 to 10 mV by 100 around a 0.2 V reference, at an input common mode of -0.1 to 0.3 V. Two input
stages are auto-zeroed in ping-pong by slow active nulling loops and chopped at 25 kHz, half the
auto-zeroing frequency, with dump phases that keep switching transients from the output. The
cells are hand-written SPICE, sized from ngspice gm/ID tables, and the timing generator is
synthesisable SystemVerilog that runs in every whole-circuit testbench through d_cosim.

```
 inp,inn ─┬─► pp_stage a ──op/on──┐                         ┌──────── 20 pF
 fb,ref  ─┤      │  ▲ nl  ▲ cmc   ├─► mid_stage ─► out_stage ─► out ─┤
          └─► pp_stage b ──op/on──┘   (C_M2)        (C_M1)           │
                 │  ▲           ▲                                    │
        null_int a|b (C_AZ)   cmfb a|b          ref ◄─ gain_div ◄───┘ (fb tap)
 bias ─► every block             timing_gen (clk 3.2 MHz, rst_n) ─► 14 phase lines
```

## Results

Every binding transistor row of the specification but the gain error is met on the
schematic at the three corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, resistors and capacitors high; ff_hot:
ff, 1.98 V, 85 C, low), with 12 mismatch samples a corner for offset and CMRR. The figures
are the worst of each row from the `signoff run signoff/yarrow.toml` that `.ci/run` made in a
fresh clone (its `build/signoff/yarrow/report.json`), all from schematic simulations: no block
is drawn yet. The rows of the real-number model, the timing
generator's sign-off bench and its OpenROAD flow are not built yet. These and the gain error
stand in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| function_tt (step_v) | 0.98 to 1.02 V | 0.988 V | tt | schematic |
| function (step_v) | 0.98 to 1.02 V | 0.985 V | ff_hot | schematic |
| settling | at most 20 us | 12.8 us | tt | schematic |
| offset | at most 20 uV | 12.9 uV | ss_cold, sample 8 | schematic |
| offset_stretch | at most 5 uV (stretch) | 12.9 uV, missed in 27 of 108 readings | ss_cold, sample 8 | schematic |
| cmrr | at least 100 dB | 116.5 dB | ff_hot, sample 12 | schematic |
| gain_error | at most 2% | 2.42%, missed (1.77% at tt) | ff_hot, -0.1 V common mode | schematic, pending |
| switching_transient | at most 10 mV | 0.51 mV | ss_cold | schematic |
| supply_current | at most 500 uA | 332 uA | tt | schematic |
| phase_margin | at least 50 deg | 87.4 deg | ff_hot, 1.62 V, 85 C | schematic |
| loop_phase_margin | at least 50 deg | 63.2 deg | ff_hot, 1.62 V, -40 C | schematic |
| startup | 0.9 to 1.1 | 0.99993 | ff_hot, 1.98 V, -40 C | schematic |
| noise (white_nv) | at most 60 nV/rtHz | 52.5 nV/rtHz | ss_cold, 1.62 V, 85 C | schematic, estimated from .noise |
| model_gain_match | at most 0.3% | not built | | pending |
| model_noise_stretch | at most 1.3 (stretch) | not built | | |
| logic_bench, logic_reset | 0 | not a sign-off bench yet | | pending |
| flow_slack, flow_violations | at least 0 ns, 0 | not built | | pending |

The timing generator's own Icarus test (`tests/rtl/run.sh`) passes 22,716 checks with no
failure. The step response at tt is `doc/plots/step.png`, drawn by `doc/plots/plot_step.py`
from the step bench's waveform (`make` regenerates it).

## Commands

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables and the d_cosim model, runs the whole circuit at the typical corner (`signoff sim` of the step and dc benches) and plots the step response to `doc/plots/step.png` |
| `make test` | runs the unit tests, the timing generator's Icarus test, then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`make blocks` runs the cell testbenches of `benches/blocks/` one after another.

## Tools

The project needs ngspice 45 with d_cosim and the Icarus link (ivlng), Icarus Verilog 13,
Python 3 with pytest and matplotlib, the sky130A PDK under `$PDK_ROOT`, and the sign-off
command `signoff`. `signoff` judges every figure against the specification's limits. Its last
line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. `.ci/run` installs the Python and Debian
packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a cell, and the top `yarrow_cfia` |
| `rtl/` | the timing generator |
| `benches/` | whole-circuit decks, their measurements, the d_cosim wrapper and the cell testbenches |
| `design/` | gm/ID table deck and the device sizing |
| `signoff/` | the specification's limits (a locked copy), the configuration and the pending list |
| `doc/` | reference manual, design review, headroom, run times and notes of design failures |
| `tests/` | unit tests of the measurements and sizes, and the timing generator's Icarus test |
