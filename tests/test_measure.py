"""Known answers for the bench measurements."""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import gains  # noqa: E402
import measure  # noqa: E402

MICRO = 1e-6


def grid(stop, step=0.05 * MICRO):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def write(path, time, columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns) + "\n")


def exponential_step(time, start, height, tau, base=0.2):
    return [base + (height * (1 - math.exp(-(moment - start) / tau)) if moment > start else 0.0) for moment in time]


def test_window_mean_of_a_ramp_is_its_midpoint():
    time = grid(10 * MICRO)
    ramp = [moment * 1e5 for moment in time]
    assert measure.window_mean(time, ramp, 2 * MICRO, 6 * MICRO) == pytest.approx(0.4, rel=1e-9)


def test_window_mean_refuses_a_window_outside_the_run():
    time = grid(10 * MICRO)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 5 * MICRO, 20 * MICRO)


def drive_lines(time, start_high=True):
    """a_op and a_on of stage a from a settled start: straight, other stage, crossed, other stage."""
    quarter = [int((moment + 2.66 * MICRO) // (10 * MICRO)) % 4 for moment in time]
    a_op = [1.8 if part == 0 and start_high else 0.0 for part in quarter]
    a_on = [1.8 if part == 2 else 0.0 for part in quarter]
    return a_op, a_on


def test_step_of_one_volt_with_tau_three_us(tmp_path):
    time = grid(125 * MICRO)
    start = 50.1 * MICRO
    source = [0.0 if moment < start else 0.01 for moment in time]
    out = exponential_step(time, start, 1.0, 3 * MICRO)
    write(tmp_path / "step1.txt", time, [out, [0.2] * len(time), source, *drive_lines(time)])
    figures = dict(measure.step_figures(tmp_path))
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-4)
    # 1 V into a 20 mV band takes ln(50) time constants
    assert figures["settle_us"] == pytest.approx(3 * math.log(50), rel=0.01)


def test_settling_counts_a_late_glitch():
    time = grid(100 * MICRO)
    out = [1.0 + (0.05 if 60 * MICRO <= moment < 61 * MICRO else 0.0) for moment in time]
    assert measure.settle_time(time, out, 10 * MICRO, 1.0, 0.02) * 1e6 == pytest.approx(51, abs=0.06)


def write_offsets(folder, offsets, kick=0.0, start_high=True):
    time = grid(85 * MICRO)
    for index, offset in enumerate(offsets, start=1):
        # a kick of the given height from 0.2 to 0.7 us after each handover of the second run
        since = [(moment + 2.66 * MICRO) % (10 * MICRO) for moment in time]
        out = [0.2 + 100 * offset + (kick if index == 2 and 0.2 * MICRO <= part < 0.7 * MICRO else 0.0) for part in since]
        write(folder / f"offset{index}.txt", time, [out, [0.2] * len(time)] + [[0.5] * len(time)] * 4 + list(drive_lines(time, start_high)))


def cmrr_of(folder, offsets):
    write_offsets(folder, offsets)
    return dict(measure.offset_figures(folder, [-0.1, 0.0, 0.3]))["cmrr_db"]


def test_offset_sign_and_cmrr(tmp_path):
    # +10, +12 and -6 uV at -0.1, 0 and 0.3 V: the widest move is between 0 and 0.3 V
    write_offsets(tmp_path, [10e-6, 12e-6, -6e-6])
    figures = measure.offset_figures(tmp_path, [-0.1, 0.0, 0.3])
    offsets = [value for name, value in figures if name == "offset_uv"]
    assert offsets == pytest.approx([10, 12, 6], rel=1e-6)
    assert dict(figures)["cmrr_db"] == pytest.approx(20 * math.log10(0.3 / 18e-6), rel=1e-6)


def test_cmrr_sees_the_middle_when_the_ends_agree(tmp_path):
    # 8, 2 and 8 uV: the end points cancel, the move from -0.1 to 0 V does not
    assert cmrr_of(tmp_path, [8e-6, 2e-6, 8e-6]) == pytest.approx(20 * math.log10(0.1 / 6e-6), rel=1e-6)


def test_cmrr_takes_the_worst_pair_in_either_order(tmp_path):
    # signed offsets: -3 to +1 uV is a move of 4 uV, not 2 uV
    assert cmrr_of(tmp_path, [-3e-6, 1e-6, 2e-6]) == pytest.approx(20 * math.log10(0.1 / 4e-6), rel=1e-6)
    assert cmrr_of(tmp_path, [2e-6, 1e-6, -3e-6]) == pytest.approx(20 * math.log10(0.3 / 4e-6), rel=1e-6)


def test_cmrr_of_equal_offsets_is_the_ceiling(tmp_path):
    assert cmrr_of(tmp_path, [4e-6, 4e-6, 4e-6]) == measure.CMRR_CEILING


def test_offset_missing_common_mode_fails(tmp_path):
    write_offsets(tmp_path, [1e-6, 2e-6, 3e-6])
    (tmp_path / "offset2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(tmp_path, [-0.1, 0.0, 0.3])
    assert measure.main(["offset", "--dir", str(tmp_path)]) == 1


def test_offset_garbled_common_mode_fails(tmp_path):
    write_offsets(tmp_path, [1e-6, 2e-6, 3e-6])
    lines = (tmp_path / "offset3.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "offset3.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["offset", "--dir", str(tmp_path)]) == 1


def test_handover_step_is_the_largest_kick(tmp_path):
    write_offsets(tmp_path, [1e-6, 2e-6, 3e-6], kick=0.004)
    steps = [value for name, value in measure.offset_figures(tmp_path, [-0.1, 0.0, 0.3]) if name == "handover_mv"]
    assert steps == pytest.approx([0.0, 4.0, 0.0], abs=1e-6)


def test_handover_step_needs_a_handover():
    time = grid(85 * MICRO)
    wave = {"out": [0.2] * len(time), "ref": [0.2] * len(time), "a_op": [1.8] * len(time), "a_on": [0.0] * len(time)}
    with pytest.raises(measure.MeasureError):
        measure.handover_step(time, wave)


def test_offset_run_must_start_settled(tmp_path):
    write_offsets(tmp_path, [1e-6, 2e-6, 3e-6], start_high=False)
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(tmp_path, [-0.1, 0.0, 0.3])


def test_null_drift_is_the_largest_change(tmp_path):
    time = grid(85 * MICRO)
    for index in (1, 2, 3):
        drift = [0.5 + (0.003 if index == 2 and moment > 60 * MICRO else 0.0) for moment in time]
        flat = [0.5] * len(time)
        write(tmp_path / f"offset{index}.txt", time, [[0.2] * len(time), [0.2] * len(time), flat, drift, flat, flat, *drive_lines(time)])
    assert dict(measure.offset_figures(tmp_path, [-0.1, 0.0, 0.3]))["null_drift_mv"] == pytest.approx(3.0, rel=1e-6)


def dc_run(time, level_a, level_b, supply=-300e-6, glitch=0.0, ref_glitch=0.0, kick=0.0):
    phase = [(moment % (40 * MICRO)) < 20 * MICRO for moment in time]
    a_op = [1.8 if on else 0.0 for on in phase]
    b_op = [0.0 if on else 1.8 for on in phase]
    # the output follows the handover 0.2 us after the phase lines
    late = [((moment - 0.2 * MICRO) % (40 * MICRO)) < 20 * MICRO for moment in time]
    out = [(level_a if on else level_b) for on in late]
    ref = [0.2] * len(time)
    if glitch:
        out = [value + (glitch if 70 * MICRO <= moment < 70.1 * MICRO else 0.0) for value, moment in zip(out, time)]
    if ref_glitch:
        ref = [value + (ref_glitch if 70 * MICRO <= moment < 70.1 * MICRO else 0.0) for value, moment in zip(ref, time)]
    # a_in rises 0.5 us before each handover to stage a, and the ref pin takes a triangle
    # of kick charge, 0.1 us wide, right after it
    a_in = [1.8 if ((moment + 0.5 * MICRO) % (40 * MICRO)) < 20.5 * MICRO else 0.0 for moment in time]
    current = [0.1e-6] * len(time)
    if kick:
        height = 2 * kick / (0.1 * MICRO)
        for index, moment in enumerate(time):
            since = (moment + 0.5 * MICRO) % (40 * MICRO)
            if 0 < since < 0.1 * MICRO:
                current[index] += height * (1 - abs(since - 0.05 * MICRO) / (0.05 * MICRO))
    zero = [0.0] * len(time)
    return [out, ref, a_op, zero, b_op, zero, [supply] * len(time), current, a_in, zero, zero, zero]


def test_dc_gains_of_each_stage_in_both_orders(tmp_path):
    time = grid(120 * MICRO)
    # stage a has gain 99, stage b 102
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.2 + 0.099, 0.2 + 0.102))
    write(tmp_path / "dc2.txt", time, dc_run(time, 0.2 + 0.891, 0.2 + 0.918, glitch=0.004))
    figures = measure.dc_figures(tmp_path, [1e-3, 9e-3])
    errors = [value for name, value in figures if name == "gain_error_pct"]
    assert errors == pytest.approx([1.0, 2.0], rel=1e-6)
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.2 + 0.102, 0.2 + 0.099))
    write(tmp_path / "dc2.txt", time, dc_run(time, 0.2 + 0.918, 0.2 + 0.891))
    errors = [value for name, value in measure.dc_figures(tmp_path, [1e-3, 9e-3]) if name == "gain_error_pct"]
    assert errors == pytest.approx([2.0, 1.0], rel=1e-6)


