import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import cpu  # noqa: E402

EXTRACTED = """* cells
.subckt cmfb vdd vss sop son cmc ibp vvg
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt pp_stage vdd vss inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn ibp
X0 fp gpf tf tf sky130_fd_pr__pfet_01v8 w=13.715 l=0.5
C0 fp vss 1f
.ends
"""


def test_schematic_replaces_the_extracted_stage():
    cells = cpu.schematic_cells(EXTRACTED)
    assert "w=13.715" not in cells and "C0 fp" not in cells
    assert "xgin_p" in cells
    assert cells.startswith("* cells\n.subckt cmfb") and "X0 a b c d" in cells


def test_cells_without_the_stage_stay_as_they_are():
    cells = EXTRACTED.replace("pp_stage", "other_stage")
    assert cpu.schematic_cells(cells) == cells


def test_missing_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cpu.main(["step", "--run", str(tmp_path), "--work", str(tmp_path / "work")])


def test_the_cells_include_is_found_past_the_kit_includes():
    deck = ".include /kit/corners/tt/specialized_cells.spice\n.include cells.spice\n"
    assert cpu.INCLUDE.search(deck).group(1) == "cells.spice"
