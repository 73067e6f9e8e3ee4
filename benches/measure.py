#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms a deck wrote with wrdata."""

import argparse
import itertools
import math
import os
import pathlib
import sys

GAIN = 100.0
STEP_BAND = 0.02
CMRR_CEILING = 200.0

# the benches start settled, so readings begin after a short lead and span two chop periods
READ = (5e-6, 85e-6)
STEP_BEFORE = (5e-6, 45e-6)
STEP_AFTER = (85e-6, 125e-6)
HANDOVER_LEAD = 1e-6
HANDOVER_SPAN = 5e-6


class MeasureError(Exception):
    pass


def load(path, names):
    """Time and the named vectors of a wrdata file (an x, y column pair per vector)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    time = []
    columns = [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    return time, dict(zip(names, columns))


def window_mean(time, values, start, stop):
    """Time average over [start, stop), trapezoidal, with the window's ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run {time[0]:g} to {time[-1]:g}")
    area = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= stop or right == left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        begin, end = max(left, start), min(right, stop)
        value_begin = values[index - 1] + slope * (begin - left)
        value_end = values[index - 1] + slope * (end - left)
        area += 0.5 * (value_begin + value_end) * (end - begin)
    return area / (stop - start)


def settle_time(time, values, start, final, band):
    """Time from start until the waveform last leaves final +/- band; zero if it never does."""
    last = start
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if abs(values[index] - final) > band:
            last = time[index]
        elif abs(values[index - 1] - final) > band:
            # interpolate the re-entry into the band
            edge = final + math.copysign(band, values[index - 1] - final)
            share = (values[index - 1] - edge) / (values[index - 1] - values[index])
            last = time[index - 1] + share * (time[index] - time[index - 1])
    return last - start


def crossing(time, values, level):
    """First time the waveform crosses level, interpolated."""
    for index in range(1, len(time)):
        below, above = values[index - 1] - level, values[index] - level
        if below == 0:
            return time[index - 1]
        if below * above < 0:
            return time[index - 1] + below / (below - above) * (time[index] - time[index - 1])
    raise MeasureError(f"the waveform never crosses {level:g}")


def high_windows(time, line, threshold, start, stop):
    """[begin, end) intervals inside [start, stop) where a phase line is above threshold."""
    windows = []
    begin = None
    for index, moment in enumerate(time):
        high = line[index] > threshold
        if high and begin is None:
            begin = moment
        elif not high and begin is not None:
            windows.append((begin, moment))
            begin = None
    if begin is not None:
        windows.append((begin, time[-1]))
    return [(max(a, start), min(b, stop)) for a, b in windows if b > start and a < stop and min(b, stop) - max(a, start) > 0]


def peak_deviation(time, values, start, stop, centre):
    return max(abs(value - centre) for moment, value in zip(time, values) if start <= moment < stop)


def check_settled_start(wave):
    """The settled operating point has stage a amplifying straight, so op is high and on low at t = 0."""
    swing = max(wave["a_op"] + wave["a_on"])
    if not (wave["a_op"][0] > 0.5 * swing and wave["a_on"][0] < 0.5 * swing):
        raise MeasureError("the run does not start with stage a amplifying straight")


def step_figures(folder):
    time, wave = load(folder / "step1.txt", ["out", "ref", "source", "a_op", "a_on"])
    check_settled_start(wave)
    step_time = crossing(time, wave["source"], 0.5 * (min(wave["source"]) + max(wave["source"])))
    before = window_mean(time, wave["out"], *STEP_BEFORE)
    after = window_mean(time, wave["out"], *STEP_AFTER)
    settle = settle_time(time, wave["out"], step_time, after, STEP_BAND)
    return [("step_v", after - before), ("settle_us", settle * 1e6)]


def signed_offset(time, wave, differential):
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    return window_mean(time, output, *READ) / GAIN - differential


def handover_step(time, wave):
    """Largest deviation of out - ref within the span after a handover from its mean just before.

    Every edge of stage a's drive (op or on) is a handover between the two stages."""
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    drive = [max(a, b) for a, b in zip(wave["a_op"], wave["a_on"])]
    moments = edges(time, drive, READ[0] + HANDOVER_LEAD, READ[1] - HANDOVER_SPAN)
    if not moments:
        raise MeasureError("no handover inside the window")
    largest = 0.0
    for moment in moments:
        before = window_mean(time, output, moment - HANDOVER_LEAD, moment)
        largest = max(largest, peak_deviation(time, output, moment, moment + HANDOVER_SPAN, before))
    return largest


def lowest_cmrr(common_modes, offsets):
    """Lowest CMRR in dB over every pair of common modes, from signed offsets of one sample."""
    lowest = CMRR_CEILING
    for first, second in itertools.combinations(range(len(common_modes)), 2):
        change = abs(offsets[first] - offsets[second])
        spacing = abs(common_modes[first] - common_modes[second])
        if change > 0:
            lowest = min(lowest, 20 * math.log10(spacing / change))
    return lowest


def offset_figures(folder, common_modes):
    offsets = []
    drift = 0.0
    figures = []
    for index, common_mode in enumerate(common_modes, start=1):
        time, wave = load(folder / f"offset{index}.txt", OFFSET_NAMES)
        check_settled_start(wave)
        offsets.append(signed_offset(time, wave, 0.0))
        figures.append(("offset_uv", abs(offsets[-1]) * 1e6))
        figures.append(("handover_mv", handover_step(time, wave) * 1e3))
        for name in OFFSET_NAMES[2:6]:
            inside = [value for moment, value in zip(time, wave[name]) if READ[0] <= moment < READ[1]]
            drift = max(drift, max(inside) - min(inside))
    figures.append(("cmrr_db", lowest_cmrr(common_modes, offsets)))
    figures.append(("null_drift_mv", drift * 1e3))
    return figures


