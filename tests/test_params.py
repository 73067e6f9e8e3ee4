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
    device = "onoise.m.xstage.x0.msky130_fd_pr__pfet_01v8"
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
    low = params.noise_split(raw, 1.0, "xstage")
    assert low["inside", "thermal"] == pytest.approx(3e-9, rel=1e-9)
    assert low["inside", "flicker"] == pytest.approx(4e-9, rel=1e-9)
    assert low["outside", "thermal"] == pytest.approx(1e-9, rel=1e-9)
    assert low["outside", "flicker"] == pytest.approx(2e-9, rel=1e-9)
    assert params.noise_split(raw, 1e4, "xstage")["inside", "flicker"] == pytest.approx(4e-10, rel=1e-9)


def test_noise_generators_must_add_up(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path, broken_total=True))
    with pytest.raises(params.ParameterError):
        params.noise_split(raw, 1.0, "xstage")


def test_noise_needs_the_frequency(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path))
    with pytest.raises(params.ParameterError):
        params.noise_split(raw, 10.0, "xstage")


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


# block outputs with known answers

def divider_printed(betas=None, noise=1e-8):
    betas = betas or {gain: 1 / gain for gain in params.GAINS}
    printed = {}
    for gain, beta in betas.items():
        for level in (1, 9):
            printed[f"top_{gain}_{level}"] = [0.1 * level]
            printed[f"fb_{gain}_{level}"] = [0.1 * level * beta + 2e-7]
        printed[f"noise_{gain}"] = [noise * math.sqrt(100 / gain)]
    return printed


def test_divider_ratio_and_noise():
    beta, noise = params.divider_values(divider_printed())
    assert beta[10] == pytest.approx(0.1, rel=1e-9)
    assert beta[1000] == pytest.approx(1e-3, rel=1e-9)
    assert noise[100] == pytest.approx(1e-8, rel=1e-12)
    assert noise[1000] == pytest.approx(1e-8 / math.sqrt(10), rel=1e-12)


def test_divider_faults_fail():
    printed = divider_printed()
    printed["fb_50_9"] = [-printed["fb_50_9"][0]]
    with pytest.raises(params.ParameterError):
        params.divider_values(printed)
    printed = divider_printed()
    del printed["noise_200"]
    with pytest.raises(params.ParameterError):
        params.divider_values(printed)


def mid_printed(c_m2=3e-12, gain=1.2e5, offset=-5e-5):
    omega = 2 * math.pi * params.MID_HZ
    impedance = 1 / complex(1e-9, omega * c_m2)
    return {"vvg": [0.45], "vcmi": [0.5], "top_0": [1e-4], "top_1": [0.1], "top_9": [0.9],
            "mid_0": [offset], "mid_1": [offset + 0.1 / gain], "mid_9": [offset + 0.9 / gain],
            "mid_re": [impedance.real], "mid_im": [impedance.imag]}


def test_miller_stage_values():
    mid = params.mid_values(mid_printed())
    assert mid["c_m2"] == pytest.approx(3e-12, rel=1e-9)
    assert mid["a_mid"] == pytest.approx(1.2e5, rel=1e-6)
    assert mid["vos_mid"] == -5e-5
    assert mid["vvg"] == 0.45


def test_miller_polarity_is_checked():
    printed = mid_printed()
    printed["mid_im"] = [-printed["mid_im"][0]]
    with pytest.raises(params.ParameterError):
        params.mid_values(printed)


def stage_printed(gm_in=90e-6, gm_fb=88e-6, gm_az=2.5e-6, r_out=1e9, residual=1e-16):
    balance = {level: gm_in * level * 1e-3 / gm_fb for level in (1, 9)}
    printed = {"balance_1": [balance[1]], "balance_9": [balance[9]],
               "balance_current_1": [residual], "balance_current_9": [-residual]}
    for level in (1, 9):
        for name, feedback in (("low", balance[1]), ("high", balance[9])):
            printed[f"input_{level}_{name}"] = [level * 1e-3]
            printed[f"feedback_{level}_{name}"] = [feedback]
            printed[f"current_{level}_{name}"] = [gm_in * level * 1e-3 - gm_fb * feedback]
    # pairs bent by x + q x^2 - c x^3 about their slope at zero
    for index in range(params.SWEEP_POINTS):
        x = 1e-3 * (2 * index - 10)
        printed[f"sweep_input_{index}"] = [x]
        printed[f"sweep_input_current_{index}"] = [gm_in * (x + 2e-8 * x * x - 20.0 * x ** 3)]
        printed[f"sweep_feedback_{index}"] = [x]
        printed[f"sweep_feedback_current_{index}"] = [-gm_fb * (x + 1.3e-3 * x * x - 24.0 * x ** 3) + 1e-13]
    for step, (gates, ground) in enumerate(((0.0, -5e-5), (1e-3, -5e-5), (-1e-3, -5e-5), (0.0, 1.95e-3))):
        printed[f"gates_{step}"] = [gates]
        printed[f"ground_{step}"] = [ground]
        printed[f"current_{step}"] = [1e-12 + gm_az * gates - ground / r_out]
    return printed


