"""Known answers for the real-number model's measurements and for its equations."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_core"
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402



TRAILER = ("# gain 1.002e+02\n# tolerance 1.0e-03\n# az_limit 0.2\n# v_az_a 0.01\n# v_az_b -0.01\n"
           "# settled_az_a 0.01\n# settled_az_b -0.01\n# end\n")


def write_params(tmp_path, name="params.txt", source="equations.txt", **values):
    text = (CASES / source).read_text()
    for key, value in values.items():
        lines = [line for line in text.splitlines() if line.split()[:1] == [key]]
        assert len(lines) == 1, key
        text = text.replace(lines[0] + "\n", f"{key} {value}\n")
    path = tmp_path / name
    path.write_text(text)
    return path


def white_noise(density, sample_s, count, seed=1):
    """Samples whose one-sided density is density (unit^2/Hz)."""
    return np.random.default_rng(seed).normal(size=count) * math.sqrt(density / (2 * sample_s))


def flicker_noise(density_1hz, sample_s, count, seed=2):
    """Samples with one-sided density density_1hz / f, shaped in the frequency domain."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).normal(size=count))
    frequency = np.fft.rfftfreq(count, sample_s)
    spectrum[1:] /= np.sqrt(frequency[1:])
    spectrum[0] = 0.0
    return np.fft.irfft(spectrum, count) * math.sqrt(density_1hz / (2 * sample_s))


def write_run(path, rows, trailer=True):
    with open(path, "w") as handle:
        handle.write("# time_s out_v rest_v\n")
        for row in rows:
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
        if trailer:
            handle.write(TRAILER)


# spectra

def test_icarus_is_there():
    assert shutil.which("iverilog") and shutil.which("vvp"), "the model's tests need Icarus Verilog"


def test_white_noise_gives_its_density():
    sample_s = 20e-6
    signal = white_noise(4e-16, sample_s, 200_000)
    frequency, density, _ = run.welch(signal, sample_s, 5000)
    band = (frequency >= 20) & (frequency <= 5000)
    assert np.mean(density[band]) == pytest.approx(4e-16, rel=0.03)


def test_sine_power_lands_in_its_bins():
    sample_s = 20e-6
    time = np.arange(100_000) * sample_s
    signal = 3e-6 * np.sin(2 * math.pi * 1000.0 * time)
    frequency, density, _ = run.welch(signal, sample_s, 5000)
    near = (frequency > 950) & (frequency < 1050)
    power = np.sum(density[near]) * (frequency[1] - frequency[0])
    assert power == pytest.approx((3e-6) ** 2 / 2, rel=0.01)


def test_fit_separates_white_and_flicker():
    sample_s = 20e-6
    count = 500_000
    signal = white_noise(1e-15, sample_s, count) + flicker_noise(2e-13, sample_s, count)
    frequency, density, _ = run.welch(signal, sample_s, 50_000)
    white, flicker = run.fit_white_flicker(frequency, density, 2.0, 2000.0)
    assert white == pytest.approx(1e-15, rel=0.1)
    assert flicker == pytest.approx(2e-13, rel=0.1)
    # the 1/f corner at 200 Hz, so about 15 at 1 Hz
    assert math.sqrt((white + flicker) / white) == pytest.approx(math.sqrt(201), rel=0.1)