def test_dc_gain_error_at_every_common_mode(tmp_path):
    time = grid(120 * MICRO)
    # gains 100 and 100 at the first pair, 97.5 and 101 at the second, 100.5 and 99 at the third
    levels = [(1.0, 1.0), (0.975, 1.01), (1.005, 0.99)]
    for pair, (gain_a, gain_b) in enumerate(levels):
        write(tmp_path / f"dc{2 * pair + 1}.txt", time, dc_run(time, 0.2 + 0.1 * gain_a, 0.2 + 0.1 * gain_b))
        write(tmp_path / f"dc{2 * pair + 2}.txt", time, dc_run(time, 0.2 + 0.9 * gain_a, 0.2 + 0.9 * gain_b))
    errors = [value for name, value in measure.dc_figures(tmp_path, [1e-3, 9e-3], pairs=3) if name == "gain_error_pct"]
    assert errors == pytest.approx([0.0, 0.0, 2.5, 1.0, 0.5, 1.0], abs=1e-6)


def test_dc_missing_common_mode_run_fails(tmp_path):
    time = grid(120 * MICRO)
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.3, 0.3))
    write(tmp_path / "dc2.txt", time, dc_run(time, 1.1, 1.1))
    with pytest.raises(measure.MeasureError):
        measure.dc_figures(tmp_path, [1e-3, 9e-3], pairs=3)


