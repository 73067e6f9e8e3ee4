#!/usr/bin/env python3
"""Runs the real-number model (model/yarrow_cfia.sv) in Icarus around timing_gen and measures it."""

import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "yarrow_cfia.sv", ROOT / "rtl" / "timing_gen.sv"]

GAINS = (10, 20, 50, 100, 200, 500, 1000)
GAIN_INPUTS = (0.1, 0.9)
GAIN_RUN_US = 120.0
SETTLED_US = 40.0
AVERAGE_US = 80.0
CHOP_US = 40.0
NOISE_SAMPLE_US = 20.0
NOISE_SKIP_S = 1.0e-3
NOISE_SEGMENT_S = 0.1
NOISE_BAND_HZ = 1000.0
NOISE_TRANSFER_HZ = 5000.0
FLICKER_SAMPLE_US = 1000.0
FLICKER_SEGMENT_S = 4.0
FLICKER_BAND_HZ = (0.5, 10.0)
SPECTRUM_AVERAGES = 12
TRANSFER_STEPS = 21
TRANSFER_FULL_SCALE = 10.0e-3
CONVERGE_RUN_US = 200.0
CONVERGE_DISPLACE_UV = 2000.0
LEAST_RESET_US = 70.0
CONVERGE_FROM_ZERO_US = 1000.0
CONVERGE_BAND_V = 1.0e-6
GAIN_STEPS = ((100, 1000), (1000, 10), (10, 100))
GAIN_STEP_INPUT = 0.5e-3
GAIN_STEP_AT_US = 400.0
GAIN_STEP_RUN_US = 1000.0
GAIN_STEP_FINAL_US = 160.0
GAIN_STEP_BAND = 0.01
PARAMETERS = ("gm_in", "gm_fb", "gm_az", "r_out", "vos_stage_a", "vos_stage_b",
              *(f"beta_{gain}" for gain in GAINS), "c_m2", "z_mid", "vos_mid", "c_az", "z_int", "tau_int",
              "vos_int_a", "vos_int_b", "az_limit", "q_handover", "en_stage_white", "en_stage_flicker",
              "en_rest_white", "en_rest_flicker", *(f"en_div_{gain}" for gain in GAINS),
              "quadratic_in", "cubic_in", "quadratic_fb", "cubic_fb", "sample")
TRAILER = ("gain", "tolerance", "az_limit", "v_az_a", "v_az_b", "settled_az_a", "settled_az_b")


class ModelError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr)


def figure(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# parameter file

def read_params(path):
    values = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path} line {number} cannot be read")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise ModelError(f"{path} line {number} cannot be read") from error
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {fields[0]} is not finite")
        if fields[0] in values:
            raise ModelError(f"{path} line {number}: {fields[0]} given twice")
        values[fields[0]] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    return values


# model runs

def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return image


