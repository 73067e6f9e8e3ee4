"""The device sizes in ip/ are the ones design/size.py prints."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import size  # noqa: E402
from sizing.common import KIT_PREFIX, Tables  # noqa: E402

TABLES = ROOT / "build/gmid"
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def kit_instances(path):
    """(name, model, parameters) of every kit device instance in one subcircuit file."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    found = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        models = [word for word in words if word.lower().startswith(KIT_PREFIX)]
        if not models:
            continue
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        found.append((words[0], models[0][len(KIT_PREFIX):], parameters))
    return found


def number(text):
    return float(text.rstrip("uU"))


def compare(cell, rows, instances):
    problems = []
    used = set()
    for name, model, parameters in instances:
        matching = [row for row in rows if row.matches(name)]
        if len(matching) != 1:
            problems.append(f"{cell}.{name}: {len(matching)} sizing rows match")
            continue
        row = matching[0]
        used.add(row.name)
        if not model.startswith(row.model):
            problems.append(f"{cell}.{name}: model {model}, sizing says {row.model}")
        for key, wanted in (("w", row.w), ("l", row.l)):
            if key not in parameters:
                problems.append(f"{cell}.{name}: no {key}=")
            elif abs(number(parameters[key]) - wanted) > 0.005 * abs(wanted) + 1e-9:
                problems.append(f"{cell}.{name}: {key}={parameters[key]}, sizing says {wanted}")
        if model.startswith(("nfet", "pfet")):
            nf = int(float(parameters.get("nf", "1")))
            if nf != row.nf:
                problems.append(f"{cell}.{name}: nf={nf}, sizing says {row.nf}")
            missing = [key for key in ("ad", "as", "pd", "ps") if key not in parameters]
            if missing:
                problems.append(f"{cell}.{name}: no {', '.join(missing)}")
    for row in rows:
        if row.name not in used:
            problems.append(f"{cell}: sizing row {row.name} matches no instance")
    return problems


@pytest.fixture(scope="module")
def sized():
    if not TABLES.exists():
        pytest.fail("build/gmid is missing: 'make tables' builds it")
    return size.sized_cells(Tables(TABLES))


@pytest.mark.parametrize("cell", size.CELLS)
def test_cell_matches_sizing(cell, sized):
    path = ROOT / "ip" / f"{cell}.spice"
    instances = kit_instances(path)
    assert instances, f"{path}: no kit devices"
    assert compare(cell, sized[cell], instances) == []


def test_compare_catches_a_wrong_width():
    from sizing.common import Row
    rows = [Row("xa", "nfet_01v8", 2.0, 1.0)]
    instances = [("xa", "nfet_01v8", {"w": "4", "l": "1", "ad": "1", "as": "1", "pd": "1", "ps": "1"})]
    assert any("w=4" in problem for problem in compare("cell", rows, instances))


def test_compare_catches_an_unsized_instance_and_an_unused_row():
    from sizing.common import Row
    rows = [Row("xa", "nfet_01v8", 2.0, 1.0)]
    instances = [("xb", "nfet_01v8", {"w": "2", "l": "1", "ad": "1", "as": "1", "pd": "1", "ps": "1"})]
    problems = compare("cell", rows, instances)
    assert any("0 sizing rows" in problem for problem in problems)
    assert any("matches no instance" in problem for problem in problems)


def test_compare_catches_missing_junction_areas():
    from sizing.common import Row
    rows = [Row("xa", "pfet_01v8", 2.0, 1.0)]
    instances = [("xa", "pfet_01v8", {"w": "2", "l": "1"})]
    assert any("no ad" in problem for problem in compare("cell", rows, instances))