def test_dc_transient_and_supply(tmp_path):
    time = grid(120 * MICRO)
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.3, 0.3, glitch=0.004))
    write(tmp_path / "dc2.txt", time, dc_run(time, 1.1, 1.1))
    figures = dict(measure.dc_figures(tmp_path, [1e-3, 9e-3]))
    assert figures["transient_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["supply_ua"] == pytest.approx(300.0, rel=1e-6)


def test_dc_transient_is_read_against_ref(tmp_path):
    time = grid(120 * MICRO)
    # a kick on ref alone counts; the same kick on out and ref together does not
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.3, 0.3, ref_glitch=0.003))
    write(tmp_path / "dc2.txt", time, dc_run(time, 1.1, 1.1))
    assert dict(measure.dc_figures(tmp_path, [1e-3, 9e-3]))["transient_mv"] == pytest.approx(3.0, rel=0.01)
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.3, 0.3, glitch=0.003, ref_glitch=0.003))
    assert dict(measure.dc_figures(tmp_path, [1e-3, 9e-3]))["transient_mv"] == pytest.approx(0.0, abs=1e-6)


def test_dc_ref_pin_kick(tmp_path):
    time = grid(120 * MICRO, step=0.005 * MICRO)
    # 2 fC in a triangle 0.1 us wide peaks at 40 nA
    write(tmp_path / "dc1.txt", time, dc_run(time, 0.3, 0.3, kick=2e-15))
    write(tmp_path / "dc2.txt", time, dc_run(time, 1.1, 1.1))
    figures = dict(measure.dc_figures(tmp_path, [1e-3, 9e-3]))
    assert figures["ref_charge_fc"] == pytest.approx(2.0, rel=0.02)
    assert figures["ref_peak_ua"] == pytest.approx(0.04, rel=0.02)


