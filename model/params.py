#!/usr/bin/env python3
"""Parameters of the real-number model, from block runs at the corner that signoff gives."""

import argparse
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
AMPLIFYING = "xstage_a"
LOW, HIGH = 1e-3, 9e-3
MID_HZ = 1e3
WHITE_HZ = 1e4
FLICKER_HZ = 1.0
SWEEP_POINTS = 11

NAMES = [
    "gm_in", "gm_fb", "gm_az", "r_out", "vos_stage", "beta", "c_m2", "z_mid", "vos_mid",
    "c_az", "z_int", "vos_int", "q_handover",
    "en_stage_white", "en_stage_flicker", "en_rest_white", "en_rest_flicker",
    "quadratic_in", "cubic_in", "quadratic_fb", "cubic_fb", "tau_int",
]


class ParameterError(Exception):
    pass


def finite(value, what):
    if not isinstance(value, float) or not math.isfinite(value):
        raise ParameterError(f"{what}: not a finite number ({value!r})")
    return value


def positive(value, what):
    if not finite(value, what) > 0:
        raise ParameterError(f"{what}: {value:g}, expected above zero")
    return value


def read_printed(path):
    """Vectors that ngspice's print wrote: 'name = value' lines and indexed tables."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ParameterError(f"{path}: missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]

    # a table opens with its title, plot and a rule above the Index line, and a rule below it
    preamble = set()
    for position, (_, line) in enumerate(lines):
        if line.split()[0] == "Index":
            preamble.update(range(max(position - 3, 0), position + 2))
            preamble.discard(position)
    vectors = {}
    columns = None
    for position, (number, line) in enumerate(lines):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[1] == "=":
                vectors[fields[0]] = [float(fields[2])]
                columns = None
            elif fields[0] == "Index":
                columns = fields[1:]
                for name in columns:
                    vectors[name] = []
            elif columns is not None and fields[0].isdigit():
                if len(fields) != len(columns) + 1 or int(fields[0]) != len(vectors[columns[0]]):
                    raise ParameterError(f"{path}:{number}: row does not fit its table")
                for name, text in zip(columns, fields[1:]):
                    vectors[name].append(float(text))
            elif position not in preamble:
                raise ParameterError(f"{path}:{number}: unreadable line {line!r}")
        except ValueError:
            raise ParameterError(f"{path}:{number}: unreadable line {line!r}") from None
    return vectors


def scalar(vectors, name, path="block output"):
    if name not in vectors or len(vectors[name]) != 1:
        raise ParameterError(f"{path}: no single value of {name}")
    return finite(vectors[name][0], name)


def vector(vectors, name, length, path="block output"):
    if name not in vectors or len(vectors[name]) != length:
        raise ParameterError(f"{path}: {name} is not {length} values long")
    return [finite(value, name) for value in vectors[name]]


def read_raw(path):
    """Vectors of an ASCII rawfile with real values."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ParameterError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ParameterError(f"{path}: not an ASCII rawfile") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise ParameterError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise ParameterError(f"{path}: unreadable value line {line!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise ParameterError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    return {name: numbers[index::count] for index, name in enumerate(names)}


def noise_split(raw, frequency):
    """Input-referred densities at one frequency of the amplifying stage and of the rest,
    each split into thermal and flicker, from the generators of a .noise listing."""
    frequencies = raw.get("frequency", [])
    matches = [index for index, value in enumerate(frequencies) if abs(value / frequency - 1) < 1e-6]
    if len(matches) != 1:
        raise ParameterError(f"noise: no single point at {frequency:g} Hz")
    index = matches[0]
    if "onoise_spectrum" not in raw or "inoise_spectrum" not in raw:
        raise ParameterError("noise: no total listed")
    output = positive(raw["onoise_spectrum"][index], f"output noise at {frequency:g} Hz")
    source = positive(raw["inoise_spectrum"][index], f"input noise at {frequency:g} Hz")
    generators = [name for name in raw if name.startswith("onoise") and name != "onoise_spectrum"]
    if not generators:
        raise ParameterError("noise: no generator listed")

    # a generator's total is listed beside its parts under the same name
    listed = set(generators)
    totals = {name[:position] for name in generators for position, letter in enumerate(name)
              if letter in "._" and name[:position] in listed}
    leaves = [name for name in generators if name not in totals]
    power = {("stage", "thermal"): 0.0, ("stage", "flicker"): 0.0, ("rest", "thermal"): 0.0, ("rest", "flicker"): 0.0}
    for name in leaves:
        where = "stage" if f".{AMPLIFYING}." in name else "rest"
        kind = "flicker" if name.endswith("1overf") else "thermal"
        power[where, kind] += finite(raw[name][index], name) ** 2
    total = sum(power.values())
    if abs(total / output ** 2 - 1) > 1e-3:
        raise ParameterError(f"noise: generators add to {math.sqrt(total):.4g} V/rtHz at {frequency:g} Hz, "
                             f"the total is {output:.4g}")
    gain = output / source
    return {key: math.sqrt(value) / gain for key, value in power.items()}


def handover_charge(path):
    """Charge into the virtual ground over one steering window beyond its steady current."""
    time, wave = measure.load(path, ["midp", "midn", "op"])
    current = [p - n for p, n in zip(wave["midp"], wave["midn"])]
    windows = measure.high_windows(time, wave["op"], 0.5 * max(wave["op"]), time[0], time[-1])
    if len(windows) != 1 or windows[0][1] >= time[-1]:
        raise ParameterError(f"{path}: op is not high exactly once inside the run")
    rise, fall = windows[0]
    steady = measure.window_mean(time, current, fall - 3e-6, fall - 0.2e-6)
    start, stop = rise - 50e-9, fall + 100e-9
    return measure.window_mean(time, current, start, stop) * (stop - start) - steady * (fall - rise)


def admittance(frequencies, real, imaginary, frequency):
    matches = [index for index, value in enumerate(frequencies) if abs(value / frequency - 1) < 1e-6]
    if len(matches) != 1:
        raise ParameterError(f"no AC point at {frequency:g} Hz")
    value = complex(real[matches[0]], imaginary[matches[0]])
    if value == 0:
        raise ParameterError(f"no response at {frequency:g} Hz")
    return 1 / value


def curvature(inputs, currents):
    """Second- and third-order coefficients of a pair's current relative to its slope at
    zero, from a least-squares cubic over the sweep, and the largest residual of the fit
    relative to the largest current."""
    if len(inputs) < 6 or len(set(inputs)) != len(inputs):
        raise ParameterError(f"curvature: {len(inputs)} distinct sweep points, at least 6 needed")
    basis = [[x ** power for power in range(4)] for x in inputs]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * y for row, y in zip(basis, currents)) for i in range(4)]
    coefficients = solve(normal, right)
    if coefficients[1] == 0 or not math.isfinite(coefficients[1]):
        raise ParameterError("curvature: the pair has no slope")
    residual = max(abs(y - sum(c * row[i] for i, c in enumerate(coefficients))) for row, y in zip(basis, currents))
    return coefficients[2] / coefficients[1], -coefficients[3] / coefficients[1], residual / max(map(abs, currents))


