#!/usr/bin/env python3
"""Device sizes of every cell in ip/, from the gm/ID tables of build/gmid."""

import argparse
import importlib
import pathlib
import sys

DESIGN = pathlib.Path(__file__).resolve().parent
ROOT = DESIGN.parent
sys.path.insert(0, str(DESIGN))

from sizing.common import Tables  # noqa: E402

CELLS = ["pp_stage", "cmfb", "null_int", "mid_stage", "out_stage", "bias", "gain_div"]


def sized_cells(tables, cells=None):
    result = {}
    for cell in cells or CELLS:
        path = DESIGN / "sizing" / f"{cell}.py"
        if not path.exists():
            raise FileNotFoundError(f"{path}: no sizing for {cell}")
        module = importlib.import_module(f"sizing.{cell}")
        result[cell] = module.rows(tables)
    return result


def format_table(sized):
    lines = [f"{'cell':10} {'device':14} {'model':14} {'w':>8} {'l':>6} {'nf':>3} {'gm/ID':>6} {'I_D uA':>8}  reason"]
    for cell, rows in sized.items():
        for row in rows:
            gm_id = "" if row.gm_id is None else f"{row.gm_id:.1f}"
            current = "" if row.i_d is None else f"{row.i_d * 1e6:.3g}"
            lines.append(f"{cell:10} {row.name:14} {row.model:14} {row.w:8.2f} {row.l:6.2f} {row.nf:3d} {gm_id:>6} {current:>8}  {row.reason}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/gmid"))
    parser.add_argument("--cell", action="append", help="one cell only (may repeat)")
    args = parser.parse_args()
    print(format_table(sized_cells(Tables(args.tables), args.cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