def test_noise_estimate_adds_the_unchopped_part_at_its_transfer():
    sample_s = 20e-6
    count = 100_000
    params = {"en_rest_white": 20e-9, "en_rest_flicker": 30e-9, "en_div_100": 10e-9, "en_div_10": 1e-6}
    rest = white_noise(5e-16, sample_s, count, seed=3) + flicker_noise(9e-16, sample_s, count, seed=4)
    stage = white_noise((40e-9) ** 2, sample_s, count, seed=5)
    result = run.noise_estimate(rest + stage, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert result["transfer"] == pytest.approx(1.0, abs=0.06)
    assert result["stage_white"] == pytest.approx(1.6e-15, rel=0.05)
    # the divider at gain 100 counts, the one at gain 10 does not
    assert result["white"] == pytest.approx(5e-16 + 1.6e-15, rel=0.05)

    # a sign turned round shows in the transfer, twice the rest in the stage part
    turned = run.noise_estimate(stage - rest, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert turned["transfer"] == pytest.approx(-1.0, abs=0.06)
    doubled = run.noise_estimate(2 * rest + stage, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert doubled["transfer"] == pytest.approx(2.0, abs=0.06)


def test_flicker_fit_reads_the_density_at_1hz():
    # white 1e-15 and 1/f of 2e-15 at 1 Hz, at 1 ms samples as the flicker mode takes them
    sample_s = 1e-3
    count = 240_000
    signal = white_noise(1e-15, sample_s, count, seed=7) + flicker_noise(2e-15, sample_s, count, seed=8)
    result = run.flicker_fit(signal, sample_s, 4.0, (0.5, 10.0))
    assert result["ratio"] == pytest.approx(math.sqrt(3.0), rel=0.05)
    white = run.flicker_fit(white_noise(1e-15, sample_s, count, seed=9), sample_s, 4.0, (0.5, 10.0))
    assert white["ratio"] == pytest.approx(1.0, abs=0.05)


def test_flicker_fit_refuses_a_record_without_white():
    # a random walk falls as 1/f^2, which a + b / f can follow only with a below zero
    sample_s = 1e-3
    signal = np.cumsum(white_noise(1e-15, sample_s, 240_000, seed=11))
    with pytest.raises(run.ModelError):
        run.flicker_fit(signal, sample_s, 4.0, (0.5, 10.0))


def test_ratio_comes_from_the_parameters_at_gain_100():
    params = {"en_stage_white": 30e-9, "en_rest_white": 0.0, "en_div_100": 40e-9, "en_div_10": 1e-6,
              "en_rest_flicker": 50e-9, "en_stage_flicker": 1e-3}
    # white 25e-16, flicker 25e-16 at 1 Hz; the stage flicker is chopped
    assert run.ratio_1hz(params) == pytest.approx(math.sqrt(2.0), rel=1e-12)
    params["en_rest_flicker"] = 0.0
    assert run.ratio_1hz(params) == 1.0
    with pytest.raises(run.ModelError):
        run.ratio_1hz({**params, "en_stage_white": 0.0, "en_div_100": 0.0})


def test_chop_average_and_valid_after_on_an_exponential():
    time = np.arange(1000) * 1e-6
    tau = 20e-6
    # each sample the mean of the exponential over its own microsecond, as the bench writes it
    error = 100e-6 * tau / 1e-6 * (np.exp(-time / tau) - np.exp(-(time + 1e-6) / tau))
    ends, averaged = run.chop_average(time, error)
    assert averaged[0] == pytest.approx(100e-6 * tau / 40e-6 * (1 - math.exp(-2.0)), rel=1e-9)
    expected = tau * math.log(100.0 * tau / 40e-6 * (math.exp(2.0) - 1))
    assert run.valid_after(ends, averaged, 1e-6, 0.0, 200e-6) == pytest.approx(expected, abs=1.5e-6)
    # a sign turned round settles the same, a record that never settles fails
    assert run.valid_after(ends, -averaged, 1e-6, 0.0, 200e-6) == pytest.approx(expected, abs=1.5e-6)
    with pytest.raises(run.ModelError):
        run.valid_after(ends, averaged + 2e-6, 1e-6, 0.0, 200e-6)
    with pytest.raises(run.ModelError):
        run.valid_after(ends, averaged, 1e-6, 0.0, 900e-6)
    with pytest.raises(run.ModelError):
        run.chop_average(time[:20], error[:20])


def test_welch_refuses_a_record_shorter_than_a_segment():
    with pytest.raises(run.ModelError):
        run.welch(np.zeros(100), 1e-6, 1000)


# records

def test_window_mean_over_whole_samples():
    time = np.arange(120) * 1e-6
    values = time * 1e3
    # samples starting at 40 .. 119 us, each the mean over its own microsecond
    assert run.window_mean(time, values, 40e-6, 120e-6, 1e-6) == pytest.approx(0.0795, rel=1e-12)


def test_window_mean_refuses_a_short_record():
    time = np.arange(100) * 1e-6
    with pytest.raises(run.ModelError):
        run.window_mean(time, time, 40e-6, 120e-6, 1e-6)


def test_load_reads_rows_and_trailer(tmp_path):
    write_run(tmp_path / "run.txt", [(0.0, 0.3, 1e-9), (1e-6, 0.31, -1e-9)])
    time, out, rest, trailer = run.load(tmp_path / "run.txt")
    assert list(out) == [0.3, 0.31]
    assert trailer["gain"] == pytest.approx(100.2)


def test_load_refuses_a_run_that_stops_early(tmp_path):
    write_run(tmp_path / "run.txt", [(0.0, 0.3, 0.0)], trailer=False)
    with pytest.raises(run.ModelError):
        run.load(tmp_path / "run.txt")


@pytest.mark.parametrize("row", ["0.0 0.3", "0.0 0.3 x", "0.0 nan 0.0"])
def test_load_refuses_a_garbled_row(tmp_path, row):
    (tmp_path / "run.txt").write_text(f"{row}\n# gain 100\n# tolerance 1e-3\n# end\n")
    with pytest.raises(run.ModelError):
        run.load(tmp_path / "run.txt")


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(run.ModelError):
        run.load(tmp_path / "absent.txt")


def test_params_need_every_name(tmp_path):
    text = (CASES / "equations.txt").read_text()
    values = run.read_params(CASES / "equations.txt")
    assert values["gm_az"] == 3.0e-6
    assert values["beta_1000"] == 1.0e-3 and values["vos_stage_b"] == -1.0e-3
    for name in ("az_limit", "beta_20", "en_div_500", "vos_int_b", "sample"):
        (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines()
                                                     if line.split()[:1] != [name]) + "\n")
        with pytest.raises(run.ModelError):
            run.read_params(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("gm_az 3.0e-6", "gm_az 3.0e-6 S"))
    with pytest.raises(run.ModelError):
        run.read_params(tmp_path / "garbled.txt")


# the model itself, on the round values of tests/cases/model_core/equations.txt

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return run.build(tmp_path_factory.mktemp("model"))


def model_mean(image, folder, params, vdiff, **options):
    time, out, _, trailer = run.simulate(image, params, folder / f"run_{vdiff:g}.txt", vdiff=vdiff,
                                         run_us=120, sample_us=1, noise=0, **options)
    return run.window_mean(time, out, 40e-6, 120e-6, 1e-6) - 0.2, trailer


def test_model_gain_is_gm_in_over_gm_fb_beta(image, tmp_path):
    low, _ = model_mean(image, tmp_path, CASES / "equations.txt", 1e-3)
    high, trailer = model_mean(image, tmp_path, CASES / "equations.txt", 9e-3)
    assert (high - low) / 8e-3 == pytest.approx(100.25, rel=1e-6)
    assert trailer["gain"] == pytest.approx(100.25, rel=1e-9)
    # the raw offset is nulled, so the output is the input times the gain
    assert low == pytest.approx(0.10025, rel=1e-6)


@pytest.mark.parametrize("tau_int", [0.0, 1.0e-6])
def test_nulling_loop_decays_with_c_az_over_gm_az_over_the_nl_duty(image, tmp_path, tau_int):
    params = tmp_path / "params.txt"
    params.write_text((CASES / "equations.txt").read_text().replace("tau_int 0.0", f"tau_int {tau_int}"))
    events = tmp_path / "events.txt"
    run.simulate(image, params, tmp_path / "converge.txt", run_us=120, sample_us=1, noise=0,
                 az_start=1, events=events)
    rows = [line.split() for line in events.read_text().splitlines() if not line.startswith("#")]
    left = [float(row[2]) - float(row[3]) for row in rows if row[1] == "0" and float(row[0]) > 1e-6]
    ratios = [after / before for before, after in zip(left, left[1:])]
    # nl holds for 26.5 of the 64 clocks of each 20 us period, after a half clock whose
    # floating charge it takes at its start; while nl is closed the feed-forward of C_AZ
    # shortens the time constant c_az / gm_az by tau_int
    tau = 1.5e-11 / 3.0e-6
    expected = math.exp(-0.5 * 312.5e-9 / tau - 26.5 * 312.5e-9 / (tau - tau_int))
    for ratio in ratios[:4]:
        assert ratio == pytest.approx(expected, rel=2e-3)


def test_model_stops_on_a_missing_or_garbled_parameter(image, tmp_path):
    text = (CASES / "equations.txt").read_text()
    for name, content in (("missing", text.replace("c_az 1.5e-11\n", "")),
                          ("garbled", text.replace("c_az 1.5e-11", "c_az 1.5e-11 F")),
                          ("infinite", text.replace("c_az 1.5e-11", "c_az 1e999")),
                          ("feedforward", text.replace("tau_int 0.0", "tau_int 5e-6"))):
        (tmp_path / f"{name}.txt").write_text(content)
        with pytest.raises(run.ModelError):
            run.simulate(image, tmp_path / f"{name}.txt", tmp_path / f"{name}_run.txt", run_us=10, sample_us=1)
    with pytest.raises(run.ModelError):
        run.simulate(image, tmp_path / "absent.txt", tmp_path / "absent_run.txt", run_us=10, sample_us=1)


@pytest.mark.parametrize("length_ns, gap_ns", [(10_000.0, 0.0), (8_281.25, 11_718.75)])
def test_noise_generator_density(tmp_path, length_ns, gap_ns):
    image = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "noise_tb.sv"),
                    str(ROOT / "model" / "yarrow_cfia.sv")], check=True)
    count = 8000

    # white: the mean of a window of length T has variance S / (2 T)
    subprocess.run(["vvp", "-n", str(image), f"+out={tmp_path / 'white.txt'}", "+white=1e-14",
                    f"+length_ns={length_ns}", f"+gap_ns={gap_ns}", f"+count={count}"], check=True,
                   capture_output=True)
    means = np.loadtxt(tmp_path / "white.txt")
    assert len(means) == count
    assert np.var(means) == pytest.approx(1e-14 / (2 * length_ns * 1e-9), rel=0.08)

    # flicker: with windows back to back the means sample K / f, so the periodogram of
    # the means (up to the sinc of the window) reads K / f
    subprocess.run(["vvp", "-n", str(image), f"+out={tmp_path / 'flicker.txt'}", "+flicker=1e-12",
                    f"+length_ns={length_ns}", f"+gap_ns={gap_ns}", f"+count={count}"], check=True,
                   capture_output=True)
    means = np.loadtxt(tmp_path / "flicker.txt")
    period_s = (length_ns + gap_ns) * 1e-9
    frequency, density, _ = run.welch(means, period_s, 800)
    # well below the sample rate, where aliases of the skipped gaps stay small
    band = (frequency >= 2 / (800 * period_s)) & (frequency <= 0.03 / period_s)
    ratio = density[band] * frequency[band] / 1e-12
    response = np.sinc(frequency[band] * length_ns * 1e-9) ** 2
    assert np.mean(ratio / response) == pytest.approx(1.0, rel=0.15)


