#!/usr/bin/env python3
"""Parameters of the real-number model, each from a run of its own block at the corner that signoff gives."""

import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
GAINS = (10, 20, 50, 100, 200, 500, 1000)
SAMPLES = range(1, 13)
REF = 0.2
LOW = 1e-3
MID_HZ = 1e3
WHITE_HZ = 1e4
FLICKER_HZ = 1.0
SWEEP_POINTS = 11
RANGE_FRACTION = 0.1
TAP_LINES = ["g10", "g20", "g50", "g100", "g200", "g500", "g1000"]

NAMES = [
    "gm_in", "gm_fb", "gm_az", "r_out", "vos_stage_a", "vos_stage_b",
    *[f"beta_{gain}" for gain in GAINS],
    "c_m2", "z_mid", "vos_mid", "c_az", "z_int", "tau_int", "vos_int_a", "vos_int_b", "az_limit", "q_handover",
    "en_stage_white", "en_stage_flicker", "en_rest_white", "en_rest_flicker",
    *[f"en_div_{gain}" for gain in GAINS],
    "quadratic_in", "cubic_in", "quadratic_fb", "cubic_fb", "sample",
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


def noise_split(raw, frequency, inside):
    """Input-referred densities at one frequency of the generators inside the named instance
    and of the others, each split into thermal and flicker, from a .noise listing."""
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
    power = {(where, kind): 0.0 for where in ("inside", "outside") for kind in ("thermal", "flicker")}
    for name in leaves:
        where = "inside" if f".{inside}." in name else "outside"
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


def range_limit(inputs, outputs, gain, fraction=RANGE_FRACTION):
    """Smaller |output| on either side of the balance at which the incremental gain of a DC
    sweep has fallen to the fraction of its gain at the balance."""
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise ParameterError(f"range: {len(inputs)} sweep points, at least 5 needed")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ParameterError("range: the sweep does not rise")
    slopes = [(outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index])
              for index in range(len(inputs) - 1)]
    middles = [(outputs[index + 1] + outputs[index]) / 2 for index in range(len(inputs) - 1)]
    threshold = fraction * abs(gain)
    centre = min(range(len(middles)), key=lambda index: abs(middles[index]))
    if abs(slopes[centre]) < threshold:
        raise ParameterError("range: the sweep is flat at its balance")
    limits = []
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(slopes) and abs(slopes[index + direction]) >= threshold:
            index += direction
        if not 0 <= index + direction < len(slopes):
            raise ParameterError("range: the gain does not fall far enough inside the sweep")
        inner, outer = abs(slopes[index]), abs(slopes[index + direction])
        share = (inner - threshold) / (inner - outer)
        limits.append(abs(middles[index] + share * (middles[index + direction] - middles[index])))
    return min(limits)


def divider_values(printed, where="divider.txt"):
    """Tap ratio (fb - bot) / (top - bot), as a secant over two top levels, and the white
    density at fb for each gain."""
    beta, noise = {}, {}
    for gain in GAINS:
        top = [scalar(printed, f"top_{gain}_{level}", where) for level in (1, 9)]
        fb = [scalar(printed, f"fb_{gain}_{level}", where) for level in (1, 9)]
        if top[1] == top[0]:
            raise ParameterError(f"{where}: top does not move at gain {gain}")
        beta[gain] = positive((fb[1] - fb[0]) / (top[1] - top[0]), f"beta_{gain}")
        noise[gain] = positive(scalar(printed, f"noise_{gain}", where), f"en_div_{gain}")
    return beta, noise


def mid_values(printed, where="mid.txt"):
    """Level of vvg, offset at out = ref, gain from (midp - midn) to out and C_M2 of the miller stage."""
    tops = {level: scalar(printed, f"top_{level}", where) for level in (0, 1, 9)}
    mids = {level: scalar(printed, f"mid_{level}", where) for level in (0, 1, 9)}
    if mids[9] == mids[1]:
        raise ParameterError(f"{where}: midp - midn does not move")
    mid = admittance([MID_HZ], [scalar(printed, "mid_re", where)], [scalar(printed, "mid_im", where)], MID_HZ)
    return {
        "vvg": positive(scalar(printed, "vvg", where), "vvg"),
        "vcmi": positive(scalar(printed, "vcmi", where), "vcmi"),
        "vos_mid": mids[0],
        "offset_top": tops[0],
        "a_mid": positive(abs((tops[9] - tops[1]) / (mids[9] - mids[1])), "mid gain"),
        # mid_stage integrates upwards and null_int downwards
        "c_m2": positive(mid.imag / (2 * math.pi * MID_HZ), "c_m2"),
    }