def test_ref_kick_without_phase_edges_fails():
    time = grid(120 * MICRO)
    wave = {"ref_current": [0.1e-6] * len(time), "a_in": [1.8] * len(time)}
    with pytest.raises(measure.MeasureError):
        measure.ref_kick_figures(time, wave, ["a_in"])


def test_missing_file_fails(tmp_path):
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "step.txt").write_text("0 0.2 0 0.2 0 0\n1e-6 0.2 1e-6 zero 1e-6 0\n")
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1


def test_short_row_fails(tmp_path):
    (tmp_path / "step.txt").write_text("0 0.2 0 0.2\n")
    assert measure.main(["step", "--dir", str(tmp_path)]) == 1


def noise_text(total_out, gain, flicker_out, thermal_out):
    return "\n".join([
        "frequency = 1.000000e+04",
        f"inoise_spectrum = {total_out / gain:.9e}",
        f"onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.1overf = {flicker_out:.9e}",
        f"onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id = {thermal_out:.9e}",
        f"onoise_r1_1overf = 0.000000e+00",
        f"onoise_spectrum = {total_out:.9e}",
    ]) + "\n"


def test_white_noise_drops_flicker_only(tmp_path):
    # 40 nV/rtHz thermal and 30 nV/rtHz flicker at the input, gain 100
    thermal, flicker = 40e-9 * 100, 30e-9 * 100
    total = (thermal ** 2 + flicker ** 2) ** 0.5
    for stage, scale in (("a", 1.0), ("b", 1.5)):
        (tmp_path / f"noise_{stage}_10k.txt").write_text(noise_text(total * scale, 100, flicker * scale, thermal * scale))
        (tmp_path / f"noise_{stage}_25k.txt").write_text(noise_text(total * scale, 100, flicker * scale, thermal * scale))
    figures = measure.noise_figures(tmp_path)
    white = [value for name, value in figures if name == "white_nv"]
    chop = [value for name, value in figures if name == "chop_nv"]
    assert white == pytest.approx([40.0, 60.0], rel=1e-6)
    assert chop == pytest.approx([50.0, 75.0], rel=1e-6)


