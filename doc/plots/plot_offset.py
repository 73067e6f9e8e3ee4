#!/usr/bin/env python3
"""Offset plot of the datasheet: every mismatch sample at every corner, from a sign-off run's spec/values.csv."""

import collections
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = (-0.1, 0.0, 0.3)
LIMIT_UV = 20.0
STRETCH_UV = 5.0


def read_offsets(path):
    """Offsets by corner and sample, in the order the offset bench prints its common modes."""
    offsets = collections.defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != "offset":
                continue
            where = re.fullmatch(r"(\w+) sample (\d+)", record["where"])
            if not where or where.group(1) not in CORNERS or record["unit"] != "uV":
                raise ValueError(f"{path}: unreadable offset record {record}")
            offsets[(where.group(1), int(where.group(2)))].append(float(record["value"]))
    if not offsets:
        raise ValueError(f"{path}: no offset row")
    for key, values in offsets.items():
        if len(values) != len(COMMON_MODES):
            raise ValueError(f"{path}: {key[0]} sample {key[1]} has {len(values)} offsets, not {len(COMMON_MODES)}")
    return offsets


def main():
    if len(sys.argv) != 3:
        print("usage: plot_offset.py VALUES_CSV PNG", file=sys.stderr)
        return 2
    try:
        offsets = read_offsets(sys.argv[1])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    markers = ("v", "o", "^")
    for position, corner in enumerate(CORNERS):
        samples = sorted(sample for name, sample in offsets if name == corner)
        for index, common_mode in enumerate(COMMON_MODES):
            axes.scatter([position * 14 + sample for sample in samples],
                         [offsets[(corner, sample)][index] for sample in samples],
                         marker=markers[index], s=14, color=f"C{index}",
                         label=f"{common_mode:g} V common mode" if position == 0 else None)
    axes.axhline(LIMIT_UV, color="tab:red", linewidth=0.8, label="limit 20 uV")
    axes.axhline(STRETCH_UV, color="tab:gray", linewidth=0.8, linestyle="--", label="stretch 5 uV")
    axes.set_xticks([position * 14 + 6.5 for position in range(len(CORNERS))], CORNERS)
    axes.set_ylabel("|offset| (uV)")
    axes.set_xlabel("corner, mismatch samples 1 to 12")
    axes.set_title("Input offset, extracted input stages", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