def test_stage_values():
    stage = params.stage_values(stage_printed())
    assert stage["gm_in"] == pytest.approx(90e-6, rel=1e-9)
    assert stage["gm_fb"] == pytest.approx(88e-6, rel=1e-9)
    assert stage["gm_az"] == pytest.approx(2.5e-6, rel=1e-9)
    assert stage["r_out"] == pytest.approx(1e9, rel=1e-9)
    assert stage["cubic_in"] == pytest.approx(20.0, rel=1e-6)
    assert stage["cubic_fb"] == pytest.approx(24.0, rel=1e-6)
    assert stage["quadratic_fb"] == pytest.approx(1.3e-3, rel=1e-4)
    assert stage["balance_low"] == pytest.approx(90 / 88 * 1e-3, rel=1e-12)


def test_stage_faults_fail():
    printed = stage_printed()
    for key in [key for key in printed if key.startswith("current_")]:
        printed[key] = [-printed[key][0]]
    with pytest.raises(params.ParameterError):
        params.stage_values(printed)
    with pytest.raises(params.ParameterError):
        params.stage_values(stage_printed(residual=1e-12))
    printed = stage_printed()
    del printed["current_9_high"]
    with pytest.raises(params.ParameterError):
        params.stage_values(printed)


def tanh_sweep(low_limit=0.5, high_limit=0.5, gain=-1000.0, points=241):
    """Output -L tanh(gain x / L), with its own L on each side."""
    span = 4 * max(low_limit, high_limit) / abs(gain)
    inputs = [span * (2 * index / (points - 1) - 1) for index in range(points)]
    outputs = [(high_limit if gain * x > 0 else low_limit) * math.tanh(gain * x / (high_limit if gain * x > 0 else low_limit))
               for x in inputs]
    return inputs, outputs


def test_range_limit_of_a_known_curve():
    # the slope of L tanh(x / a) is a tenth of its peak where tanh = sqrt(0.9)
    inputs, outputs = tanh_sweep()
    assert params.range_limit(inputs, outputs, -1000.0) == pytest.approx(0.5 * math.sqrt(0.9), rel=2e-3)


def test_range_limit_takes_the_nearer_side_in_both_orders():
    for low, high in ((0.3, 0.6), (0.6, 0.3)):
        inputs, outputs = tanh_sweep(low, high)
        assert params.range_limit(inputs, outputs, -1000.0) == pytest.approx(0.3 * math.sqrt(0.9), rel=2e-3)


def test_range_limit_faults_fail():
    inputs = [1e-3 * index for index in range(-10, 11)]
    with pytest.raises(params.ParameterError):
        params.range_limit(inputs, [-1000.0 * x for x in inputs], -1000.0)
    with pytest.raises(params.ParameterError):
        params.range_limit(list(reversed(inputs)), [0.0] * len(inputs), -1000.0)
    with pytest.raises(params.ParameterError):
        params.range_limit(inputs[:3], [0.0] * 3, -1000.0)


def integrator_printed(c_az=48e-12, tau_int=1.5e-6, z_int=1e12):
    printed = {"balance": [1e-13], "balance_out": [1e-10], "gain": [-1000.0]}
    frequencies = [1e-6, 1e3, 2e3]
    values = [-1 / complex(1 / z_int, 2 * math.pi * frequency * c_az) + tau_int / c_az for frequency in frequencies]
    printed["ac_frequency"] = frequencies
    printed["int_re"] = [value.real for value in values]
    printed["int_im"] = [value.imag for value in values]
    printed["sweep_in"], printed["sweep_out"] = tanh_sweep()
    return printed


def test_integrator_values():
    integrator = params.integrator_values(integrator_printed())
    assert integrator["c_az"] == pytest.approx(48e-12, rel=1e-3)
    assert integrator["tau_int"] == pytest.approx(1.5e-6, rel=1e-3)
    assert integrator["z_int"] == pytest.approx(1e12, rel=1e-3)
    assert integrator["az_limit"] == pytest.approx(0.5 * math.sqrt(0.9), rel=2e-3)
    assert integrator["gain"] == -1000.0


def test_integrator_polarity_is_checked():
    printed = integrator_printed()
    printed["int_im"] = [-value for value in printed["int_im"]]
    with pytest.raises(params.ParameterError):
        params.integrator_values(printed)


# mismatch samples

def zeroing_printed(raw_a=9e-8, raw_b=-4.5e-8, in_a=2e-3, in_b=-1e-3, int_gain=-1000.0, vos_mid=3e-4):
    printed = {"top": [1e-4], "vos_mid": [vos_mid], "raw_a": [raw_a], "raw_b": [raw_b],
               "level_a": [0.49], "level_b": [0.49], "output_a": [0.47], "output_b": [0.47]}
    # the feedback deck leaves twice the input across the outputs
    for stage, offset in (("a", in_a), ("b", in_b)):
        printed[f"in_{stage}"] = [offset * (1 + 2 / int_gain)]
        printed[f"out_{stage}"] = [2 * offset * (1 + 2 / int_gain)]
    return printed


