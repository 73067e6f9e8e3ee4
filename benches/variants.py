#!/usr/bin/env python3
"""Run a whole-circuit deck once per input condition, each in its own ngspice process, then measure.

d_cosim starts its Verilog simulation once per ngspice process, so a deck cannot run a
second transient. Each condition is therefore a process of its own, and every process
gets the same header, so the same seed and the same mismatch sample. Each transient starts
from the settled state that a reset operating point of the same condition gives.
"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CONDITIONS = {
    "offset": [{"vcm": vcm, "vdiff": 0.0} for vcm in (-0.1, 0.0, 0.3)],
    "dc": [{"vcm": vcm, "vdiff": vdiff} for vcm in (0.0, -0.1, 0.3) for vdiff in (1e-3, 9e-3)],
    "step": [{"vcm": 0.0, "vdiff": 0.0, "vstep": 10e-3}],
}
# every locked bench runs at gain 100; a condition may name another gain_code
GAIN_100 = 3
HOLD_NAMES = ["azpa", "azna", "intpa", "intna", "azpb", "aznb", "intpb", "intnb"]
HELD = ["azpa", "azna", "intpa", "intna"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set: this bench runs under signoff")
    return value


def deck_text(deck, condition, header, netlist):
    lines = pathlib.Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    values = {"gain_code": GAIN_100, **condition}
    parameters = " ".join(f"{name}={value:.12g}" for name, value in values.items())
    body = [lines[0], f".include {header}", f".include {netlist}", f".param {parameters}"] + lines[1:]
    return "\n".join(body) + "\n"


def simulate(text, work, output="wave.txt"):
    """Run one deck in its own folder and return the path of the file it wrote."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (work / "run.sp").write_text(text)
    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    log_text = (work / "run.log").read_text(errors="replace")
    # an error can share a line with the progress output, so any mention counts; a co-simulator
    # that could not start leaves the phase lines static with no error
    if (result.returncode != 0 or "Error" in log_text or "simulation interrupted" in log_text.lower()
            or "mismatched XSPICE/co-simulator" in log_text):
        raise RuntimeError(f"{work / 'run.log'}: ngspice failed (exit {result.returncode})")
    wave = work / output
    if not wave.exists():
        raise RuntimeError(f"{wave}: not written")
    for line in log_text.splitlines():
        if "Total analysis time" in line:
            print(f"{work.name}: {line.strip()}", file=sys.stderr)
    return wave


def with_options(text, deck):
    """Deck text with the .options line of another deck after its title, so both keep one tolerance."""
    options = [line for line in pathlib.Path(deck).read_text().splitlines() if line.startswith(".options")]
    if len(options) != 1:
        raise RuntimeError(f"{deck} must hold exactly one .options line")
    lines = text.splitlines()
    return "\n".join(lines[:1] + options + lines[1:]) + "\n"


def hold_point(condition, header, netlist, work):
    """Nulling-loop nodes at the reset operating point of one input condition."""
    text = with_options(deck_text(ROOT / "benches" / "hold.spice", condition, header, netlist), ROOT / "benches" / "offset.spice")
    _, values = measure.load(simulate(text, work), HOLD_NAMES)
    return {name: column[0] for name, column in values.items()}


def settled_text(deck, condition, header, netlist, work, shift=None):
    """Deck text whose operating point holds stage a's integrator at its nulled level.

    The reset operating point of the same condition gives the nulled levels. .ic holds
    them through the deck's own operating point only, so that point is the closed loop
    with stage a amplifying and stage b nulling, and the transient starts there. shift
    moves the held levels, by node, to start from a displaced integrator.
    """
    point = hold_point(condition, header, netlist, work / "hold")
    for name, change in (shift or {}).items():
        point[name] += change
    held = " ".join(f"v(xdut.{name})={point[name]:.12g}" for name in HELD)
    lines = deck_text(deck, condition, header, netlist).splitlines()
    return "\n".join(lines[:1] + [f".ic {held}"] + lines[1:]) + "\n", point


def run(bench):
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    deck = ROOT / "benches" / f"{bench}.spice"
    for index, condition in enumerate(CONDITIONS[bench], start=1):
        work = folder / f"{bench}{index}"
        text, _ = settled_text(deck, condition, header, netlist, work)
        wave = simulate(text, work)
        (folder / f"{bench}{index}.txt").write_bytes(wave.read_bytes())
    return measure.main([bench, "--dir", str(folder)])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in CONDITIONS:
        print(f"usage: variants.py {{{','.join(CONDITIONS)}}}", file=sys.stderr)
        return 2
    try:
        return run(sys.argv[1])
    except (RuntimeError, OSError) as error:
        print(f"variants {sys.argv[1]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
