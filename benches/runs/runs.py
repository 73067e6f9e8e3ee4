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
OFFSET_NAMES = ["out", "ref", "azpa", "azna", "azpb", "aznb"]
HOLD_NAMES = ["azpa", "azna", "intpa", "intna", "azpb", "aznb"]
CHOP = 40e-6
READBACK_STEP = 1e-6
DISPLACEMENT = 2e-3
CALIBRATION = 1e-3
WRITTEN_OFFSET = 4.5e-3
LEAST_RESET = 40e-6
BIAS_BAND = 0.01


def run_deck(deck, condition, header, netlist):
    """Deck text with the offset bench's own .options line, so every run keeps its tolerance."""
    options = [line for line in (ROOT / "benches" / "offset.spice").read_text().splitlines() if line.startswith(".options")]
    if len(options) != 1:
        raise RuntimeError("benches/offset.spice must hold exactly one .options line")
    lines = variants.deck_text(deck, condition, header, netlist).splitlines()
    return "\n".join(lines[:1] + options + lines[1:]) + "\n"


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


def hold_point(folder, name, header, netlist):
    """Nulling-loop nodes at the reset operating point."""
    wave = variants.simulate(run_deck(RUNS / "hold.spice", {"vcm": 0.0}, header, netlist), folder / name)
    _, values = measure.load(wave, HOLD_NAMES)
    return {key: column[0] for key, column in values.items()}


def input_offset(time, wave, start, stop):
    """Mean of out - ref over [start, stop) referred to the input; stop may overrun the run by rounding."""
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    if stop > time[-1] and stop - time[-1] < 1e-12:
        stop = time[-1]
    return measure.window_mean(time, output, start, stop) / measure.GAIN


def chop_offsets(time, wave, start, count):
    return [input_offset(time, wave, start + index * CHOP, start + (index + 1) * CHOP) for index in range(count)]


def readback(folder, header, netlist):
    reads = []
    for index, vdiff in enumerate((0.0, READBACK_STEP), start=1):
        text = variants.deck_text(ROOT / "benches" / "offset.spice", {"vcm": 0.0, "vdiff": vdiff}, header, netlist)
        time, wave = measure.load(variants.simulate(text, folder / f"readback{index}"), OFFSET_NAMES)
        reads.append(measure.signed_offset(time, wave, 0.0))
    change = reads[1] - reads[0]
    return [("offset_uv", reads[0] * 1e6), ("readback_uv", change * 1e6),
            ("readback_error_uv", abs(change - READBACK_STEP) * 1e6)]


def converge(folder, header, netlist):
    # integrator output per input-referred offset, from a known offset written into the stage
    settled = hold_point(folder, "hold", header, netlist)
    shifted = hold_point(folder, "hold_written", header, with_offset(netlist, folder, CALIBRATION))
    gain = ((shifted["azpa"] - shifted["azna"]) - (settled["azpa"] - settled["azna"])) / CALIBRATION
    if abs(gain) < 1:
        raise RuntimeError(f"the nulling loop moves its output by only {gain:g} V/V")

    # undisplaced run for the settled state
    text = variants.deck_text(ROOT / "benches" / "offset.spice", {"vcm": 0.0, "vdiff": 0.0}, header, netlist)
    base_time, base = measure.load(variants.simulate(text, folder / "settled"), OFFSET_NAMES)
    base_offset = measure.signed_offset(base_time, base, 0.0)
    base_null = base["azpa"][-1] - base["azna"][-1]

    # same conditions with stage a's C_AZ displaced
    shift = DISPLACEMENT * gain
    condition = {"vcm": 0.0, "azp": settled["azpa"] + shift / 2, "azn": settled["azna"] - shift / 2,
                 "intp": settled["intpa"], "intn": settled["intna"]}
    text = run_deck(RUNS / "converge.spice", condition, header, netlist)
    time, wave = measure.load(variants.simulate(text, folder / "displaced"), OFFSET_NAMES + ["a_nl"])
    null = [p - n for p, n in zip(wave["azpa"], wave["azna"])]
    figures = [("null_gain", abs(gain)), ("displacement_uv", (null[0] - base_null) / gain * 1e6)]

    # what is left of the displacement at the end of each zeroing phase of stage a
    for begin, end in measure.high_windows(time, wave["a_nl"], 0.5 * max(wave["a_nl"]), time[1], time[-1]):
        index = max(i for i, moment in enumerate(time) if moment <= end)
        figures.append(("phase_residual_uv", (null[index] - base_null) / gain * 1e6))
    for value in chop_offsets(time, wave, 40e-6, 4):
        figures.append(("chop_offset_uv", value * 1e6))
    last = input_offset(time, wave, 120e-6, 200e-6)
    figures += [("settled_offset_uv", base_offset * 1e6), ("offset_change_uv", abs(last - base_offset) * 1e6)]
    return figures


def powerup_text(header, netlist, supply, release, stop):
    text = run_deck(RUNS / "powerup.spice", {"vcm": 0.0}, header, netlist)
    for key, value in (("$RELEASE_END", release + 2e-9), ("$RELEASE", release), ("$SUPPLY", supply), ("$STOP", stop)):
        text = text.replace(key, f"{value:.9g}")
    return text


def powerup(folder, header, netlist):
    supply = float(variants.environment("SIGNOFF_VDD"))
    cells = with_offset(netlist, folder, WRITTEN_OFFSET)
    names = OFFSET_NAMES + ["supply"]

    # the bias is up once the supply current stays within 1% of its value in reset
    ramp_time, ramp = measure.load(variants.simulate(powerup_text(header, cells, supply, 1e-3, 30e-6), folder / "ramp"), names)
    final = ramp["supply"][-1]
    outside = [moment for moment, value in zip(ramp_time, ramp["supply"]) if abs(value - final) > BIAS_BAND * abs(final)]
    bias_up = max(outside)
    release = math.ceil((bias_up + LEAST_RESET) / 0.1e-6) * 0.1e-6

    text = powerup_text(header, cells, supply, release, release + 121e-6)
    time, wave = measure.load(variants.simulate(text, folder / "release"), names)
    offsets = chop_offsets(time, wave, release + 40e-6, 2)
    null_a = [p - n for p, n in zip(wave["azpa"], wave["azna"])]
    at_release = max(i for i, moment in enumerate(time) if moment <= release)
    figures = [("bias_up_us", bias_up * 1e6), ("release_us", release * 1e6),
               ("null_at_release_mv", null_a[at_release] * 1e3), ("null_final_mv", null_a[-1] * 1e3)]
    figures += [("chop_offset_uv", value * 1e6) for value in offsets]
    figures.append(("offset_uv", abs(sum(offsets) / len(offsets)) * 1e6))

    # the same circuit from the settled reset operating point, as the offset bench starts
    text = variants.deck_text(ROOT / "benches" / "offset.spice", {"vcm": 0.0, "vdiff": 0.0}, header, cells)
    base_time, base = measure.load(variants.simulate(text, folder / "settled"), OFFSET_NAMES)
    figures.append(("settled_offset_uv", measure.signed_offset(base_time, base, 0.0) * 1e6))
    return figures


RUN = {"readback": readback, "converge": converge, "powerup": powerup}


def main():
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