def simulate(image, params, output, vref=0.2, **options):
    arguments = ["vvp", "-n", str(image), f"+params={pathlib.Path(params).resolve()}", f"+out={output}",
                 f"+vref={vref}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise ModelError(f"model run {output.name} failed:\n{result.stdout}{result.stderr}")
    return load(output)


def load(path):
    """Rows of (time_s, out_v, rest_v) and the trailer values; a run must end with '# end'."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    rows = []
    trailer = {}
    ended = False
    for number, line in enumerate(lines, 1):
        if ended:
            raise ModelError(f"{path} line {number} follows the end line")
        if line.startswith("#"):
            fields = line[1:].split()
            if fields == ["end"]:
                ended = True
            elif len(fields) == 2 and fields[0] in TRAILER:
                trailer[fields[0]] = parse_number(fields[1], path, number)
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path} line {number} cannot be read")
        rows.append([parse_number(field, path, number) for field in fields])
    if not ended or any(name not in trailer for name in TRAILER):
        raise ModelError(f"{path} stops early")
    if not rows:
        raise ModelError(f"{path} has no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2], trailer


def parse_number(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise ModelError(f"{path} line {number} cannot be read") from error
    if not math.isfinite(value):
        raise ModelError(f"{path} line {number} is not finite")
    return value


def window_mean(time, values, start, stop, period):
    """Mean over [start, stop) of samples that each average one period from its start time."""
    chosen = (time >= start - period * 1e-6) & (time + period * (1 - 1e-6) <= stop)
    needed = int(round((stop - start) / period))
    if chosen.sum() != needed:
        raise ModelError(f"{chosen.sum()} samples cover [{start}, {stop}) s, {needed} needed")
    return float(np.mean(values[chosen]))


# spectra

def welch(signal, sample_s, segment):
    """One-sided density (unit^2/Hz) from Hann-windowed segments with half overlap."""
    signal = np.asarray(signal, dtype=float)
    if segment < 8 or len(signal) < segment:
        raise ModelError(f"{len(signal)} samples for segments of {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (np.sum(window ** 2) / sample_s)
    starts = range(0, len(signal) - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in starts:
        piece = signal[start:start + segment]
        piece = (piece - piece.mean()) * window
        total += np.abs(np.fft.rfft(piece)) ** 2
        count += 1
    density = total / count * scale
    density[1:-1] *= 2.0
    frequency = np.fft.rfftfreq(segment, sample_s)
    return frequency, density, count


def cross_welch(first, second, sample_s, segment):
    window = np.hanning(segment)
    scale = 1.0 / (np.sum(window ** 2) / sample_s)
    total = np.zeros(segment // 2 + 1, dtype=complex)
    count = 0
    for start in range(0, len(first) - segment + 1, segment // 2):
        one = (first[start:start + segment] - first[start:start + segment].mean()) * window
        two = (second[start:start + segment] - second[start:start + segment].mean()) * window
        total += np.fft.rfft(one) * np.conj(np.fft.rfft(two))
        count += 1
    density = total / count * scale
    density[1:-1] *= 2.0
    return density


def fit_white_flicker(frequency, density, low, high):
    """Least-squares fit of a + b / f over [low, high] Hz, weighted by the fitted level."""
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 4:
        raise ModelError(f"{chosen.sum()} bins between {low} and {high} Hz")
    f = frequency[chosen]
    s = density[chosen]
    basis = np.column_stack([np.ones_like(f), 1.0 / f])
    weight = np.ones_like(f) / np.mean(s)
    for _ in range(3):
        coefficients, *_ = np.linalg.lstsq(basis * weight[:, None], s * weight, rcond=None)
        level = basis @ coefficients
        if np.any(level <= 0):
            break
        weight = 1.0 / level
    return float(coefficients[0]), float(coefficients[1])


# seeds

def seed_after(seed, steps):
    """The seed of $dist_normal after the given number of steps of its generator.

    Icarus draws from the 32-bit congruential generator x -> 69069 x + 1, so records that
    must be independent start their seeds far apart on its cycle of 2^32.
    """
    modulus = 2 ** 32
    scale, offset = 1, 0
    power_scale, power_offset = 69069, 1
    while steps:
        if steps & 1:
            scale, offset = scale * power_scale % modulus, (offset * power_scale + power_offset) % modulus
        power_scale, power_offset = power_scale * power_scale % modulus, (power_offset * power_scale + power_offset) % modulus
        steps >>= 1
    value = (scale * (seed % modulus) + offset) % modulus
    return value - modulus if value >= 2 ** 31 else value


# modes

def gain_code(gain):
    if gain not in GAINS:
        raise ModelError(f"gain {gain} is not one of {', '.join(str(value) for value in GAINS)}")
    return GAINS.index(gain)


def settle_us(gain):
    """Start of the reading after the release. The main loop slows in proportion to the gain
    above 100 (c_m2 / (gm_fb beta)), so the start moves out with it."""
    return SETTLED_US * max(1.0, gain / 100.0)


def closed_loop_gain(image, params, folder, gain, vref=0.2):
    """Gain from the mean out - vref over whole chop periods at the inputs 0.1 / G and 0.9 / G."""
    start = settle_us(gain)
    means = []
    for share in GAIN_INPUTS:
        time, out, _, _ = simulate(image, params, folder / f"gain_{gain}_{share:g}.txt", vref=vref,
                                   vdiff=share / gain, run_us=start + AVERAGE_US, sample_us=1, noise=0,
                                   gain_code=gain_code(gain))
        means.append(window_mean(time, out, start * 1e-6, (start + AVERAGE_US) * 1e-6, 1e-6) - vref)
    return (means[1] - means[0]) / ((GAIN_INPUTS[1] - GAIN_INPUTS[0]) / gain), means, start


def gain_mode(arguments, image, folder):
    value, means, start = closed_loop_gain(image, arguments.params, folder, arguments.gain, arguments.vref)
    for share, mean in zip(GAIN_INPUTS, means):
        note(f"model: {share / arguments.gain * 1e3:g} mV gives out - ref = {mean * 1e3:.6f} mV over "
             f"[{start:g}, {start + AVERAGE_US:g}) us at gain {arguments.gain}")
    figure("model_gain", value)


def noise_record(arguments, image, folder, name, seconds, sample_us, seed, **options):
    time, out, rest, trailer = simulate(image, arguments.params, folder / name, vref=arguments.vref,
                                        run_us=seconds * 1e6, sample_us=sample_us, seed=seed, noise=1,
                                        flicker_low=arguments.flicker_low, **options)
    keep = time >= NOISE_SKIP_S
    referred = (out[keep] - arguments.vref) / trailer["gain"]
    return referred, rest[keep], trailer


def noise_estimate(referred, rest, sample_s, params, segment_s, band, transfer_band, gain=100):
    """Input-referred white level at gain G, in V^2/Hz.

    The unchopped generators reach the output at the input's own gain, so their density is
    taken from their parameters, scaled by the transfer from the recorded n_rest to the output
    fitted over transfer_band. The rest of the output, which the chopped and nulled stages
    leave, adds its mean density over band.
    """
    segment = int(round(segment_s / sample_s))
    frequency, rest_density, count = welch(rest, sample_s, segment)
    cross = cross_welch(referred, rest, sample_s, segment)
    chosen = (frequency >= transfer_band[0]) & (frequency <= transfer_band[1])
    rest_white = params["en_rest_white"] ** 2 + params[f"en_div_{gain}"] ** 2
    rest_flicker = params["en_rest_flicker"] ** 2
    if chosen.sum() < 4:
        raise ModelError(f"{chosen.sum()} bins between {transfer_band[0]} and {transfer_band[1]} Hz")
    if rest_white + rest_flicker == 0.0:
        transfer = 0.0
    elif np.sum(rest_density[chosen]) > 0:
        transfer = float(np.sum(cross.real[chosen]) / np.sum(rest_density[chosen]))
    else:
        raise ModelError("the unchopped generators are silent in the transfer band")
    _, stage_density, _ = welch(referred - transfer * rest, sample_s, segment)
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 4:
        raise ModelError(f"{chosen.sum()} bins between {band[0]} and {band[1]} Hz")
    stage_white = float(np.mean(stage_density[chosen]))
    stage_fit = fit_white_flicker(frequency, stage_density, *band)
    _, total_density, _ = welch(referred, sample_s, segment)
    return {"white": transfer ** 2 * rest_white + stage_white, "transfer": transfer,
            "stage_white": stage_white, "stage_corner": stage_fit[1] / stage_fit[0], "segments": count,
            "total_fit": fit_white_flicker(frequency, total_density, *band)}


def noise_mode(arguments, image, folder):
    params = read_params(arguments.params)
    referred, rest, _ = noise_record(arguments, image, folder, "noise.txt", arguments.seconds,
                                     NOISE_SAMPLE_US, arguments.seed)
    sample_s = NOISE_SAMPLE_US * 1e-6
    segment_s = min(NOISE_SEGMENT_S, len(referred) * sample_s / 4)
    band = (2.0 / segment_s, NOISE_BAND_HZ)
    result = noise_estimate(referred, rest, sample_s, params, segment_s, band, (band[0], NOISE_TRANSFER_HZ))
    white, flicker = result["total_fit"]
    note(f"model: {result['segments']} segments of {segment_s:g} s, stage part {band[0]:g} to {band[1]:g} Hz, "
         f"transfer of the unchopped generators {result['transfer']:.4f} up to {NOISE_TRANSFER_HZ:g} Hz")
    note(f"model: stage part {math.sqrt(result['stage_white']) * 1e9:.2f} nV/rtHz, its fitted 1/f corner "
         f"{result['stage_corner']:+.3g} Hz (noise of the fit if small)")
    note(f"model: a plain fit of the whole output over the same band gives {math.sqrt(max(white, 0)) * 1e9:.2f} "
         f"nV/rtHz and {flicker / white:+.3g} Hz of 1/f corner")
    if result["white"] <= 0:
        raise ModelError("the density is not positive")
    figure("model_white_nv", math.sqrt(result["white"]) * 1e9)


def ratio_1hz(params, gain=100):
    """Density at 1 Hz over the white level, from the parameters as the model's equations
    pass them: the unchopped generators reach the output at the input's gain, and the
    stages' flicker is chopped to 25 kHz and nulled, so only en_rest_flicker adds at 1 Hz.
    The white level is the thermal one, which the clocked noise only raises, so the ratio is
    an upper bound."""
    white = params["en_stage_white"] ** 2 + params["en_rest_white"] ** 2 + params[f"en_div_{gain}"] ** 2
    if white <= 0:
        raise ModelError("the white level of the parameters is not positive")
    return math.sqrt((white + params["en_rest_flicker"] ** 2) / white)


def ratio_mode(arguments, folder):
    figure("noise_1hz_ratio", ratio_1hz(read_params(arguments.params)))


def flicker_fit(referred, sample_s, segment_s, band):
    """White level, flicker density at 1 Hz and their ratio at 1 Hz from a fit of a + b / f."""
    frequency, density, count = welch(referred, sample_s, int(round(segment_s / sample_s)))
    white, flicker = fit_white_flicker(frequency, density, *band)
    if white <= 0 or white + flicker <= 0:
        raise ModelError(f"the fit over {band[0]:g} to {band[1]:g} Hz gives {white:.3g} + {flicker:.3g} / f")
    return {"white": white, "flicker": flicker, "ratio": math.sqrt((white + flicker) / white), "segments": count}


def flicker_mode(arguments, image, folder):
    referred, _, _ = noise_record(arguments, image, folder, "flicker.txt", arguments.flicker_seconds,
                                  FLICKER_SAMPLE_US, arguments.seed, flicker_high=arguments.flicker_high)
    result = flicker_fit(referred, FLICKER_SAMPLE_US * 1e-6, FLICKER_SEGMENT_S, FLICKER_BAND_HZ)
    note(f"model: {arguments.flicker_seconds:g} s, {result['segments']} segments of {FLICKER_SEGMENT_S:g} s, "
         f"fit over {FLICKER_BAND_HZ[0]:g} to {FLICKER_BAND_HZ[1]:g} Hz, flicker corners "
         f"{arguments.flicker_low:g} to {arguments.flicker_high:g} Hz")
    note(f"model: white {math.sqrt(result['white']) * 1e9:.2f} nV/rtHz, 1/f term at 1 Hz "
         f"{result['flicker']:+.3e} V^2/Hz")
    figure("fitted_white_nv", math.sqrt(result["white"]) * 1e9)
    figure("noise_1hz_ratio_fitted", result["ratio"])
    figure("noise_1hz_ratio", ratio_1hz(read_params(arguments.params)))


def chop_average(time, values, sample_us=1.0):
    """Means over one chop period ending at each sample's end, with those end times."""
    count = int(round(CHOP_US / sample_us))
    if len(values) < count:
        raise ModelError(f"{len(values)} samples, fewer than a chop period")
    averaged = np.convolve(values, np.ones(count) / count, mode="valid")
    return time[count - 1:] + sample_us * 1e-6, averaged


def valid_after(ends, error, band, since_s, hold_s):
    """Time from since_s until every later chop average lies within band, which must then hold
    for at least hold_s to the end of the record."""
    chosen = ends > since_s
    ends, error = ends[chosen], error[chosen]
    outside = np.nonzero(~(np.abs(error) <= band))[0]
    first = outside[-1] + 1 if outside.size else 0
    if first >= len(ends) or ends[-1] - ends[first] < hold_s:
        raise ModelError(f"the chop average does not stay within {band:.3g} for {hold_s * 1e6:g} us")
    return float(ends[first] - since_s)


def nulling_events(image, params, folder, name, **options):
    events = folder / f"converge_{name}_events.txt"
    simulate(image, params, folder / f"converge_{name}.txt", run_us=CONVERGE_RUN_US, sample_us=1, noise=0,
             events=events, **options)
    table = []
    for line in events.read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ModelError(f"{events} has a line that cannot be read")
        table.append((float(fields[0]), "ab"[int(fields[1])], float(fields[2])))
    if not table:
        raise ModelError(f"no nulling phase ended in {events}")
    return table


def converge_from_zero(image, params, folder):
    """Chop-averaged input-referred offset from both integrators at zero less that of a run that
    starts settled, each after the least reset time."""
    records = {}
    for name, start in (("reset_settled", 0), ("reset_zero", 1)):
        records[name] = simulate(image, params, folder / f"converge_{name}.txt", run_us=CONVERGE_FROM_ZERO_US,
                                 sample_us=1, noise=0, reset_us=LEAST_RESET_US, az_start=start)
    time, settled, _, trailer = records["reset_settled"]
    _, zero, _, zero_trailer = records["reset_zero"]
    ends, offset = chop_average(time, (zero - settled) / trailer["gain"])
    with open(folder / "converge_reset.txt", "w") as table:
        table.write("# end_s offset_v (chop average from zero less the settled run's, input-referred)\n")
        for end, value in zip(ends, offset):
            table.write(f"{end:.9e} {value:.6e}\n")
    converge = valid_after(ends, offset, CONVERGE_BAND_V, 0.0, 5 * CHOP_US * 1e-6)
    used = max(abs(trailer["settled_az_a"]), abs(trailer["settled_az_b"])) / trailer["az_limit"]
    reached = max(abs(zero_trailer["v_az_a"]), abs(zero_trailer["v_az_b"])) / zero_trailer["az_limit"]
    return converge, used, reached, abs(offset[0])


def converge_mode(arguments, image, folder):
    """Offset left at the end of each nulling phase, less that of a run that starts settled, and
    the time that the loops need from zero after the least reset time."""
    settled = nulling_events(image, arguments.params, folder, "settled", az_start=0)
    rows = []
    for name, options in (("zero", {"az_start": 1}), ("displaced", {"displace_uv": CONVERGE_DISPLACE_UV})):
        table = nulling_events(image, arguments.params, folder, name, **options)
        if [row[:2] for row in table] != [row[:2] for row in settled]:
            raise ModelError(f"the nulling phases of {name} and settled differ")
        rows += [(name, time, stage, residual - reference[2])
                 for (time, stage, residual), reference in zip(table, settled)]
    with open(folder / "converge.txt", "w") as table:
        table.write("# run time_s stage left_v (offset at the end of nl less that of the settled run, input-referred)\n")
        for name, time, stage, left in rows:
            table.write(f"{name} {time:.9e} {stage} {left:.6e}\n")
    displaced = [left for name, time, stage, left in rows if name == "displaced" and stage == "a"]
    ratios = [after / before for before, after in zip(displaced[1:], displaced[2:]) if before != 0]
    if len(ratios) < 3:
        raise ModelError("fewer than four nulling phases of stage a")
    converge, used, reached, first = converge_from_zero(image, arguments.params, folder)
    note(f"model: from zero after {LEAST_RESET_US:g} us of reset, the first chop average is "
         f"{first * 1e6:.3g} uV from the settled run's")
    note(f"model: the run from zero ends with null_int at {reached * 100:.1f}% of az_limit")
    figure("converge_ratio", float(np.median(ratios[:5])))
    figure("converge_release_uv", displaced[0] * 1e6)
    figure("converge_us", converge * 1e6)
    figure("az_used_pct", used * 100)


def gain_step(image, params, folder, before, after):
    time, out, _, _ = simulate(image, params, folder / f"gainstep_{before}_{after}.txt", vdiff=GAIN_STEP_INPUT,
                               run_us=GAIN_STEP_RUN_US, sample_us=1, noise=0, gain_code=gain_code(before),
                               change_code=gain_code(after), change_us=GAIN_STEP_AT_US)
    ends, averaged = chop_average(time, out - 0.2)
    final = window_mean(time, out, (GAIN_STEP_RUN_US - GAIN_STEP_FINAL_US) * 1e-6, GAIN_STEP_RUN_US * 1e-6,
                        1e-6) - 0.2
    if abs(final / (after * GAIN_STEP_INPUT) - 1) > 0.05:
        raise ModelError(f"gain {before} to {after} ends at {final:.4g} V, not near {after * GAIN_STEP_INPUT:g} V")
    return valid_after(ends, averaged - final, GAIN_STEP_BAND * abs(final), GAIN_STEP_AT_US * 1e-6,
                       CHOP_US * 1e-6), final


def gainstep_mode(arguments, image, folder):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(gain_step, image, arguments.params, folder, before, after)
                for before, after in GAIN_STEPS]
        results = [run.result() for run in runs]
    for (before, after), (settle, final) in zip(GAIN_STEPS, results):
        note(f"model: gain {before} to {after} at {GAIN_STEP_INPUT * 1e3:g} mV, out - ref ends at {final * 1e3:.4f} mV")
        figure(f"gainstep_{before}_{after}_us", settle * 1e6)


