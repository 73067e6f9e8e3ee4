#!/usr/bin/env python3
"""CPU time of one ngspice run of each whole-circuit bench, alone and with copies side by side.

The decks come from a finished `signoff run signoff/yarrow.toml` (build/signoff/yarrow), whose
cells carry the extracted ping-pong stage. Each is run as it is and with the stage's
schematic put back in place of the extraction, once alone and once as several copies started
together, and the user and system CPU time of every ngspice process is read from its resource
usage.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# bench: the deck, under the run's spec folder, that stands for one run of it
BENCHES = {
    "step": "step/tt/step1/run.sp",
    "offset": "offset/tt_sample_1/offset1/run.sp",
    "dc": "dc/tt/dc1/run.sp",
    "stability": "stability/tt_temp_-40_vdd_1.62/run.sp",
    "noise": "noise/tt_temp_-40_vdd_1.62/run.sp",
    "startup": "startup/tt_temp_-40_vdd_1.62/run.sp",
}

INCLUDE = re.compile(r"^\.include\s+\"?((?:\S*/)?cells\.spice)\"?\s*$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+pp_stage\s.*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)


def schematic_cells(cells):
    schematic = (ROOT / "ip" / "pp_stage.spice").read_text()
    own = SUBCIRCUIT.search(schematic)
    if not own:
        raise RuntimeError("pp_stage subcircuit not found in ip/pp_stage.spice")

    # a bench without the stage (startup) runs the same cells either way
    return SUBCIRCUIT.sub(lambda _: own.group(0), cells, count=1)


def copy_run(deck, folder, schematic):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(deck.parent, folder, symlinks=True, ignore=shutil.ignore_patterns("*.raw", "wave*.txt"))
    text = (folder / deck.name).read_text()
    match = INCLUDE.search(text)
    if not match:
        raise RuntimeError(f"{deck}: no .include of cells.spice")
    source = pathlib.Path(match.group(1))
    if not source.is_absolute():
        source = deck.parent / source
    cells = source.read_text()
    (folder / "cells_under_test.spice").write_text(schematic_cells(cells) if schematic else cells)
    text = INCLUDE.sub(".include cells_under_test.spice", text, count=1)
    (folder / deck.name).write_text(text)
    # the sign-off runs ngspice on one thread; without this file it may take more
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run_together(deck, count, work, schematic):
    folders = [work / f"copy{index}" for index in range(count)]
    for folder in folders:
        copy_run(deck, folder, schematic)
    started = time.monotonic()
    processes = []
    for folder in folders:
        log = open(folder / "cpu.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        processes.append((process, log))
    cpu = []
    for process, log in processes:
        _, status, usage = os.wait4(process.pid, 0)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0 or "\nError" in pathlib.Path(log.name).read_text(errors="replace"):
            raise RuntimeError(f"ngspice failed, see {log.name}")
        cpu.append(usage.ru_utime + usage.ru_stime)
    return sum(cpu) / len(cpu), time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "yarrow"))
    parser.add_argument("--work", default=str(ROOT / "build" / "cpu"))
    parser.add_argument("--side-by-side", type=int, default=8)
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"unknown bench: {' '.join(unknown)}")

    print(f"{'bench':10} {'stage':10} {'alone_s':>8} {'together_s':>10} {'wall_s':>7}", flush=True)
    for bench in args.benches:
        # the planted faults keep their own spec folders below the run, so only the run's own counts
        decks = [deck for deck in [pathlib.Path(args.run) / "spec" / BENCHES[bench]] if deck.exists()]
        if len(decks) != 1:
            raise RuntimeError(f"{bench}: expected one deck {BENCHES[bench]} under {args.run}, found {len(decks)}")
        for schematic in (True, False):
            stage = "schematic" if schematic else "extracted"
            work = pathlib.Path(args.work) / bench / stage
            alone, _ = run_together(decks[0], 1, work / "alone", schematic)
            together, wall = run_together(decks[0], args.side_by_side, work / "together", schematic)
            print(f"{bench:10} {stage:10} {alone:8.1f} {together:10.1f} {wall:7.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
