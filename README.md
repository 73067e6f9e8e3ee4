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

RESULTS_TABLE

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