def spectrum_mode(arguments, image, folder):
    # two slow records for 0.1 to 100 Hz and one fast record above, each on its own third of
    # the generator's cycle (a 20 s record takes about a billion steps)
    third = 2 ** 32 // 3
    plans = [("spectrum_slow_1.txt", arguments.slow_seconds, 1000.0, seed_after(arguments.seed, 0), 0.1, 100.0),
             ("spectrum_slow_2.txt", arguments.slow_seconds, 1000.0, seed_after(arguments.seed, third), 0.1, 100.0),
             ("spectrum_fast.txt", arguments.fast_seconds, 5.0, seed_after(arguments.seed, 2 * third), 100.0, 25000.0)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(noise_record, arguments, image, folder, name, seconds, sample_us, seed)
                for name, seconds, sample_us, seed, _, _ in plans]
        records = [run.result() for run in runs]
    pieces = []
    for (name, seconds, sample_us, _, low, high), (referred, _, _) in zip(plans, records):
        sample_s = sample_us * 1e-6
        if high <= 100.0:
            # the whole record as one segment below 1 Hz, segments of 2 s above
            pieces.append(spectrum_piece(referred, sample_s, len(referred) * sample_s, low, 1.0))
            pieces.append(spectrum_piece(referred, sample_s, 2.0, 1.0, high))
        else:
            pieces.append(spectrum_piece(referred, sample_s, 4.0 / low, low, high))
        note(f"model: {name}, {seconds:g} s")
    write_spectrum(folder, pieces, read_params(arguments.params))