def stage_values(printed, where="stage.txt"):
    """Transconductances, output resistance and curvature of the stage at its own balance."""
    keys = ("1_low", "1_high", "9_low", "9_high")
    inputs = {key: scalar(printed, f"input_{key}", where) for key in keys}
    feedbacks = {key: scalar(printed, f"feedback_{key}", where) for key in keys}
    currents = {key: scalar(printed, f"current_{key}", where) for key in keys}
    gates = [scalar(printed, f"gates_{step}", where) for step in range(4)]
    grounds = [scalar(printed, f"ground_{step}", where) for step in (0, 3)]
    steps = [scalar(printed, f"current_{step}", where) for step in range(4)]
    sweeps = {kind: ([scalar(printed, f"sweep_{kind}_{index}", where) for index in range(SWEEP_POINTS)],
                     [scalar(printed, f"sweep_{kind}_current_{index}", where) for index in range(SWEEP_POINTS)])
              for kind in ("input", "feedback")}
    quadratic_in, cubic_in, residual_in = curvature(*sweeps["input"])
    quadratic_fb, cubic_fb, residual_fb = curvature(*sweeps["feedback"])

    # secants over the two inputs and the two balances, each averaged over the other
    gm_in = sum((currents[f"9_{level}"] - currents[f"1_{level}"]) / (inputs[f"9_{level}"] - inputs[f"1_{level}"])
                for level in ("low", "high")) / 2
    gm_fb = sum((currents[f"{level}_low"] - currents[f"{level}_high"])
                / (feedbacks[f"{level}_high"] - feedbacks[f"{level}_low"]) for level in ("1", "9")) / 2
    gm_in = positive(gm_in, "gm_in")
    balance = {level: scalar(printed, f"balance_{level}", where) for level in (1, 9)}
    residual = max(abs(scalar(printed, f"balance_current_{level}", where)) for level in (1, 9))
    if residual > gm_in * 1e-9:
        raise ParameterError(f"{where}: the balance leaves {residual:.3g} A")
    return {
        "gm_in": gm_in,
        "gm_fb": positive(gm_fb, "gm_fb"),
        "gm_az": positive((steps[1] - steps[2]) / (gates[1] - gates[2]), "gm_az"),
        "r_out": positive(-(grounds[1] - grounds[0]) / (steps[3] - steps[0]), "r_out"),
        "quadratic_in": finite(quadratic_in, "quadratic_in"),
        "cubic_in": finite(cubic_in, "cubic_in"),
        "quadratic_fb": finite(quadratic_fb, "quadratic_fb"),
        "cubic_fb": finite(cubic_fb, "cubic_fb"),
        "balance_low": balance[1],
        "balance_high": balance[9],
        "fit_residual": max(residual_in, residual_fb),
    }


def integrator_values(printed, where="integrator.txt"):
    """C_AZ, DC transimpedance, feed-forward time and output range of null_int."""
    frequencies = vector(printed, "ac_frequency", 3, where)
    real, imaginary = vector(printed, "int_re", 3, where), vector(printed, "int_im", 3, where)
    integrator = admittance(frequencies, real, imaginary, MID_HZ)
    integrator_dc = admittance(frequencies, real, imaginary, frequencies[0])
    gain = finite(scalar(printed, "gain", where), "null_int gain")
    inputs, outputs = printed.get("sweep_in", []), printed.get("sweep_out", [])
    count = len(inputs)
    inputs, outputs = vector(printed, "sweep_in", count, where), vector(printed, "sweep_out", count, where)
    return {
        "c_az": positive(-integrator.imag / (2 * math.pi * MID_HZ), "c_az"),
        "z_int": positive(1 / abs(integrator_dc), "z_int"),
        "tau_int": finite(feedforward(integrator, abs(integrator_dc), MID_HZ), "tau_int"),
        "az_limit": positive(range_limit(inputs, outputs, gain), "az_limit"),
        "gain": gain,
    }


def zeroing_values(printed, where="zeroing.txt"):
    """Levels and raw readings of the zeroing deck, the stage currents still in A."""
    names = ["top", "vos_mid", "raw_a", "raw_b", "in_a", "in_b", "out_a", "out_b",
             "level_a", "level_b", "output_a", "output_b"]
    return {name: scalar(printed, name, where) for name in names}


