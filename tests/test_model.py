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
            handle.write("# gain 1.002e+02\n# tolerance 1.0e-03\n# end\n")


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
    params = {"en_rest_white": 20e-9, "en_rest_flicker": 30e-9}
    rest = white_noise(params["en_rest_white"] ** 2, sample_s, count, seed=3) \
        + flicker_noise(params["en_rest_flicker"] ** 2, sample_s, count, seed=4)
    stage = white_noise((40e-9) ** 2, sample_s, count, seed=5)
    result = run.noise_estimate(rest + stage, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert result["transfer"] == pytest.approx(1.0, abs=0.06)
    assert result["stage_white"] == pytest.approx(1.6e-15, rel=0.05)
    expected = math.sqrt((4e-16 + 9e-16 + 1.6e-15) / (4e-16 + 1.6e-15))
    assert math.sqrt(result["at_1hz"] / result["white"]) == pytest.approx(expected, rel=0.02)

    # a sign turned round shows in the transfer, twice the rest in the stage part
    turned = run.noise_estimate(stage - rest, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert turned["transfer"] == pytest.approx(-1.0, abs=0.06)
    doubled = run.noise_estimate(2 * rest + stage, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    assert doubled["transfer"] == pytest.approx(2.0, abs=0.06)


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
    assert run.read_params(CASES / "equations.txt")["gm_az"] == 3.0e-6
    (tmp_path / "short.txt").write_text(text.replace("gm_az 3.0e-6\n", ""))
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


def test_noise_estimate_sees_flicker_left_in_the_stages():
    # a chopper that failed would leave the stage's flicker in the output
    sample_s = 20e-6
    count = 100_000
    params = {"en_rest_white": 20e-9, "en_rest_flicker": 0.0}
    rest = white_noise(params["en_rest_white"] ** 2, sample_s, count, seed=3)
    stage = white_noise((40e-9) ** 2, sample_s, count, seed=5) + flicker_noise(1.6e-14, sample_s, count, seed=6)
    result = run.noise_estimate(rest + stage, rest, sample_s, params, 0.1, (20, 1000), (20, 5000))
    # 1/f over 4 to 10 Hz averages to about 0.16 of its value at 1 Hz
    expected = 1.6e-15 + 1.6e-14 * np.mean(1 / np.arange(4.0, 10.5, 2.0))
    assert result["stage_low"] == pytest.approx(expected, rel=0.35)
    assert math.sqrt(result["at_1hz"] / result["white"]) > 1.25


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
