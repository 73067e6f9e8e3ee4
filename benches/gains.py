#!/usr/bin/env python3
"""Closed-loop gain at every tap of the divider, with the tap lines that the timing generator raises.

python3 benches/gains.py prints gain_error_pct and static_gain_G for every gain and
static_clocked_pct, the static method against clocked runs at gains 10 and 1000.
python3 benches/gains.py static prints only the static gains, and python3 benches/gains.py steps
prints the step response at every gain, for a 1 V output step.
"""

import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

GAINS = [10, 20, 50, 100, 200, 500, 1000]
LINES = [f"g{gain}" for gain in GAINS]
INPUTS = (0.1, 0.9)
CLOCKED = (10, 1000)
DECODE_SOURCES = [ROOT / "rtl" / "timing_gen.sv", ROOT / "benches" / "gains" / "decode_tb.sv"]
COSIM_SOURCES = [ROOT / "benches" / "cosim" / "timing_cosim.sv", ROOT / "rtl" / "timing_gen.sv"]
DECODE_LINE = re.compile(r"^code (\d) tap ([01]{7})$")
STEP_OUTPUT = 1.0
STEP_STOP = 300e-6
STEP_FINAL = 40e-6
LEVEL_LINE = re.compile(r"^level (\d+) (low|high) (\S+)$")


class GainsError(Exception):
    pass


def run_checked(command, work, what):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GainsError(f"{what} failed (exit {result.returncode}), see {work / what}.log")
    return result.stdout


def parse_decode(text):
    """Tap line names raised for codes 0 to 6, from the decode bench's output."""
    raised = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "done":
            finished = True
            continue
        found = DECODE_LINE.match(line)
        if not found:
            continue
        # tap[6] is the first character
        bits = found.group(2)[::-1]
        raised[int(found.group(1))] = [LINES[index] for index, bit in enumerate(bits) if bit == "1"]
    if not finished:
        raise GainsError("the decode bench stopped before its last line")
    missing = [code for code in range(len(GAINS)) if code not in raised]
    if missing:
        raise GainsError(f"the decode bench printed no tap for codes {missing}")
    for code in range(len(GAINS)):
        if len(raised[code]) != 1:
            raise GainsError(f"code {code} raises {len(raised[code])} tap lines: {raised[code]}")
    return [raised[code][0] for code in range(len(GAINS))]


def decode(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "decode.vvp"
    run_checked(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, DECODE_SOURCES)], work, "decode_build")
    return parse_decode(run_checked(["vvp", "-n", str(image)], work, "decode_run"))


def static_block(gain, line):
    """Control lines for the two operating points at one gain, line being the tap line that is high."""
    lines = [f"* gain {gain}"]
    lines += [f"alter @v{name}[dc] = {'high' if name == line else 0}" for name in LINES]
    for which, factor in zip(("low", "high"), INPUTS):
        lines += [f"alter @vin[dc] = {factor / gain:.9g}", "op", "let level = v(out) - v(ref)",
                  f'echo "level {gain} {which} $&level" >> levels.txt']
    return "\n".join(lines)


def parse_levels(text):
    levels = {}
    for line in text.splitlines():
        found = LEVEL_LINE.match(line.strip())
        if found:
            levels[(int(found.group(1)), found.group(2))] = float(found.group(3))
    return levels


def static_gains(levels):
    """Closed-loop gain at every gain from the output levels at the two inputs."""
    gains = {}
    for gain in GAINS:
        if (gain, "low") not in levels or (gain, "high") not in levels:
            raise GainsError(f"no output level at gain {gain}")
        gains[gain] = (levels[(gain, "high")] - levels[(gain, "low")]) / ((INPUTS[1] - INPUTS[0]) / gain)
    return gains


def run_static(taps, header, netlist, work):
    deck = ROOT / "benches" / "gains" / "static.spice"
    text = variants.deck_text(deck, {"vcm": 0.0}, header, netlist)
    if text.count("$GAINS") != 1:
        raise GainsError(f"{deck} must hold exactly one $GAINS line")
    text = text.replace("$GAINS", "\n\n".join(static_block(gain, line) for gain, line in zip(GAINS, taps)))
    levels = variants.simulate(text, work, output="levels.txt")
    return static_gains(parse_levels(levels.read_text()))


def started_on(code, line):
    """The settled start's d_cosim lines with the tap of one code high at the start in place of g100."""
    text = (ROOT / "benches" / "cosim" / "settled.spice").read_text()
    if "~d_g100" not in text:
        raise GainsError("benches/cosim/settled.spice does not start on g100")
    text = text.replace("~d_g100", "d_g100")
    text, count = re.subn(rf"(?<![~\w])d_{line}\b", f"~d_{line}", text)
    if count != 1:
        raise GainsError(f"benches/cosim/settled.spice names d_{line} {count} times")
    return text