def solve(matrix, right):
    """Gaussian elimination with partial pivoting, scaled per column for the powers of mV."""
    size = len(right)
    scale = [max(abs(matrix[i][j]) for i in range(size)) or 1.0 for j in range(size)]
    rows = [[matrix[i][j] / scale[j] for j in range(size)] + [right[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ParameterError("curvature: singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][j] * result[j] for j in range(row + 1, size))) / rows[row][row]
    return [value / scale[index] for index, value in enumerate(result)]


def feedforward(integrator, leak, frequency):
    """Time constant of the zero in null_int's transimpedance -1 / (leak + s c_az) + tau / c_az,
    which C_AZ makes by passing the input current to the output before the amplifier answers."""
    omega_c = -integrator.imag
    capacitance = omega_c / (2 * math.pi * frequency)
    return ((1 / integrator).real + leak / (leak ** 2 + omega_c ** 2)) * capacitance


def closed_loop(amplify):
    """Closed-loop values from amplify.txt that the stage runs start from."""
    names = ["held_p", "held_n", "int_p", "int_n", "ref_0", "fb_1", "fb_9", "top_1", "top_9",
             "mid_1", "mid_9", "midp_1", "midn_1", "ref_1"]
    return {name: scalar(amplify, name, "amplify.txt") for name in names}


def parameters(amplify, stage, raw, charge):
    """Every model parameter from the block outputs."""
    loop = closed_loop(amplify)
    where = "stage.txt"
    inputs = {key: scalar(stage, f"input_{key}", where) for key in ("1_low", "1_high", "9_low", "9_high")}
    feedbacks = {key: scalar(stage, f"feedback_{key}", where) for key in inputs}
    currents = {key: scalar(stage, f"current_{key}", where) for key in inputs}
    gates = [scalar(stage, f"gates_{step}", where) for step in range(4)]
    grounds = [scalar(stage, f"ground_{step}", where) for step in (0, 3)]
    steps = [scalar(stage, f"current_{step}", where) for step in range(4)]
    sweeps = {kind: ([scalar(stage, f"sweep_{kind}_{index}", where) for index in range(SWEEP_POINTS)],
                     [scalar(stage, f"sweep_{kind}_current_{index}", where) for index in range(SWEEP_POINTS)])
              for kind in ("input", "feedback")}
    quadratic_in, cubic_in, residual_in = curvature(*sweeps["input"])
    quadratic_fb, cubic_fb, residual_fb = curvature(*sweeps["feedback"])

    # secants over the corners of the input and feedback ranges, each averaged over the other input
    gm_in = sum((currents[f"9_{level}"] - currents[f"1_{level}"]) / (inputs[f"9_{level}"] - inputs[f"1_{level}"])
                for level in ("low", "high")) / 2
    gm_fb = sum((currents[f"{level}_low"] - currents[f"{level}_high"])
                / (feedbacks[f"{level}_high"] - feedbacks[f"{level}_low"]) for level in ("1", "9")) / 2
    gm_az = (steps[1] - steps[2]) / (gates[1] - gates[2])
    r_out = -(grounds[1] - grounds[0]) / (steps[3] - steps[0])
    raw_current = steps[0] - gm_az * gates[0]
    beta = (loop["fb_9"] - loop["fb_1"]) / (loop["top_9"] - loop["top_1"])
    mid_gain = abs((loop["top_9"] - loop["top_1"]) / (loop["mid_9"] - loop["mid_1"]))

    frequencies = vector(amplify, "ac_frequency", 3, "amplify.txt")
    mid = admittance(frequencies, vector(amplify, "mid_re", 3), vector(amplify, "mid_im", 3), MID_HZ)
    integrator = admittance(frequencies, vector(amplify, "int_re", 3), vector(amplify, "int_im", 3), MID_HZ)
    integrator_dc = admittance(frequencies, vector(amplify, "int_re", 3), vector(amplify, "int_im", 3), frequencies[0])

    white = noise_split(raw, WHITE_HZ)
    flicker = noise_split(raw, FLICKER_HZ)

    values = {
        "gm_in": positive(gm_in, "gm_in"),
        "gm_fb": positive(gm_fb, "gm_fb"),
        "gm_az": positive(gm_az, "gm_az"),
        "r_out": positive(r_out, "r_out"),
        "vos_stage": finite(raw_current / gm_in, "vos_stage"),
        "beta": positive(beta, "beta"),
        # mid_stage integrates upwards and null_int downwards
        "c_m2": positive(mid.imag / (2 * math.pi * MID_HZ), "c_m2"),
        "z_mid": positive(mid_gain * r_out, "z_mid"),
        "vos_mid": loop["mid_1"],
        "c_az": positive(-integrator.imag / (2 * math.pi * MID_HZ), "c_az"),
        "z_int": positive(1 / abs(integrator_dc), "z_int"),
        "vos_int": loop["int_p"] - loop["int_n"],
        "q_handover": finite(charge, "q_handover"),
        "en_stage_white": positive(white["stage", "thermal"], "en_stage_white"),
        "en_stage_flicker": positive(flicker["stage", "flicker"], "en_stage_flicker"),
        "en_rest_white": positive(white["rest", "thermal"], "en_rest_white"),
        "en_rest_flicker": positive(flicker["rest", "flicker"], "en_rest_flicker"),
        "quadratic_in": finite(quadratic_in, "quadratic_in"),
        "cubic_in": finite(cubic_in, "cubic_in"),
        "quadratic_fb": finite(quadratic_fb, "quadratic_fb"),
        "cubic_fb": finite(cubic_fb, "cubic_fb"),
        "tau_int": finite(feedforward(integrator, abs(integrator_dc), MID_HZ), "tau_int"),
    }
    checks = {
        "closed-loop gain of the operating points": (loop["top_9"] - loop["top_1"]) / (HIGH - LOW),
        "gm_in / (gm_fb beta)": gm_in / (gm_fb * beta),
        "flicker of the stage at 10 kHz, V/rtHz": white["stage", "flicker"],
        "flicker of the rest at 10 kHz, V/rtHz": white["rest", "flicker"],
        "largest residual of the cubic fits of g_in and g_fb, of the largest current": max(residual_in, residual_fb),
    }
    return values, checks


def write_parameters(path, values, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {values[name]:.10g}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_block(deck, work, header, netlist, output, condition):
    text = variants.deck_text(BLOCKS / deck, condition, header, netlist)
    result = variants.simulate(text, work, output)
    log = (work / "run.log").read_text(errors="replace")
    if "Error" in log:
        raise ParameterError(f"{work / 'run.log'}: ngspice reported an error")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the block runs and params.txt")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    try:
        header = variants.environment("SIGNOFF_HEADER")
        netlist = variants.environment("SIGNOFF_NETLIST")
        folder.mkdir(parents=True, exist_ok=True)

        # closed loop first: the stage runs start from its operating point
        run_block("amplify.spice", folder / "amplify", header, netlist, "amplify.txt", {"vcm": 0.0})
        amplify = read_printed(folder / "amplify" / "amplify.txt")
        loop = closed_loop(amplify)
        condition = {
            "vd": LOW, "feedback": loop["fb_1"], "ref_level": loop["ref_1"],
            "held_p": loop["held_p"], "held_n": loop["held_n"], "int_p": loop["int_p"], "int_n": loop["int_n"],
            "mid_p": loop["midp_1"], "mid_n": loop["midn_1"], "fb_low": loop["fb_1"], "fb_high": loop["fb_9"],
        }
        run_block("stage.spice", folder / "stage", header, netlist, "stage.txt", condition)
        wave = run_block("handover.spice", folder / "handover", header, netlist, "handover.txt", condition)

        values, checks = parameters(amplify, read_printed(folder / "stage" / "stage.txt"),
                                    read_raw(folder / "amplify" / "noise.raw"), handover_charge(wave))
    except (ParameterError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    comments = [f"model parameters from block runs at corner {corner} "
                f"(vdd {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), "
                "written by model/params.py"]
    comments += [f"{name}: {value:.8g}" for name, value in checks.items()]
    write_parameters(folder / "params.txt", values, comments)
    for comment in comments[1:]:
        print(f"params: {comment}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