def spectrum_piece(referred, sample_s, segment_s, low, high):
    """Density of one record over [low, high) Hz from Hann segments of segment_s.

    Each sample is a mean over its period, whose sinc response and aliases cancel for a
    flat density, so a record is read only up to a tenth of its sample rate and not
    corrected.
    """
    frequency, density, count = welch(referred, sample_s, int(round(segment_s / sample_s)))
    chosen = (frequency >= max(low, 2.0 / segment_s)) & (frequency < high)
    return frequency[chosen], density[chosen], count


def band_density(pieces, low, high):
    """Mean density over [low, high) Hz, each bin weighted by its segments, and the count."""
    total = 0.0
    averages = 0
    for frequency, density, count in pieces:
        chosen = (frequency >= low) & (frequency < high)
        total += float(np.sum(density[chosen])) * count
        averages += int(chosen.sum()) * count
    return (total / averages if averages else 0.0), averages


def spectrum_bands(pieces, lowest=0.1, highest=25000.0):
    """Bands of at least a tenth of a decade, widened until they average SPECTRUM_AVERAGES
    periodogram values; rows of centre, density and averages."""
    rows = []
    low = lowest
    while low < highest:
        high = min(low * 10 ** 0.1, highest)
        density, averages = band_density(pieces, low, high)
        while averages < SPECTRUM_AVERAGES and high < highest:
            high = min(high * 10 ** 0.1, highest)
            density, averages = band_density(pieces, low, high)
        if averages:
            rows.append((math.sqrt(low * high), math.sqrt(density), averages))
        low = high
    return rows