def test_seed_after_follows_the_generator():
    state = 12345
    for _ in range(1000):
        state = (69069 * state + 1) % 2 ** 32
    assert run.seed_after(12345, 1000) % 2 ** 32 == state
    # the whole cycle comes back to the start
    assert run.seed_after(12345, 2 ** 32) == 12345


# curvature of the pairs

def curved(tmp_path, **values):
    text = (CASES / "equations.txt").read_text()
    for name, value in values.items():
        text = text.replace(f"{name} 0.0\n", f"{name} {value}\n")
    path = tmp_path / "curved.txt"
    path.write_text(text)
    return path


def static_transfer(inputs, cubic_in, cubic_fb, quadratic_fb=0.0, signs=(1.0, -1.0)):
    """Balance gm_in f_in(s x) = s gm_fb f_fb(u) of equations.txt, where g_fb's even part
    follows the feedback before the chopper, averaged over the chopper signs, solved by
    bisection and independent of the model's own steps."""
    gm_in, gm_fb, beta = 1.0e-4, 0.9975062344e-4, 0.01
    ends = (1e-3, 9e-3)

    def bend(x, quadratic, cubic):
        return x + quadratic * x * x - cubic * x ** 3

    def scale(quadratic, cubic, low, high):
        return (bend(high, quadratic, cubic) - bend(low, quadratic, cubic)) / (high - low)

    def solve(x, sign, scale_fb):
        target = sign * gm_in * bend(sign * x, 0.0, cubic_in) / scale(0.0, cubic_in, *ends)
        low, high = -0.1, 0.1
        for _ in range(200):
            middle = (low + high) / 2
            if gm_fb * bend(middle, quadratic_fb, cubic_fb) / scale_fb > target:
                high = middle
            else:
                low = middle
        return (low + high) / 2 / beta

    scale_fb = 1.0
    for _ in range(6):
        scale_fb = scale(quadratic_fb, cubic_fb, *(beta * solve(x, 1.0, scale_fb) for x in ends))
    return np.array([np.mean([solve(x, sign, scale_fb) for sign in signs]) for x in inputs])


