#!/usr/bin/env python3
"""Plots of the real-number model's records (model/run.py converge, spectrum and transfer)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402


def rows(path, columns):
    table = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SystemExit(f"plot_model: {path} line {number} cannot be read")
        table.append(fields)
    if not table:
        raise SystemExit(f"plot_model: {path} has no rows")
    return table


def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def converge(records, corner, path):
    table = rows(records / "converge.txt", 4)
    figure, axes = plt.subplots(figsize=(6, 4))
    for run, stage, style in (("zero", "a", "o-"), ("zero", "b", "s-"), ("displaced", "a", "^--")):
        points = [(float(time) * 1e6, abs(float(left)) * 1e6) for name, time, which, left in table
                  if name == run and which == stage and float(left) != 0.0]
        label = {"zero": f"stage {stage}, C_AZ from zero", "displaced": "stage a, displaced by 2 mV"}[run]
        axes.semilogy([point[0] for point in points], [point[1] for point in points], style, markersize=3,
                      linewidth=0.8, label=label)
    axes.set_xlabel("end of the nulling phase after release (us)")
    axes.set_ylabel("offset left, input-referred (uV)")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Nulling loops converging, model at {corner} (make model-records)", path)


def converge_reset(records, corner, path):
    table = [(float(end) * 1e6, abs(float(left)) * 1e6) for end, left in rows(records / "converge_reset.txt", 2)]
    shown = [point for point in table if point[1] >= 1e-3]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogy([point[0] for point in shown], [point[1] for point in shown], linewidth=0.8,
                  label="both C_AZ from zero, after 70 us of reset")
    axes.set_xlim(0, table[-1][0])
    axes.axhline(1.0, linestyle="--", linewidth=0.8, color="tab:gray", label="1 uV")
    axes.set_xlabel("end of the chop average after release (us)")
    axes.set_ylabel("offset left, input-referred (uV)")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Nulling loops from zero, model at {corner} (make model-records)", path)


def spectrum(records, corner, path):
    table = rows(records / "spectrum.txt", 3)
    thermal = None
    for line in (records / "spectrum.txt").read_text().splitlines():
        if line.startswith("# thermal "):
            thermal = float(line.split()[2])
    if thermal is None:
        raise SystemExit(f"plot_model: {records / 'spectrum.txt'} has no thermal line")
    figure, axes = plt.subplots(figsize=(6, 4))
    frequency = [float(row[0]) for row in table]
    axes.loglog(frequency, [float(row[1]) * 1e9 for row in table], linewidth=0.9, label="model")
    axes.loglog([frequency[0], frequency[-1]], [thermal * 1e9] * 2, "--", linewidth=0.8,
                label="thermal density of the parameters (.noise)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Input noise spectrum, model at {corner} (make model-records)", path)


def transfer(records, corner, path):
    table = rows(records / "transfer.txt", 3)
    figure, axes = plt.subplots(figsize=(6, 4))
    inputs = [float(row[0]) * 1e3 for row in table]
    axes.plot(inputs, [float(row[1]) for row in table], "o-", markersize=3, linewidth=0.8)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("out - ref (V)")
    span = float(table[-1][1]) - float(table[0][1])
    deviation = axes.twinx()
    deviation.plot(inputs, [float(row[2]) / span * 1e6 for row in table], "s-", markersize=3, linewidth=0.6,
                   color="tab:orange")
    deviation.set_ylabel("deviation from the best line (ppm of full scale)", color="tab:orange")
    finish(figure, axes, f"Transfer curve at 0 V common mode, model at {corner} (make model-records)", path)


def main():
    if len(sys.argv) != 4:
        print("usage: plot_model.py RECORDS_DIR CORNER PLOTS_DIR", file=sys.stderr)
        return 2
    records, corner, plots = pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
    converge(records, corner, plots / "model_converge.png")
    converge_reset(records, corner, plots / "model_converge_reset.png")
    spectrum(records, corner, plots / "model_noise.png")
    transfer(records, corner, plots / "model_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