def clocked_gain(code, gain, line, header, netlist, work):
    """Stage a's gain from two runs of the dc deck that start settled on the tap of one code."""
    levels = []
    for which, factor in zip(("low", "high"), INPUTS):
        text = settled_on(code, line, ROOT / "benches" / "dc.spice", {"vcm": 0.0, "vdiff": factor / gain},
                          header, netlist, work / which)
        time, wave = measure.load(variants.simulate(text, work / which), measure.DC_NAMES)
        measure.check_settled_start(wave)
        levels.append(measure.stage_gain_level(time, wave, "a"))
    return (levels[1] - levels[0]) / ((INPUTS[1] - INPUTS[0]) / gain)


def settled_on(code, line, deck, condition, header, netlist, work):
    """Text of a whole-circuit deck that starts settled on the tap of one code."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"timing_settled_{code}.vvp"
    run_checked(["iverilog", "-g2012", "-DSETTLED_START", f"-DSTART_CODE={code}", "-o", str(image),
                 *map(str, COSIM_SOURCES)], work, "cosim_build")
    include = f".include {ROOT}/benches/cosim/settled.spice"
    default_image = f"{ROOT}/build/cosim/timing_settled.vvp"
    text, _ = variants.settled_text(deck, {**condition, "gain_code": code}, header, netlist, work)
    if text.count(include) != 1 or text.count(default_image) != 1:
        raise GainsError(f"{deck} no longer includes the settled start once")
    return text.replace(include, started_on(code, line)).replace(default_image, str(image))


def step_response(time, wave, stop):
    """Output change, settle time to 2% of the step and the largest spike about the final
    level, which is read over the last 40 us."""
    measure.check_settled_start(wave)
    step_time = measure.crossing(time, wave["source"], 0.5 * (min(wave["source"]) + max(wave["source"])))
    before = measure.window_mean(time, wave["out"], *measure.STEP_BEFORE)
    after = measure.window_mean(time, wave["out"], stop - STEP_FINAL, stop)
    settle = measure.settle_time(time, wave["out"], step_time, after, measure.STEP_BAND * abs(after - before))
    spike = measure.peak_deviation(time, wave["out"], stop - STEP_FINAL, stop, after)
    return after - before, settle, spike


def steps(taps, header, netlist, folder):
    deck = ROOT / "benches" / "step.spice"
    line = "tran 100n 125u 0 100n"
    figures = []
    for code, (gain, tap) in enumerate(zip(GAINS, taps)):
        work = folder / f"step_{gain}"
        text = settled_on(code, tap, deck, {"vcm": 0.0, "vdiff": 0.0, "vstep": STEP_OUTPUT / gain}, header, netlist, work)
        if text.count(line) != 1:
            raise GainsError(f"{deck} must hold exactly one '{line}'")
        text = text.replace(line, f"tran 100n {STEP_STOP * 1e6:g}u 0 100n")
        time, wave = measure.load(variants.simulate(text, work), ["out", "ref", "source", "a_op", "a_on"])
        change, settle, spike = step_response(time, wave, STEP_STOP)
        figures += [(f"step_v_{gain}", change), (f"settle_us_{gain}", settle * 1e6), (f"spike_mv_{gain}", spike * 1e3)]
    return figures


def worst_ratio_pct(static, clocked):
    """Largest |static/clocked - 1| in % over the gains that both hold."""
    common = sorted(set(static) & set(clocked))
    if not common:
        raise GainsError("no gain with both a static and a clocked figure")
    return max(abs(static[gain] / clocked[gain] - 1) * 100 for gain in common)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if mode not in ("all", "static", "steps") or len(sys.argv) > 2:
        print("usage: gains.py [static|steps]", file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(variants.environment("SIGNOFF_DIR"))
        header = variants.environment("SIGNOFF_HEADER")
        netlist = variants.environment("SIGNOFF_NETLIST")
        taps = decode(folder / "decode")
        if mode == "steps":
            figures = steps(taps, header, netlist, folder)
        else:
            static = run_static(taps, header, netlist, folder / "static")
            figures = [(f"static_gain_{gain}", static[gain]) for gain in GAINS]
        if mode == "all":
            figures += [("gain_error_pct", abs(static[gain] / gain - 1) * 100) for gain in GAINS]
            clocked = {}
            for gain in CLOCKED:
                code = GAINS.index(gain)
                clocked[gain] = clocked_gain(code, gain, taps[code], header, netlist, folder / f"clocked_{gain}")
                figures.append((f"clocked_gain_{gain}", clocked[gain]))
            figures.append(("static_clocked_pct", worst_ratio_pct(static, clocked)))
    except (GainsError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"gains {mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.9g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"gains {mode}: {used.ru_utime + used.ru_stime:.1f} s of CPU in its children", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