def sample_offsets(zeroing, gm_in, int_gain):
    """Raw offsets of one sample: the stages' referred to the input by gm_in, each null_int's
    as the input at which its outputs would be equal, and the miller stage's at out = ref."""
    if int_gain == 0:
        raise ParameterError("null_int has no gain")
    return {
        "vos_stage_a": zeroing["raw_a"] / gm_in,
        "vos_stage_b": zeroing["raw_b"] / gm_in,
        "vos_int_a": zeroing["in_a"] - zeroing["out_a"] / int_gain,
        "vos_int_b": zeroing["in_b"] - zeroing["out_b"] / int_gain,
        "vos_mid": zeroing["vos_mid"],
    }


def worst_sample(offsets):
    """Seed whose larger stage offset is the largest; the first such seed on a tie."""
    if not offsets:
        raise ParameterError("no mismatch sample")
    return max(sorted(offsets), key=lambda seed: (max(abs(offsets[seed]["vos_stage_a"]),
                                                      abs(offsets[seed]["vos_stage_b"])), -seed))


def sample_header(text, seed):
    """The corner's header with mismatch on and its own seed, as signoff writes a sample's."""
    switched, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0[ \t]*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise ParameterError(f"header: {count} lines '.param MC_MM_SWITCH=0', one expected")
    seeded, count = re.subn(r"(?m)^\.option seed=\d+[ \t]*$", f".option seed={seed}", switched)
    if count != 1:
        raise ParameterError(f"header: {count} lines '.option seed=N', one expected")
    return seeded


def divider_ports(netlist):
    """Ports of gain_div in the netlist; the divider deck needs the tap lines."""
    found = re.findall(r"(?im)^\.subckt\s+gain_div\s+(.*)$", pathlib.Path(netlist).read_text())
    if len(found) != 1:
        raise ParameterError(f"{netlist}: {len(found)} definitions of gain_div")
    ports = found[0].split()
    if ports != ["vss", "top", "fb", "bot", *TAP_LINES]:
        raise ParameterError(f"{netlist}: gain_div has ports {' '.join(ports)}, not the tap lines the divider deck drives")
    return ports


def noise_values(stage_raw, mid_raw, gm_in, r_out):
    """Thermal density at 10 kHz and flicker density at 1 Hz, referred to the input, of the
    amplifying stage and of the rest: the stage deck's bias and cmfb, and the miller stage,
    whose own input-referred noise drives a current through r_out, so it is divided by gm_in r_out."""
    values = {}
    for name, frequency, kind in (("white", WHITE_HZ, "thermal"), ("flicker", FLICKER_HZ, "flicker")):
        stage = noise_split(stage_raw, frequency, "xstage")
        mid = noise_split(mid_raw, frequency, "xdiv")
        values[f"en_stage_{name}"] = positive(stage["inside", kind], f"en_stage_{name}")
        rest = math.hypot(stage["outside", kind], mid["outside", kind] / (gm_in * r_out))
        values[f"en_rest_{name}"] = positive(rest, f"en_rest_{name}")
    stage = noise_split(stage_raw, WHITE_HZ, "xstage")
    return values, {"flicker of the stage at 10 kHz, V/rtHz": stage["inside", "flicker"]}


def parameters(blocks):
    """Every model parameter, and a few checks, from the parsed block outputs."""
    beta, en_div = divider_values(blocks["divider"])
    mid = mid_values(blocks["mid"])
    stage = stage_values(blocks["stage"])
    integrator = integrator_values(blocks["integrator"])
    noise, noise_checks = noise_values(blocks["stage_noise"], blocks["mid_noise"], stage["gm_in"], stage["r_out"])
    offsets = {seed: sample_offsets(zeroing_values(printed, f"sample {seed}"), stage["gm_in"], integrator["gain"])
               for seed, printed in blocks["samples"].items()}
    seed = worst_sample(offsets)

    values = {name: stage[name] for name in ("gm_in", "gm_fb", "gm_az", "r_out", "quadratic_in", "cubic_in",
                                             "quadratic_fb", "cubic_fb")}
    values.update({f"beta_{gain}": beta[gain] for gain in GAINS})
    values.update({f"en_div_{gain}": en_div[gain] for gain in GAINS})
    values.update({name: integrator[name] for name in ("c_az", "z_int", "tau_int", "az_limit")})
    values.update(noise)
    values.update(offsets[seed])
    values["c_m2"] = mid["c_m2"]
    values["z_mid"] = mid["a_mid"] * stage["r_out"]
    values["q_handover"] = finite(blocks["charge"], "q_handover")
    values["sample"] = float(seed)

    loop = values["z_mid"] * stage["gm_fb"] * beta[100]
    checks = {
        "gain 100 of the blocks, gm_in / (gm_fb beta_100) T / (1 + T)": stage["gm_in"] / (stage["gm_fb"] * beta[100]) * loop / (1 + loop),
        "null_int gain times r_out over z_int": abs(integrator["gain"]) * stage["r_out"] / integrator["z_int"],
        "largest residual of the cubic fits of g_in and g_fb, of the largest current": stage["fit_residual"],
        **noise_checks,
    }
    checks.update({f"sample {seed} stage a, stage b, V": (f"{offsets[seed]['vos_stage_a']:.4g} "
                                                         f"{offsets[seed]['vos_stage_b']:.4g}")
                   for seed in sorted(offsets)})
    return values, checks


