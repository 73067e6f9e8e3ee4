"""Log reading of the logic bench, and the reset test on the timing generator and a broken copy."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH_LOG = """level 0.0 mV: out - ref 0.0100 mV, error 0.0100 mV within tolerance 0.5000 mV
level_checks = 13
table_checks = 72436
table_mismatches = 3
failures = 4
"""

RESET_LOG = """reset 1 at 0.000 ns: time zero, clock unknown
reset_samples = 3798
resets = 7
reset_unknowns = 2
table_checks = 16884
table_mismatches = 1
"""


def test_figure_reads_one_line():
    assert logic.figure(BENCH_LOG, "failures") == 4
    assert logic.figure(RESET_LOG, "reset_unknowns") == 2


def test_figure_fails_when_missing_repeated_or_garbled():
    with pytest.raises(logic.LogicError):
        logic.figure(BENCH_LOG, "reset_unknowns")
    with pytest.raises(logic.LogicError):
        logic.figure(BENCH_LOG + "failures = 0\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure("failures = four\n", "failures")


def test_bench_figures():
    assert logic.bench_figures(BENCH_LOG) == 4


def test_a_bench_that_read_fewer_levels_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_LOG.replace("level_checks = 13", "level_checks = 12"))


def test_a_bench_that_drops_table_mismatches_fails():
    with pytest.raises(logic.LogicError):
        logic.bench_figures(BENCH_LOG.replace("failures = 4", "failures = 0"))


def test_reset_figures():
    assert logic.reset_figures(RESET_LOG) == (2, 1)
    with pytest.raises(logic.LogicError):
        logic.reset_figures(RESET_LOG.replace("reset_samples = 3798", "reset_samples = 0"))


def test_reset_test_passes_the_timing_generator(tmp_path):
    unknowns, mismatches = logic.reset_figures(logic.simulate("reset", logic.RESET_SOURCES, tmp_path))
    assert (unknowns, mismatches) == (0, 0)


def test_reset_test_counts_a_register_without_reset(tmp_path):
    text = (ROOT / "rtl" / "timing_gen.sv").read_text()
    broken = text.replace("always_ff @(negedge clk or negedge run_n)", "always_ff @(negedge clk)")
    assert broken != text
    copy = tmp_path / "timing_gen.sv"
    copy.write_text(broken)
    sources = [copy] + logic.RESET_SOURCES[1:]
    unknowns, mismatches = logic.reset_figures(logic.simulate("reset", sources, tmp_path))
    assert unknowns > 0
    assert mismatches > 0


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate("reset", [tmp_path / "absent.sv"], tmp_path)
