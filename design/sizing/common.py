"""Table look-up and the row records of the device sizing."""

import csv
import dataclasses
import fnmatch
import pathlib

KIT_PREFIX = "sky130_fd_pr__"
LENGTHS_TOLERANCE = 1e-6


@dataclasses.dataclass
class Row:
    name: str
    model: str
    w: float
    l: float
    nf: int = 1
    gm_id: float | None = None
    i_d: float | None = None
    reason: str = ""

    def matches(self, instance):
        return fnmatch.fnmatchcase(instance.lower(), self.name.lower())


class Tables:
    """gm/ID tables of build/gmid, one per device flavour and corner."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.cache = {}

    def curve(self, device, length, corner="tt"):
        key = (device, corner)
        if key not in self.cache:
            path = self.folder / f"{device}_{corner}.csv"
            if not path.exists():
                raise FileNotFoundError(f"{path}: run 'make tables' first")
            with open(path) as handle:
                self.cache[key] = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
        points = [row for row in self.cache[key] if abs(row["l"] - length) < LENGTHS_TOLERANCE]
        if not points:
            lengths = sorted({row["l"] for row in self.cache[key]})
            raise ValueError(f"{device}: no table at l={length}; tabulated: {lengths}")
        points.sort(key=lambda row: row["vgs"])
        # keep the branch from the gm/ID peak upwards, where gm/ID falls monotonically
        peak = max(range(len(points)), key=lambda index: points[index]["gm_id"])
        branch = [points[peak]]
        for row in points[peak + 1:]:
            if row["gm_id"] < branch[-1]["gm_id"]:
                branch.append(row)
        return branch

    def at(self, device, length, gm_id, corner="tt"):
        """Every tabulated quantity at one gm/ID, interpolated linearly."""
        branch = self.curve(device, length, corner)
        if not branch[-1]["gm_id"] <= gm_id <= branch[0]["gm_id"]:
            raise ValueError(f"{device} l={length} {corner}: gm/ID {gm_id} outside "
                             f"{branch[-1]['gm_id']:.1f} to {branch[0]['gm_id']:.1f}")
        for upper, lower in zip(branch, branch[1:]):
            if lower["gm_id"] <= gm_id <= upper["gm_id"]:
                span = upper["gm_id"] - lower["gm_id"]
                share = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
                return {name: upper[name] + share * (lower[name] - upper[name]) for name in upper}
        return dict(branch[0])


def mos(name, device, l, gm_id, i_d, tables, reason, nf=1, corner="tt"):
    """A transistor sized for a drain current at a gm/ID, width rounded to 0.01 um."""
    point = tables.at(device, l, gm_id, corner)
    width = round(i_d / point["id_w"], 2)
    return Row(name, device, max(width, 0.42), l, nf, gm_id, i_d, reason)


def fixed(name, device, w, l, reason, nf=1):
    """A device sized by a rule of its own: switch, logic, resistor or capacitor."""
    return Row(name, device, w, l, nf, None, None, reason)


def scaled(name, row, factor, reason):
    """A mirror or replica of another row at the same length, its width times factor."""
    current = None if row.i_d is None else row.i_d * factor
    return Row(name, row.model, round(row.w * factor, 2), row.l, row.nf, row.gm_id, current, reason)
