#!/usr/bin/env python3
"""Recorded runs outside the sign-off, run under signoff sim with benches/runs/runs.toml."""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

RUNS = ROOT / "benches" / "runs"
OFFSET = ROOT / "benches" / "offset.spice"
NAMES = measure.OFFSET_NAMES
CHOP = 40e-6
READBACK_STEP = 1e-6
DISPLACEMENT = 2e-3
CALIBRATION = 1e-3
WRITTEN_OFFSET = 4.5e-3
LEAST_RESET = 70e-6
VALID_AFTER_RELEASE = 40e-6
BIAS_BAND = 0.01
SETTLED_STOP = 1e-3
CONVERGE_STOP = 200e-6


def run_deck(deck, condition, header, netlist):
    """Deck text with the offset bench's own .options line, so every run keeps its tolerance."""
    return variants.with_options(variants.deck_text(deck, condition, header, netlist), OFFSET)


def longer(text, stop):
    """The offset deck's text with its transient run to stop."""
    line = "tran 100n 85u 0 100n"
    if text.count(line) != 1:
        raise RuntimeError(f"{OFFSET} must hold exactly one '{line}'")
    return text.replace(line, f"tran 100n {stop * 1e6:g}u 0 100n")


def with_offset(netlist, folder, offset):
    """Copy of the cells with a source in series with the gate of one g_in device in pp_stage."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    inside = False
    written = False
    copy = []
    for line in lines:
        if line.startswith(".subckt pp_stage "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        if inside and re.match(r"xgin_p\s", line):
            fields = line.split()
            gate = fields[2]
            fields[2] = f"{gate}_written"
            copy.append(f"vwritten {gate}_written {gate} {offset:g}")
            copy.append(" ".join(fields))
            written = True
            continue
        copy.append(line)
    if not written:
        raise RuntimeError(f"{netlist}: no g_in device xgin_p in pp_stage to write an offset into")
    path = folder / f"cells_offset_{offset * 1e3:g}mv.spice"
    path.write_text("\n".join(copy) + "\n")
    return path


def with_sample(header, folder, sample):
    """Copy of the header that draws the given mismatch sample, as the sign-off's sample of that number."""
    text = pathlib.Path(header).read_text()
    if text.count(".param MC_MM_SWITCH=") != 1:
        raise RuntimeError(f"{header}: no single MC_MM_SWITCH parameter")
    text = re.sub(r"\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text)
    if re.search(r"^\.option seed=\d+", text, re.M):
        text = re.sub(r"^\.option seed=\d+", f".option seed={sample}", text, flags=re.M)
    else:
        text += f".option seed={sample}\n"
    path = folder / f"header_sample_{sample}.spice"
    path.write_text(text)
    return path


def input_offset(time, wave, start, stop):
    """Mean of out - ref over [start, stop) referred to the input; stop may overrun the run by rounding."""
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    if stop > time[-1] and stop - time[-1] < 1e-12:
        stop = time[-1]
    return measure.window_mean(time, output, start, stop) / measure.GAIN


def chop_offsets(time, wave, start, count):
    return [input_offset(time, wave, start + index * CHOP, start + (index + 1) * CHOP) for index in range(count)]


def settled_run(folder, name, condition, header, netlist, stop=None, shift=None):
    text, point = variants.settled_text(OFFSET, condition, header, netlist, folder / name, shift)
    if stop:
        text = longer(text, stop)
    time, wave = measure.load(variants.simulate(text, folder / name), NAMES)
    return time, wave, point


def readback(folder, header, netlist):
    reads = []
    for index, vdiff in enumerate((0.0, READBACK_STEP), start=1):
        time, wave, _ = settled_run(folder, f"readback{index}", {"vcm": 0.0, "vdiff": vdiff}, header, netlist)
        reads.append(measure.signed_offset(time, wave, 0.0))
    change = reads[1] - reads[0]
    return [("offset_uv", reads[0] * 1e6), ("readback_uv", change * 1e6),
            ("readback_error_uv", abs(change - READBACK_STEP) * 1e6)]


def converge(folder, header, netlist):
    condition = {"vcm": 0.0, "vdiff": 0.0}

    # integrator output per input-referred offset, from a known offset written into the stage
    settled = variants.hold_point(condition, header, netlist, folder / "hold")
    shifted = variants.hold_point(condition, header, with_offset(netlist, folder, CALIBRATION), folder / "hold_written")
    gain = ((shifted["azpa"] - shifted["azna"]) - (settled["azpa"] - settled["azna"])) / CALIBRATION
    if abs(gain) < 1:
        raise RuntimeError(f"the nulling loop moves its output by only {gain:g} V/V")

    # settled start with stage a's held integrator displaced by 2 mV at the input
    shift = DISPLACEMENT * gain
    time, wave, point = settled_run(folder, "displaced", condition, header, netlist, CONVERGE_STOP,
                                    {"azpa": shift / 2, "azna": -shift / 2})
    base = settled["azpa"] - settled["azna"]
    null = [p - n for p, n in zip(wave["azpa"], wave["azna"])]
    figures = [("null_gain", abs(gain)), ("displacement_uv", (null[0] - base) / gain * 1e6)]

    # what is left at the end of each zeroing phase of stage a, and its ratio to the phase before
    drive = [max(a, b) for a, b in zip(wave["a_op"], wave["a_on"])]
    residuals = []
    for begin, end in measure.high_windows(time, drive, 0.5 * max(drive), time[1], time[-1]):
        index = max(i for i, moment in enumerate(time) if moment <= begin)
        residuals.append((null[index] - base) / gain)
        figures.append(("phase_residual_uv", residuals[-1] * 1e6))
    # the settled level differs from the reset level by far less than the displacement,
    # so the ratios are read while the residual is still large
    ratios = [after / before for before, after in zip(residuals, residuals[1:]) if abs(before) > 0.1 * DISPLACEMENT]
    if len(ratios) < 3:
        raise RuntimeError("fewer than three zeroing phases with a large residual")
    fraction = math.exp(sum(math.log(abs(ratio)) for ratio in ratios) / len(ratios))
    figures += [("fraction_left", fraction), ("null_time_constant_us", -8.4375 / math.log(fraction))]
    return figures


def powerup_text(header, netlist, supply, release, stop):
    text = run_deck(RUNS / "powerup.spice", {"vcm": 0.0}, header, netlist)
    for key, value in (("$RELEASE_END", release + 2e-9), ("$RELEASE", release), ("$SUPPLY", supply), ("$STOP", stop)):
        text = text.replace(key, f"{value:.9g}")
    return text


def powerup(folder, header, netlist):
    supply = float(variants.environment("SIGNOFF_VDD"))
    cells = with_offset(netlist, folder, WRITTEN_OFFSET)
    names = ["out", "ref", "azpa", "azna", "azpb", "aznb", "supply"]

    # the bias is up once the supply current stays within 1% of its value in reset
    ramp_time, ramp = measure.load(variants.simulate(powerup_text(header, cells, supply, 1e-3, 30e-6), folder / "ramp"), names)
    final = ramp["supply"][-1]
    outside = [moment for moment, value in zip(ramp_time, ramp["supply"]) if abs(value - final) > BIAS_BAND * abs(final)]
    bias_up = max(outside)
    release = math.ceil((bias_up + LEAST_RESET) / 0.1e-6) * 0.1e-6

    # three chop periods from the time the output is valid
    valid = release + VALID_AFTER_RELEASE
    text = powerup_text(header, cells, supply, release, valid + 3 * CHOP + 1e-6)
    time, wave = measure.load(variants.simulate(text, folder / "release"), names)
    offsets = chop_offsets(time, wave, valid, 3)
    null_a = [p - n for p, n in zip(wave["azpa"], wave["azna"])]
    at_release = max(i for i, moment in enumerate(time) if moment <= release)
    figures = [("bias_up_us", bias_up * 1e6), ("release_us", release * 1e6), ("valid_us", valid * 1e6),
               ("null_at_release_mv", null_a[at_release] * 1e3), ("null_final_mv", null_a[-1] * 1e3)]
    figures += [("chop_offset_uv", value * 1e6) for value in offsets]
    figures.append(("offset_uv", max(abs(value) for value in offsets) * 1e6))

    # the same circuit from its settled state, as the offset bench starts
    time, wave, _ = settled_run(folder, "settled", {"vcm": 0.0, "vdiff": 0.0}, header, cells)
    figures.append(("settled_offset_uv", measure.signed_offset(time, wave, 0.0) * 1e6))
    return figures


def settled(folder, header, netlist, sample=None):
    """The offset bench's reading against the last two chop periods of a 1 ms run from the same start."""
    if sample:
        header = with_sample(header, folder, sample)
    time, wave, _ = settled_run(folder, "long", {"vcm": 0.0, "vdiff": 0.0}, header, netlist, SETTLED_STOP)
    bench = input_offset(time, wave, *measure.READ)
    periods = chop_offsets(time, wave, measure.READ[0], int((SETTLED_STOP - measure.READ[0]) // CHOP))
    last = input_offset(time, wave, SETTLED_STOP - 2 * CHOP, SETTLED_STOP)
    figures = [("bench_offset_uv", bench * 1e6), ("settled_offset_uv", last * 1e6)]
    figures += [("chop_offset_uv", value * 1e6) for value in periods]
    figures.append(("settled_difference_uv", abs(bench - last) * 1e6))
    return figures


TIGHT = ".options reltol=1e-5 chgtol=1e-14 method=gear"
COMMON_MODES = (-0.1, 0.0, 0.3)


def cmrr(folder, header, netlist):
    """Offsets of one mismatch sample at the three common modes, at the bench's tolerance and a tight one."""
    sample = int(variants.environment("CMRR_SAMPLE"))
    header = with_sample(header, folder, sample)
    options = [line for line in OFFSET.read_text().splitlines() if line.startswith(".options")]
    figures = []
    for label, line in (("bench", options[0]), ("tight", TIGHT)):
        offsets = []
        for index, common_mode in enumerate(COMMON_MODES, start=1):
            work = folder / f"{label}{index}"
            text, _ = variants.settled_text(OFFSET, {"vcm": common_mode, "vdiff": 0.0}, header, netlist, work)
            if text.count(options[0]) != 1:
                raise RuntimeError(f"{OFFSET}: its .options line is not in the deck")
            time, wave = measure.load(variants.simulate(text.replace(options[0], line), work), NAMES)
            offsets.append(measure.signed_offset(time, wave, 0.0))
            figures.append((f"offset_{label}_uv", offsets[-1] * 1e6))
        figures.append((f"cmrr_{label}_db", measure.lowest_cmrr(COMMON_MODES, offsets)))
    return figures


def worst_cmrr(values):
    """Corner and sample of the lowest cmrr_db of a sign-off run's values.csv."""
    worst = None
    for line in pathlib.Path(values).read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) < 3 or fields[0] != "cmrr":
            continue
        match = re.match(r"(\S+) .*sample (\d+)$", fields[1]) or re.match(r"(\S+) sample (\d+)$", fields[1])
        if not match:
            raise RuntimeError(f"{values}: unreadable place {fields[1]!r}")
        value = float(fields[2])
        if worst is None or value < worst[0]:
            worst = (value, match.group(1), int(match.group(2)))
    if worst is None:
        raise RuntimeError(f"{values}: no cmrr row")
    return worst


RUN = {"readback": readback, "converge": converge, "powerup": powerup, "settled": settled,
       "settled12": lambda folder, header, netlist: settled(folder, header, netlist, sample=12),
       "cmrr": cmrr}


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "worst-cmrr":
        try:
            value, corner, sample = worst_cmrr(sys.argv[2])
        except (RuntimeError, OSError, ValueError) as error:
            print(f"runs worst-cmrr: {error}", file=sys.stderr)
            return 1
        print(f"{corner} {sample} {value:g}")
        return 0
    if len(sys.argv) != 2 or sys.argv[1] not in RUN:
        print(f"usage: runs.py {{{','.join(RUN)}}}", file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(variants.environment("SIGNOFF_DIR"))
        figures = RUN[sys.argv[1]](folder, variants.environment("SIGNOFF_HEADER"), variants.environment("SIGNOFF_NETLIST"))
    except (RuntimeError, OSError, ValueError, measure.MeasureError) as error:
        print(f"runs {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
