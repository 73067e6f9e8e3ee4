import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


params = load("model_params", ROOT / "model" / "params.py")
model = load("model_bench", ROOT / "benches" / "model.py")

PRINTED = """\
held_p = 4.901399281336e-01
fb_1 = 9.994027034325e-04
                                Constant values
                                constants  Thu Jan  1 00:00:01 UTC 1970
--------------------------------------------------------------------------------
Index   ac_frequency    mid_re          mid_im
--------------------------------------------------------------------------------
0\t1.000000000000e-06\t1.123383819287e+06\t-1.80912021646e-05\t
1\t1.000000000000e+03\t1.122894557570e+06\t-2.35857912773e+04\t
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ngspice print output

def test_printed_scalars_and_tables(tmp_path):
    vectors = params.read_printed(write(tmp_path, "a.txt", PRINTED))
    assert vectors["held_p"] == [0.4901399281336]
    assert vectors["fb_1"] == [9.994027034325e-4]
    assert vectors["ac_frequency"] == [1e-6, 1e3]
    assert vectors["mid_im"][1] == -2.35857912773e4


@pytest.mark.parametrize("text", [
    PRINTED.replace("9.994027034325e-04", "nan(ind)"),
    PRINTED + "Error: no such vector\n",
    PRINTED.replace("1\t1.000000000000e+03", "2\t1.000000000000e+03"),
])
def test_garbled_print_fails(tmp_path, text):
    with pytest.raises(params.ParameterError):
        params.read_printed(write(tmp_path, "a.txt", text))


def test_missing_output_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read_printed(tmp_path / "none.txt")
    with pytest.raises(params.ParameterError):
        params.scalar(params.read_printed(write(tmp_path, "a.txt", PRINTED)), "fb_9")


def test_non_finite_value_fails():
    with pytest.raises(params.ParameterError):
        params.scalar({"fb_1": [float("inf")]}, "fb_1")


# .noise listing

def raw_text(names, points):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def noise_raw(tmp_path, gain=100.0, broken_total=False):
    """Two points: stage thermal 3 and flicker 4 (so 5 in all), rest thermal 1 and flicker 2,
    input-referred, in nV/rtHz; flicker ten times lower at the second point."""
    device = "onoise.m.xstage_a.x0.msky130_fd_pr__pfet_01v8"
    resistor = "onoise_r.xdiv.xr_1.rbody"
    names = ["frequency", "inoise_spectrum", device, device + ".1overf", device + ".id",
             resistor, resistor + "_1overf", resistor + "_thermal", "onoise_rlink_pa",
             "onoise_rlink_pa_1overf", "onoise_rlink_pa_thermal", "onoise_spectrum"]
    points = []
    for frequency, flicker in ((1.0, 1.0), (1e4, 0.1)):
        stage = (3e-9 * gain, 4e-9 * gain * flicker)
        rest = (1e-9 * gain, 2e-9 * gain * flicker)
        total = math.sqrt(sum(value ** 2 for value in stage + rest))
        points.append([frequency, total / gain, math.hypot(*stage), stage[1], stage[0],
                       math.hypot(*rest), rest[1], rest[0], 0.0, 0.0, 0.0,
                       total * (1.1 if broken_total else 1.0)])
    return write(tmp_path, "noise.raw", raw_text(names, points))


def test_noise_split_by_instance_and_kind(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path))
    low = params.noise_split(raw, 1.0)
    assert low["stage", "thermal"] == pytest.approx(3e-9, rel=1e-9)
    assert low["stage", "flicker"] == pytest.approx(4e-9, rel=1e-9)
    assert low["rest", "thermal"] == pytest.approx(1e-9, rel=1e-9)
    assert low["rest", "flicker"] == pytest.approx(2e-9, rel=1e-9)
    assert params.noise_split(raw, 1e4)["stage", "flicker"] == pytest.approx(4e-10, rel=1e-9)


def test_noise_generators_must_add_up(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path, broken_total=True))
    with pytest.raises(params.ParameterError):
        params.noise_split(raw, 1.0)


def test_noise_needs_the_frequency(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path))
    with pytest.raises(params.ParameterError):
        params.noise_split(raw, 10.0)


def test_truncated_rawfile_fails(tmp_path):
    path = noise_raw(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(params.ParameterError):
        params.read_raw(path)


# handover charge

def test_handover_charge_beyond_steady_current(tmp_path):
    steady, pulse, width = 2e-9, 1e-6, 10e-9
    rows = []
    time = 0.0
    while time <= 12e-6 + 1e-12:
        high = 1e-6 <= time < 11e-6
        current = steady if high else 0.0
        if 1e-6 <= time < 1e-6 + width:
            current += pulse
        rows.append((time, current, 0.0, 1.8 if high else 0.0))
        time += 1e-9
    path = write(tmp_path, "handover.txt",
                 "".join(f"{t:.12e} {p:.12e} {t:.12e} {n:.12e} {t:.12e} {o:.12e}\n" for t, p, n, o in rows))
    assert params.handover_charge(path) == pytest.approx(pulse * width, rel=0.02)


# parameters from the block outputs

def block_outputs(gm_in=90e-6, gm_fb=88e-6, beta=0.01, gm_az=2.5e-6, r_out=1e9, c_m2=3e-12, c_az=15e-12,
                  tau_int=0.5e-6):
    fb = {level: gm_in * level * 1e-3 / gm_fb for level in (1, 9)}
    amplify = {
        "held_p": [0.49], "held_n": [0.49], "int_p": [0.46], "int_n": [0.46], "ref_0": [0.2],
        "fb_1": [fb[1]], "fb_9": [fb[9]], "top_1": [fb[1] / beta], "top_9": [fb[9] / beta],
        "mid_1": [-5e-5], "mid_9": [-5e-5 + 8e-3 / beta * gm_in / gm_fb / 5e4],
        "midp_1": [0.46], "midn_1": [0.46005], "ref_1": [0.2],
    }
    omega = 2 * math.pi * 1e3
    mid = 1 / complex(gm_fb * beta, omega * c_m2)
    integrator = -1 / complex(1e-12, omega * c_az) + tau_int / c_az
    integrator_dc = -1 / complex(1e-12, 2 * math.pi * 1e-6 * c_az)
    amplify["ac_frequency"] = [1e-6, 1e3, 2e3]
    amplify["mid_re"] = [1 / (gm_fb * beta), mid.real, mid.real]
    amplify["mid_im"] = [0.0, mid.imag, mid.imag]
    amplify["int_re"] = [integrator_dc.real, integrator.real, integrator.real]
    amplify["int_im"] = [integrator_dc.imag, integrator.imag, integrator.imag]

    stage = {}
    for level in (1, 9):
        for name, feedback in (("low", fb[1]), ("high", fb[9])):
            stage[f"input_{level}_{name}"] = [level * 1e-3]
            stage[f"feedback_{level}_{name}"] = [feedback]
            stage[f"current_{level}_{name}"] = [gm_in * level * 1e-3 - gm_fb * feedback]
    # pairs bent by x + q x^2 - c x^3 about their slope at zero
    for index in range(params.SWEEP_POINTS):
        x = 1e-3 * (2 * index - 10)
        stage[f"sweep_input_{index}"] = [x]
        stage[f"sweep_input_current_{index}"] = [gm_in * (x + 2e-8 * x * x - 20.0 * x ** 3)]
        stage[f"sweep_feedback_{index}"] = [x]
        stage[f"sweep_feedback_current_{index}"] = [-gm_fb * (x + 1.3e-3 * x * x - 24.0 * x ** 3) + 1e-13]
    raw_offset = 20e-6
    for step, (gates, ground) in enumerate(((0.0, -5e-5), (1e-3, -5e-5), (-1e-3, -5e-5), (0.0, 1.95e-3))):
        stage[f"gates_{step}"] = [gates]
        stage[f"ground_{step}"] = [ground]
        stage[f"current_{step}"] = [gm_in * raw_offset + gm_az * gates - ground / r_out]
    return amplify, stage


def noise_vectors(tmp_path):
    return params.read_raw(noise_raw(tmp_path))


def test_parameters_from_known_blocks(tmp_path):
    amplify, stage = block_outputs()
    values, checks = params.parameters(amplify, stage, noise_vectors(tmp_path), 1e-16)
    assert values["gm_in"] == pytest.approx(90e-6, rel=1e-9)
    assert values["gm_fb"] == pytest.approx(88e-6, rel=1e-9)
    assert values["beta"] == pytest.approx(0.01, rel=1e-9)
    assert values["gm_az"] == pytest.approx(2.5e-6, rel=1e-9)
    assert values["r_out"] == pytest.approx(1e9, rel=1e-6)
    assert values["vos_stage"] == pytest.approx(20e-6 + 5e-5 / (1e9 * 90e-6), rel=1e-6)
    assert values["c_m2"] == pytest.approx(3e-12, rel=1e-6)
    assert values["c_az"] == pytest.approx(15e-12, rel=1e-3)
    assert values["z_int"] == pytest.approx(1e12, rel=1e-3)
    assert values["z_mid"] == pytest.approx(5e4 * 1e9, rel=1e-6)
    assert values["vos_mid"] == -5e-5
    assert values["q_handover"] == 1e-16
    assert values["en_stage_white"] == pytest.approx(3e-9, rel=1e-9)
    assert values["en_rest_flicker"] == pytest.approx(2e-9, rel=1e-9)
    assert checks["gm_in / (gm_fb beta)"] == pytest.approx(90 / 88 * 100, rel=1e-9)
    assert values["cubic_in"] == pytest.approx(20.0, rel=1e-6)
    assert values["cubic_fb"] == pytest.approx(24.0, rel=1e-6)
    assert values["quadratic_fb"] == pytest.approx(1.3e-3, rel=1e-4)
    assert abs(values["quadratic_in"]) < 1e-6
    assert values["tau_int"] == pytest.approx(0.5e-6, rel=1e-3)
    assert set(values) == set(params.NAMES)


def test_swapped_sign_fails(tmp_path):
    amplify, stage = block_outputs()
    for key in [key for key in stage if key.startswith("current_")]:
        stage[key] = [-stage[key][0]]
    with pytest.raises(params.ParameterError):
        params.parameters(amplify, stage, noise_vectors(tmp_path), 0.0)


def test_integrator_polarity_is_checked(tmp_path):
    amplify, stage = block_outputs()
    amplify["int_im"] = [-value for value in amplify["int_im"]]
    with pytest.raises(params.ParameterError):
        params.parameters(amplify, stage, noise_vectors(tmp_path), 0.0)


def test_missing_block_value_fails(tmp_path):
    amplify, stage = block_outputs()
    del stage["current_9_high"]
    with pytest.raises(params.ParameterError):
        params.parameters(amplify, stage, noise_vectors(tmp_path), 0.0)


def test_curvature_of_a_known_pair():
    inputs = [1e-3 * (2 * index - 10) for index in range(11)]
    quadratic, cubic, residual = params.curvature(inputs, [5e-5 * (x - 0.01 * x * x - 30.0 * x ** 3) for x in inputs])
    assert quadratic == pytest.approx(-0.01, rel=1e-6)
    assert cubic == pytest.approx(30.0, rel=1e-6)
    assert residual < 1e-9
    # an expanding pair reads as a negative cubic, and a fifth order shows in the residual
    _, cubic, residual = params.curvature(inputs, [5e-5 * (x + 30.0 * x ** 3 + 1e5 * x ** 5) for x in inputs])
    assert cubic < -30.0
    assert residual > 1e-6


def test_curvature_needs_enough_points():
    with pytest.raises(params.ParameterError):
        params.curvature([0.0, 1e-3, 2e-3, 3e-3, 4e-3], [0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(params.ParameterError):
        params.curvature([1e-3] * 8, [1.0] * 8)


def test_parameter_file_lists_every_name(tmp_path):
    amplify, stage = block_outputs()
    values, _ = params.parameters(amplify, stage, noise_vectors(tmp_path), 0.0)
    path = tmp_path / "params.txt"
    params.write_parameters(path, values, ["corner tt"])
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [fields[0] for fields in lines] == params.NAMES
    assert all(math.isfinite(float(fields[1])) for fields in lines)


# the command bench's arithmetic

def test_transistor_gain_and_match():
    gain = model.closed_loop_gain(0.1, 0.9)
    assert gain == pytest.approx(100.0)
    assert model.match_pct(100.1, gain) == pytest.approx(0.1)
    assert model.match_pct(99.9, gain) == pytest.approx(0.1)
    assert model.match_pct(200.0, gain) == pytest.approx(100.0)
    with pytest.raises(model.BenchError):
        model.match_pct(100.0, 0.0)


def test_figures_of_a_command():
    text = "model_gain = 99.9\nmodel_tolerance_mv = 3.4\n"
    assert model.figures(text, ["model_gain"], "run") == {"model_gain": 99.9}
    with pytest.raises(model.BenchError):
        model.figures(text, ["noise_1hz_ratio"], "run")
    with pytest.raises(model.BenchError):
        model.figures(text + "model_gain = 99.8\n", ["model_gain"], "run")
    with pytest.raises(model.BenchError):
        model.figures("model_gain = nan\n", ["model_gain"], "run")
    with pytest.raises(model.BenchError):
        model.figures("model_gain = ninety\n", ["model_gain"], "run")