def test_sample_offsets_are_referred():
    zeroing = params.zeroing_values(zeroing_printed())
    offsets = params.sample_offsets(zeroing, 90e-6, -1000.0)
    assert offsets["vos_stage_a"] == pytest.approx(1e-3, rel=1e-12)
    assert offsets["vos_stage_b"] == pytest.approx(-0.5e-3, rel=1e-12)
    assert offsets["vos_int_a"] == pytest.approx(2e-3 * (1 + 2 / -1000.0) * (1 + 2 / 1000.0), rel=1e-12)
    assert offsets["vos_mid"] == 3e-4
    with pytest.raises(params.ParameterError):
        params.sample_offsets(zeroing, 90e-6, 0.0)
    printed = zeroing_printed()
    del printed["raw_b"]
    with pytest.raises(params.ParameterError):
        params.zeroing_values(printed)


def test_worst_sample_in_both_orders():
    small = {"vos_stage_a": 1e-3, "vos_stage_b": 0.0}
    large = {"vos_stage_a": 0.0, "vos_stage_b": -2e-3}
    assert params.worst_sample({1: small, 2: large}) == 2
    assert params.worst_sample({1: large, 2: small}) == 1
    assert params.worst_sample({3: small, 4: dict(small)}) == 3
    with pytest.raises(params.ParameterError):
        params.worst_sample({})


HEADER = """\
* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 
.temp 27
"""


def test_sample_header():
    text = params.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7\n" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert "seed=1" not in text
    for broken in (HEADER.replace(".option seed=1 \n", ""), HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                   HEADER + ".param MC_MM_SWITCH=0\n"):
        with pytest.raises(params.ParameterError):
            params.sample_header(broken, 7)


def test_divider_ports(tmp_path):
    good = write(tmp_path, "good.spice", ".subckt gain_div vss top fb bot g10 g20 g50 g100 g200 g500 g1000\n.ends\n")
    assert params.divider_ports(good)[4:] == params.TAP_LINES
    old = write(tmp_path, "old.spice", ".subckt gain_div vss top tap bot\n.ends\n")
    none = write(tmp_path, "none.spice", ".subckt bias vdd vss\n.ends\n")
    for path in (old, none):
        with pytest.raises(params.ParameterError):
            params.divider_ports(path)


# every parameter

def test_noise_values_refer_the_miller_stage(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path))
    values, _ = params.noise_values(raw, raw, gm_in=1e-8, r_out=1e9)
    assert values["en_stage_white"] == pytest.approx(3e-9, rel=1e-9)
    assert values["en_stage_flicker"] == pytest.approx(4e-9, rel=1e-9)
    assert values["en_rest_white"] == pytest.approx(math.hypot(1e-9, 0.3e-9), rel=1e-9)
    assert values["en_rest_flicker"] == pytest.approx(math.hypot(2e-9, 0.4e-9), rel=1e-9)


def blocks(tmp_path):
    raw = params.read_raw(noise_raw(tmp_path))
    samples = {seed: zeroing_printed(raw_a=1e-9 * seed, raw_b=-2e-9 * (seed % 5)) for seed in params.SAMPLES}
    return {"divider": divider_printed(), "mid": mid_printed(), "stage": stage_printed(),
            "integrator": integrator_printed(), "stage_noise": raw, "mid_noise": raw,
            "charge": 1e-16, "samples": samples}


def test_parameters_from_known_blocks(tmp_path):
    values, checks = params.parameters(blocks(tmp_path))
    assert set(values) == set(params.NAMES)
    assert values["beta_100"] == pytest.approx(0.01, rel=1e-9)
    assert values["z_mid"] == pytest.approx(1.2e5 * 1e9, rel=1e-6)
    # sample 12 has the largest stage a offset, 4 and 9 the largest stage b offset (8 nA)
    assert values["sample"] == 12
    assert values["vos_stage_a"] == pytest.approx(12e-9 / 90e-6, rel=1e-9)
    assert values["q_handover"] == 1e-16
    assert values["c_az"] == pytest.approx(48e-12, rel=1e-3)


def test_parameter_file_lists_every_name(tmp_path):
    values, _ = params.parameters(blocks(tmp_path))
    path = tmp_path / "params.txt"
    params.write_parameters(path, values, ["corner tt"])
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [fields[0] for fields in lines] == params.NAMES
    assert all(math.isfinite(float(fields[1])) for fields in lines)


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


def test_worst_gain_match_in_both_orders():
    transistors = {gain: float(gain) for gain in model.GAINS}
    models = dict(transistors)
    models[20] = 20.2
    models[500] = 499.0
    assert model.worst_match_pct(models, transistors) == pytest.approx(1.0)
    models[20], models[500] = 20.0, 495.0
    assert model.worst_match_pct(models, transistors) == pytest.approx(1.0)
    del models[1000]
    with pytest.raises(model.BenchError):
        model.worst_match_pct(models, transistors)