def write_spectrum(folder, pieces, params):
    rows = spectrum_bands(pieces)
    if not rows or rows[0][0] > 0.3:
        raise ModelError("the spectrum does not reach 0.3 Hz")
    thermal = math.sqrt(params["en_stage_white"] ** 2 + params["en_rest_white"] ** 2 + params["en_div_100"] ** 2)
    with open(folder / "spectrum.txt", "w") as table:
        table.write("# frequency_hz density_v_rthz averages (input-referred, mean over bands of at least a "
                    f"tenth of a decade and {SPECTRUM_AVERAGES} periodogram values)\n")
        table.write(f"# thermal {thermal:.6e} (en_stage_white, en_rest_white and en_div_100 together)\n")
        for row in rows:
            table.write(f"{row[0]:.6e} {row[1]:.6e} {row[2]}\n")
    near_1hz, averages = band_density(pieces, 0.5, 2.0)
    white, white_averages = band_density(pieces, 100.0, 1000.0)
    if not averages or not white_averages:
        raise ModelError("the spectrum has no bins near 1 Hz or between 100 Hz and 1 kHz")
    figure("spectrum_1hz_nv", math.sqrt(near_1hz) * 1e9)
    figure("spectrum_white_nv", math.sqrt(white) * 1e9)


def transfer_run(arguments, image, folder, vdiff):
    time, out, _, _ = simulate(image, arguments.params, folder / f"transfer_{vdiff * 1e6:.0f}uv.txt",
                               vref=arguments.vref, vdiff=vdiff, run_us=GAIN_RUN_US, sample_us=1, noise=0)
    return window_mean(time, out, SETTLED_US * 1e-6, GAIN_RUN_US * 1e-6, 1e-6) - arguments.vref


