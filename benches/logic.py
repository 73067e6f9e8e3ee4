#!/usr/bin/env python3
"""Self-checking bench of timing_gen around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "benches" / "logic"
TIMING = [ROOT / "rtl" / "timing_gen.sv", BENCH_DIR / "phase_reference.sv", BENCH_DIR / "tap_reference.sv"]
RESET_SOURCES = TIMING + [BENCH_DIR / "reset_tb.sv"]
BENCH_SOURCES = TIMING + [ROOT / "model" / "yarrow_cfia.sv", BENCH_DIR / "logic_tb.sv"]
LEVELS = 13


class LogicError(Exception):
    pass


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def simulate(name, sources, work, plusargs=()):
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")

    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        raise LogicError(f"iverilog failed on {name}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=work, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print("\n".join((ran.stdout + ran.stderr).splitlines()[-20:]), file=sys.stderr)
        raise LogicError(f"{name} stopped with status {ran.returncode}, log in {log}")
    return ran.stdout


def reset_figures(text):
    if figure(text, "reset_samples") <= 0 or figure(text, "table_checks") <= 0:
        raise LogicError("the reset test checked nothing")
    return figure(text, "reset_unknowns"), figure(text, "table_mismatches")


def bench_figures(text):
    if figure(text, "level_checks") != LEVELS:
        raise LogicError(f"the bench read {figure(text, 'level_checks')} of {LEVELS} input levels")
    if figure(text, "table_checks") <= 0:
        raise LogicError("the bench checked no phase line")
    failures = figure(text, "failures")
    if failures < figure(text, "table_mismatches"):
        raise LogicError("the bench counts fewer failures than table mismatches")
    return failures


def make_params(work):
    out = work / "params"
    status = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), "--out", str(out)],
                            cwd=ROOT, stdout=sys.stderr).returncode
    if status != 0:
        raise LogicError(f"model/params.py stopped with status {status}")
    return out / "params.txt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--params", type=Path, help="an existing parameter file, in place of block runs")
    args = parser.parse_args()

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknowns, reset_mismatches = reset_figures(simulate("reset", RESET_SOURCES, work))

        params = args.params.resolve() if args.params else make_params(work)
        if not params.is_file():
            raise LogicError(f"no parameter file {params}")
        plusargs = [f"+params={params}", "+seed=1", "+az_start=0", "+noise=0"]
        failures = bench_figures(simulate("logic", BENCH_SOURCES, work, plusargs))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"reset test: {unknowns} unknowns, {reset_mismatches} table mismatches; "
          f"bench: {failures} failures", file=sys.stderr)
    print(f"failures = {failures + reset_mismatches}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