def test_noise_listing_without_total_fails(tmp_path):
    (tmp_path / "noise_a_10k.txt").write_text("frequency = 1e4\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(tmp_path)


# the gains bench

DECODED = "\n".join(f"code {code} tap {format(1 << code, '07b')}" for code in range(7)) + "\ncode 7 tap 0001000\ndone\n"


def test_decode_maps_the_top_bit_to_gain_1000():
    assert gains.parse_decode(DECODED) == gains.LINES


def test_decode_catches_a_swapped_pair_of_codes():
    swapped = DECODED.replace("code 0 tap 0000001", "code 0 tap 0000010").replace("code 1 tap 0000010", "code 1 tap 0000001")
    assert gains.parse_decode(swapped)[:2] == ["g20", "g10"]


def test_decode_refuses_two_lines_at_once():
    with pytest.raises(gains.GainsError):
        gains.parse_decode(DECODED.replace("code 4 tap 0010000", "code 4 tap 0011000"))


def test_decode_refuses_a_missing_code_and_a_cut_run():
    with pytest.raises(gains.GainsError):
        gains.parse_decode(DECODED.replace("code 5 tap 0100000\n", ""))
    with pytest.raises(gains.GainsError):
        gains.parse_decode(DECODED.replace("done\n", ""))


def levels_for(gains_found, base=0.2):
    text = []
    for gain, found in gains_found.items():
        for which, factor in zip(("low", "high"), gains.INPUTS):
            text.append(f"level {gain} {which} {base + found * factor / gain:.12g}")
    return "\n".join(text)


def test_static_gain_from_two_levels():
    found = {gain: gain * (1 - 0.001 * index) for index, gain in enumerate(gains.GAINS)}
    result = gains.static_gains(gains.parse_levels(levels_for(found)))
    for gain in gains.GAINS:
        assert result[gain] == pytest.approx(found[gain], rel=1e-9)


def test_static_gain_keeps_the_sign_of_an_inverted_loop():
    found = {gain: -gain for gain in gains.GAINS}
    assert gains.static_gains(gains.parse_levels(levels_for(found)))[10] == pytest.approx(-10, rel=1e-9)


def test_static_gain_refuses_a_missing_level():
    found = {gain: gain for gain in gains.GAINS}
    text = "\n".join(line for line in levels_for(found).splitlines() if line != levels_for({500: 500}).splitlines()[1])
    with pytest.raises(gains.GainsError):
        gains.static_gains(gains.parse_levels(text))


def test_static_against_clocked_takes_the_worst_in_both_orders():
    static = {10: 10.0, 1000: 1000.0}
    assert gains.worst_ratio_pct(static, {10: 10.05, 1000: 1010.0}) == pytest.approx(100 * (1 - 1000 / 1010), rel=1e-9)
    assert gains.worst_ratio_pct(static, {10: 10.2, 1000: 1000.5}) == pytest.approx(100 * (1 - 10 / 10.2), rel=1e-9)
    with pytest.raises(gains.GainsError):
        gains.worst_ratio_pct(static, {})


def test_started_on_moves_the_inverted_tap():
    text = gains.started_on(6, "g1000")
    assert "~d_g1000" in text and "~d_g100 " not in text and "~d_g10\n" not in text
    assert gains.started_on(0, "g10").count("~d_g10\n") == 1
    with pytest.raises(gains.GainsError):
        gains.started_on(0, "g7")


def test_step_response_of_a_known_exponential():
    time = grid(300 * MICRO, 0.1 * MICRO)
    source = [0.01 if moment > 50.1 * MICRO else 0.0 for moment in time]
    out = exponential_step(time, 50.1 * MICRO, 1.0, 10 * MICRO)
    wave = {"out": out, "source": source, "a_op": [1.8] * len(time), "a_on": [0.0] * len(time)}
    change, settle, spike = gains.step_response(time, wave, 300 * MICRO)
    assert change == pytest.approx(1.0, rel=1e-4)
    # 2% of the step: tau ln 50
    assert settle == pytest.approx(10 * MICRO * math.log(50), rel=0.01)
    assert spike < 1e-6


def test_step_response_counts_a_late_spike():
    time = grid(300 * MICRO, 0.1 * MICRO)
    source = [0.01 if moment > 50.1 * MICRO else 0.0 for moment in time]
    out = exponential_step(time, 50.1 * MICRO, 1.0, 1 * MICRO)
    out = [value + (0.03 if 280 * MICRO <= moment < 280.2 * MICRO else 0.0) for moment, value in zip(time, out)]
    wave = {"out": out, "source": source, "a_op": [1.8] * len(time), "a_on": [0.0] * len(time)}
    _, settle, spike = gains.step_response(time, wave, 300 * MICRO)
    assert settle > 229 * MICRO
    assert spike == pytest.approx(0.03, rel=0.02)