def inl_ppm(inputs, outputs):
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return np.max(np.abs(outputs - slope * inputs - intercept)) / (slope * inputs[-1]) * 1e6


def test_cubic_curvature_gives_the_balance_inl(image, tmp_path):
    params = curved(tmp_path, cubic_in=30.0, cubic_fb=20.0)
    inputs = np.linspace(0.0, 10e-3, 21)
    outputs = np.array([model_mean(image, tmp_path, params, vdiff)[0] for vdiff in inputs])
    expected = inl_ppm(inputs, static_transfer(inputs, 30.0, 20.0))
    # x^3 against its best line over the range leaves about 0.3 of (c_in - c_fb) x^2
    assert 250 < expected < 350
    assert inl_ppm(inputs, outputs) == pytest.approx(expected, rel=0.01)
    # the secant over 1 and 9 mV stays gm_in / (gm_fb beta)
    assert (outputs[18] - outputs[2]) / 8e-3 == pytest.approx(100.25, rel=1e-6)


def test_even_curvature_of_g_fb_stays_through_the_chopper(image, tmp_path):
    # it comes from g_fb's common mode, which rides on fb on both sides of the chopper
    params = curved(tmp_path, quadratic_fb=0.05)
    inputs = np.linspace(0.0, 10e-3, 11)
    outputs = np.array([model_mean(image, tmp_path, params, vdiff)[0] for vdiff in inputs])
    expected = inl_ppm(inputs, static_transfer(inputs, 0.0, 0.0, 0.05, signs=(1.0,)))
    assert expected > 50
    assert inl_ppm(inputs, outputs) == pytest.approx(expected, rel=0.01)
    assert (outputs[9] - outputs[1]) / 8e-3 == pytest.approx(100.25, rel=1e-6)