def write_parameters(path, values, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {values[name]:.10g}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_block(deck, work, header, netlist, output, condition):
    text = variants.deck_text(BLOCKS / deck, condition, header, netlist)
    return variants.simulate(text, work, output)


def run_blocks(folder, header, netlist):
    """Every block run in dependency order, each parsed as it lands."""
    divider_ports(netlist)
    blocks = {}
    run_block("divider.spice", folder / "divider", header, netlist, "divider.txt", {})
    blocks["divider"] = read_printed(folder / "divider" / "divider.txt")

    run_block("mid.spice", folder / "mid", header, netlist, "mid.txt", {})
    blocks["mid"] = read_printed(folder / "mid" / "mid.txt")
    blocks["mid_noise"] = read_raw(folder / "mid" / "noise.raw")
    mid = mid_values(blocks["mid"])

    # nominal null_int output level gives the stage's g_AZ gates
    levels = {"ground": mid["vvg"], "common": mid["vvg"], "gate": mid["vcmi"]}
    run_block("zeroing.spice", folder / "zeroing", header, netlist, "zeroing.txt", levels)
    nominal = zeroing_values(read_printed(folder / "zeroing" / "zeroing.txt"), "zeroing.txt")
    levels.update({"common": nominal["output_a"], "gate": nominal["level_a"]})
    condition = {
        "vd": LOW, "feedback": LOW, "ref_level": REF,
        "held_p": nominal["level_a"], "held_n": nominal["level_a"],
        "int_p": nominal["output_a"], "int_n": nominal["output_a"],
        "mid_p": mid["vvg"] + mid["vos_mid"] / 2, "mid_n": mid["vvg"] - mid["vos_mid"] / 2,
    }
    run_block("stage.spice", folder / "stage", header, netlist, "stage.txt", condition)
    blocks["stage"] = read_printed(folder / "stage" / "stage.txt")
    blocks["stage_noise"] = read_raw(folder / "stage" / "noise.raw")
    stage = stage_values(blocks["stage"])

    run_block("integrator.spice", folder / "integrator", header, netlist, "integrator.txt",
              {"ground": nominal["output_a"], "r_load": stage["r_out"]})
    blocks["integrator"] = read_printed(folder / "integrator" / "integrator.txt")

    condition["feedback"] = stage["balance_low"]
    wave = run_block("handover.spice", folder / "handover", header, netlist, "handover.txt", condition)
    blocks["charge"] = handover_charge(wave)

    blocks["samples"] = {}
    text = pathlib.Path(header).read_text()
    for seed in SAMPLES:
        work = folder / f"sample_{seed}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "header.spice").write_text(sample_header(text, seed))
        run_block("zeroing.spice", work, (work / "header.spice").resolve(), netlist, "zeroing.txt", levels)
        blocks["samples"][seed] = read_printed(work / "zeroing.txt")
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the block runs and params.txt")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    try:
        header = variants.environment("SIGNOFF_HEADER")
        netlist = variants.environment("SIGNOFF_NETLIST")
        folder.mkdir(parents=True, exist_ok=True)
        values, checks = parameters(run_blocks(folder, header, netlist))
    except (ParameterError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    comments = [f"model parameters from block runs at corner {corner} "
                f"(vdd {os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), "
                "written by model/params.py"]
    comments += [f"{name}: {value:.8g}" if isinstance(value, float) else f"{name}: {value}"
                 for name, value in checks.items()]
    write_parameters(folder / "params.txt", values, comments)
    for comment in comments[1:]:
        print(f"params: {comment}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