def transfer_mode(arguments, image, folder):
    inputs = np.linspace(0.0, TRANSFER_FULL_SCALE, TRANSFER_STEPS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        outputs = np.array(list(pool.map(lambda vdiff: transfer_run(arguments, image, folder, vdiff), inputs)))
    slope, intercept = np.polyfit(inputs, outputs, 1)
    deviation = outputs - (slope * inputs + intercept)
    with open(folder / "transfer.txt", "w") as table:
        table.write("# input_v output_v (out - ref) deviation_v (from the best straight line, at the output)\n")
        for vdiff, output, error in zip(inputs, outputs, deviation):
            table.write(f"{vdiff:.6e} {output:.9e} {error:.6e}\n")
    figure("transfer_gain", slope)
    figure("transfer_offset_uv", intercept / slope * 1e6)
    figure("transfer_inl_ppm", np.max(np.abs(deviation)) / (slope * TRANSFER_FULL_SCALE) * 1e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["gain", "noise", "ratio", "flicker", "converge", "gainstep", "spectrum",
                                         "transfer"])
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--gain", type=int, default=100, help="gain of the gain mode")
    parser.add_argument("--seconds", type=float, default=0.5, help="noise run length")
    parser.add_argument("--flicker-seconds", type=float, default=12.0, help="flicker run length at 1 ms samples")
    parser.add_argument("--slow-seconds", type=float, default=20.0, help="each spectrum run at 1 ms samples")
    parser.add_argument("--fast-seconds", type=float, default=1.0, help="spectrum run at 5 us samples")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--flicker-low", type=float, default=1.0e-3, help="lowest flicker corner, Hz")
    parser.add_argument("--flicker-high", type=float, default=1.0e6, help="highest flicker corner of the flicker mode, Hz")
    parser.add_argument("--vref", type=float, default=0.2)
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out)
    try:
        read_params(arguments.params)
        if arguments.mode == "gain":
            gain_code(arguments.gain)
        if arguments.mode == "ratio":
            folder.mkdir(parents=True, exist_ok=True)
            ratio_mode(arguments, folder)
            return 0
        image = build(folder)
        {"gain": gain_mode, "noise": noise_mode, "flicker": flicker_mode, "converge": converge_mode,
         "gainstep": gainstep_mode, "spectrum": spectrum_mode, "transfer": transfer_mode}[arguments.mode](
            arguments, image, folder)
    except ModelError as error:
        note(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
