#!/usr/bin/env python3
"""Step response plot of the datasheet, from the step bench's waveform (step1.txt)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot_step.py STEP_TXT PNG", file=sys.stderr)
        return 2
    time, wave = measure.load(sys.argv[1], ["out", "ref", "source", "a_op", "a_on"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot([moment * 1e6 for moment in time], wave["out"], linewidth=0.8)
    upper.set_ylabel("out (V)")
    upper.set_title("10 mV step at 0 V common mode, tt, extracted input stages", fontsize=10)
    upper.grid(True, linewidth=0.3)
    lower.plot([moment * 1e6 for moment in time], [value * 1e3 for value in wave["source"]], linewidth=0.8, color="tab:orange")
    lower.set_ylabel("input (mV)")
    lower.set_xlabel("time from the settled start (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
