import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))

import table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet" / "pp_stage_table.md"


def test_row_read_with_its_source(tmp_path):
    out = tmp_path / "figures.rst"
    assert table.main(["--run", "a run", "--out", str(out), f"pp_stage={CASE}"]) == 0
    text = out.read_text()
    assert "   * - gain_ratio\n     - at most 2 %\n     - 0.22991 %\n     - ff_hot temp=85 vdd=1.98" in text
    assert "extracted stage" in text
    assert "Run: a run." in text


def test_schematic_label_dropped():
    assert table.status("met on the schematic") == "met"
    assert table.status("missed on the schematic (stretch)") == "missed (stretch)"


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "table.md"
    bad.write_text(CASE.read_text().replace("| Worst |", "| Best |"))
    assert table.main(["--run", "r", "--out", str(tmp_path / "o.rst"), f"pp_stage={bad}"]) == 1


def test_missing_row_fails(tmp_path):
    bad = tmp_path / "table.md"
    bad.write_text("\n".join(CASE.read_text().splitlines()[:2]) + "\n")
    assert table.main(["--run", "r", "--out", str(tmp_path / "o.rst"), f"pp_stage={bad}"]) == 1


def test_missing_file_fails(tmp_path):
    assert table.main(["--run", "r", "--out", str(tmp_path / "o.rst"), f"pp_stage={tmp_path / 'none.md'}"]) == 1


@pytest.mark.parametrize("name", sorted(table.SOURCES))
def test_every_source_names_its_kind(name):
    assert any(word in table.SOURCES[name] for word in ("model", "schematic", "extracted", "RTL", "routed"))