def stage_gain_level(time, wave, stage):
    """Mean output over the last 3 us of every window of the reading where the stage drives mid_stage."""
    drive = [max(a, b) for a, b in zip(wave[f"{stage}_op"], wave[f"{stage}_on"])]
    threshold = 0.5 * max(drive)
    windows = high_windows(time, drive, threshold, *READ)
    windows = [(max(begin, end - 3e-6), end) for begin, end in windows if end - begin >= 3e-6]
    if not windows:
        raise MeasureError(f"stage {stage} never drives mid_stage for 3 us inside the window")
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    return sum(window_mean(time, output, begin, end) for begin, end in windows) / len(windows)


def edges(time, line, start, stop):
    """Times inside [start, stop) where a phase line crosses half its swing."""
    windows = high_windows(time, line, 0.5 * max(line), time[0], time[-1])
    moments = [moment for window in windows for moment in window if moment != time[0] and moment != time[-1]]
    return [moment for moment in moments if start <= moment < stop]


def ref_kick_figures(time, wave, lines, start=READ[0], stop=READ[1], lead=10e-9, span=100e-9):
    """Peak ref pin current and the largest charge it carries from just before one phase-line
    edge to the end of the span after it, both about its mean."""
    mean = window_mean(time, wave["ref_current"], start, stop)
    deviation = [value - mean for value in wave["ref_current"]]
    peak = peak_deviation(time, wave["ref_current"], start, stop, mean)
    moments = sorted({moment for name in lines for moment in edges(time, wave[name], start + lead, stop - span)})
    if not moments:
        raise MeasureError("no phase-line edge inside the window")
    charge = max(abs(window_mean(time, deviation, moment - lead, moment + span)) * (lead + span) for moment in moments)
    return peak, charge


OFFSET_NAMES = ["out", "ref", "azpa", "azna", "azpb", "aznb", "a_op", "a_on"]
DC_NAMES = ["out", "ref", "a_op", "a_on", "b_op", "b_on", "supply", "ref_current", "a_in", "a_zr", "b_in", "b_zr"]
KICK_LINES = ["a_op", "a_on", "b_op", "b_on", "a_in", "a_zr", "b_in", "b_zr"]


def dc_figures(folder, inputs, pairs=1):
    """Gain error of each stage for every pair of runs (dc1 and dc2 first, at the nominal
    common mode), then the transient, the supply current and the ref pin's kicks of the
    nominal run at the lower input."""
    figures = []
    for pair in range(pairs):
        low_time, low = load(folder / f"dc{2 * pair + 1}.txt", DC_NAMES)
        high_time, high = load(folder / f"dc{2 * pair + 2}.txt", DC_NAMES)
        check_settled_start(low)
        check_settled_start(high)
        for stage in ("a", "b"):
            gain = (stage_gain_level(high_time, high, stage) - stage_gain_level(low_time, low, stage)) / (inputs[1] - inputs[0])
            figures.append(("gain_error_pct", abs(gain / GAIN - 1) * 100))
    low_time, low = load(folder / "dc1.txt", DC_NAMES)

    # out - ref is what a converter across the output sees
    output = [out - ref for out, ref in zip(low["out"], low["ref"])]
    centre = window_mean(low_time, output, *READ)
    figures.append(("transient_mv", peak_deviation(low_time, output, *READ, centre) * 1e3))
    figures.append(("supply_ua", abs(window_mean(low_time, low["supply"], *READ)) * 1e6))
    peak, charge = ref_kick_figures(low_time, low, KICK_LINES)
    figures.append(("ref_peak_ua", peak * 1e6))
    figures.append(("ref_charge_fc", charge * 1e15))
    return figures


def noise_listing(path):
    """name = value lines of one single-frequency .noise listing."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in values:
            raise MeasureError(f"{path}: no {needed}")
    if values["onoise_spectrum"] <= 0 or values["inoise_spectrum"] <= 0:
        raise MeasureError(f"{path}: no noise")
    return values


def white_density(values):
    """Input-referred density less every flicker generator."""
    flicker = sum(value ** 2 for name, value in values.items() if name.endswith("1overf"))
    total = values["onoise_spectrum"] ** 2
    if flicker > total * (1 + 1e-9):
        raise MeasureError("flicker generators exceed the total")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    return max(total - flicker, 0.0) ** 0.5 / gain


def noise_figures(folder):
    figures = []
    for stage in ("a", "b"):
        figures.append(("white_nv", white_density(noise_listing(folder / f"noise_{stage}_10k.txt")) * 1e9))
    for stage in ("a", "b"):
        figures.append(("chop_nv", noise_listing(folder / f"noise_{stage}_25k.txt")["inoise_spectrum"] * 1e9))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["step", "offset", "dc", "noise"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)
    try:
        if args.bench == "step":
            figures = step_figures(folder)
        elif args.bench == "offset":
            figures = offset_figures(folder, [-0.1, 0.0, 0.3])
        elif args.bench == "dc":
            figures = dc_figures(folder, [1e-3, 9e-3], pairs=3)
        else:
            figures = noise_figures(folder)
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