# taps, raw offsets, nulling range and the long records, on the same round values

@pytest.mark.parametrize("gain", [10, 1000])
def test_each_tap_gives_its_gain_less_the_loop_gain_error(image, tmp_path, gain):
    # a finite z_mid makes the loop-gain error 0.1% at gain 1000
    params = write_params(tmp_path, z_mid="1.0e10")
    value, _, _ = run.closed_loop_gain(image, params, tmp_path, gain)
    loop_gain = 0.9975062344e-4 / gain * 1.0e10
    assert value == pytest.approx(1.0e-4 / (0.9975062344e-4 / gain) * loop_gain / (1 + loop_gain), rel=2e-6)


def tap_bench(tmp_path, params):
    image = tmp_path / "tap.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "tap_tb.sv"),
                    str(ROOT / "model" / "yarrow_cfia.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("FATAL"):
            values[fields[0]] = float(fields[1])
    return values, result


def test_no_tap_line_holds_the_feedback_and_two_stop_the_model(tmp_path):
    values, result = tap_bench(tmp_path, CASES / "equations.txt")
    assert values["settled_100"] == pytest.approx(100.25e-3, rel=1e-9)
    # with fb floating the output holds, then integrates gm_in times the new input over c_m2
    assert values["open"] == pytest.approx(values["settled_100"], abs=1e-12)
    assert values["open_moved"] - values["open"] == pytest.approx(1e-4 * 1e-3 * 5e-6 / 3e-12, rel=1e-6)
    assert values["settled_1000"] == pytest.approx(1.0025, rel=1e-5)
    assert "after_two" not in values
    assert "FATAL" in result.stdout + result.stderr and "high together" in result.stdout + result.stderr


def settled_run(image, tmp_path, params, name="settled.txt", **options):
    events = tmp_path / f"{name}.events"
    _, _, _, trailer = run.simulate(image, params, tmp_path / name, run_us=100, sample_us=1, noise=0,
                                    events=events, **options)
    rows = [line.split() for line in events.read_text().splitlines() if not line.startswith("#")]
    return trailer, [(float(row[0]), int(row[1]), float(row[2])) for row in rows]


def test_each_stage_nulls_its_own_offsets(image, tmp_path):
    params = write_params(tmp_path, vos_int_b="0.1")
    trailer, _ = settled_run(image, tmp_path, params)
    # v_az = -(gm_in vos_stage - vos_int / r_out) / gm_az
    assert trailer["settled_az_a"] == pytest.approx(-1e-4 * 2e-3 / 3e-6, rel=1e-9)
    assert trailer["settled_az_b"] == pytest.approx((1e-4 * 1e-3 + 0.1 / 1e8) / 3e-6, rel=1e-9)
    # from zero, each stage's first residual carries its own raw offset alone
    _, events = settled_run(image, tmp_path, CASES / "equations.txt", "zero.txt", az_start=1)
    first = {stage: residual for _, stage, residual in reversed(events)}
    assert first[0] > 0 and first[1] < 0
    doubled = write_params(tmp_path, "doubled.txt", vos_stage_b="-2.0e-3")
    _, events = settled_run(image, tmp_path, doubled, "doubled.txt", az_start=1)
    again = {stage: residual for _, stage, residual in reversed(events)}
    assert again[0] == pytest.approx(first[0], rel=1e-9)
    assert again[1] == pytest.approx(2 * first[1], rel=1e-9)


@pytest.mark.parametrize("offsets", [("2.0e-3", "-1.0e-3"), ("-1.0e-3", "2.0e-3")])
def test_nulling_stops_at_az_limit(image, tmp_path, offsets):
    # 2 mV needs 66.7 mV of v_az, 1 mV needs 33.3 mV, and the limit is 50 mV
    params = write_params(tmp_path, az_limit="0.05", vos_stage_a=offsets[0], vos_stage_b=offsets[1])
    trailer, events = settled_run(image, tmp_path, params, az_start=1)
    clipped = "a" if offsets[0] == "2.0e-3" else "b"
    free = "b" if clipped == "a" else "a"
    assert abs(trailer[f"settled_az_{clipped}"]) == pytest.approx(0.05, rel=1e-12)
    assert abs(trailer[f"settled_az_{free}"]) == pytest.approx(1e-4 * 1e-3 / 3e-6, rel=1e-9)
    left = [residual for _, stage, residual in events if "ab"[stage] == clipped][-1]
    assert left == pytest.approx(2e-3 - 0.05 * 3e-6 / 1e-4, rel=1e-6)
    _, used, reached, _ = run.converge_from_zero(image, params, tmp_path)
    assert used == pytest.approx(1.0, rel=1e-12)
    assert reached == pytest.approx(1.0, rel=1e-12)


def test_converge_from_zero_follows_the_nulling_time_constant(image, tmp_path):
    # c_az / gm_az = 20 us, and each 20 us period closes nl for 27 half clocks' worth of
    # 312.5 ns, as in the nulling test above; the chop turns the sign every 20 us
    params = write_params(tmp_path, c_az="6.0e-11")
    converge, used, _, _ = run.converge_from_zero(image, params, tmp_path)
    table = np.loadtxt(tmp_path / "converge_reset.txt")
    ends, offset = table[:, 0], table[:, 1]
    ratio = math.exp(-27 * 312.5e-9 / 20e-6)
    pick = np.argmax(np.abs(offset[100:120])) + 100
    assert offset[pick + 20] / offset[pick] == pytest.approx(-ratio, rel=2e-3)
    # where the decay from that chop average reaches 1 uV, to within a period
    expected = ends[pick] + 20e-6 * math.log(abs(offset[pick]) / 1e-6) / math.log(1 / ratio)
    assert expected - 20e-6 <= converge <= expected + 1e-6
    assert used == pytest.approx(2e-3 * 1e-4 / 3e-6 / 0.5, rel=1e-9)


def test_gain_change_settles_with_the_main_loop(image, tmp_path):
    settle, final = run.gain_step(image, CASES / "equations.txt", tmp_path, 100, 1000)
    assert final == pytest.approx(1002.5 * 0.5e-3, rel=1e-5)
    # c_m2 / (gm_fb beta_1000) = 30.08 us, the chop average of 0.9 of the final value in
    # exponential decay falls to 1% of it
    tau = 3e-12 / (0.9975062344e-4 * 1e-3)
    expected = tau * math.log(0.9 * 100 * tau / 40e-6 * (math.exp(40e-6 / tau) - 1))
    assert settle == pytest.approx(expected, rel=0.05)


def test_known_flicker_reads_back(image, tmp_path):
    # unchopped flicker of 9e-12 V^2/Hz at 1 Hz passes; as much in the stage is chopped away
    time, out, _, trailer = run.simulate(image, CASES / "flicker.txt", tmp_path / "flicker.txt", run_us=500_000,
                                         sample_us=20, noise=1, seed=1, flicker_low=1.0)
    referred = (out[time >= 1e-3] - 0.2) / trailer["gain"]
    result = run.flicker_fit(referred, 20e-6, 0.02, (100.0, 5000.0))
    assert result["flicker"] == pytest.approx(9e-12, rel=0.1)


def test_modes_fail_on_a_missing_or_garbled_parameter_file(tmp_path):
    (tmp_path / "garbled.txt").write_text((CASES / "equations.txt").read_text().replace("az_limit 0.5", "az_limit"))
    for params in (tmp_path / "absent.txt", tmp_path / "garbled.txt"):
        for mode in ("ratio", "gain"):
            result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), mode, "--params", str(params),
                                     "--out", str(tmp_path / mode)], capture_output=True, text=True)
            assert result.returncode != 0 and "=" not in result.stdout
