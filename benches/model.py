#!/usr/bin/env python3
"""The real-number model against the transistors at one corner: block runs, two DC inputs, the model."""

import math
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

INPUTS = (1e-3, 9e-3)


class BenchError(Exception):
    pass


def figures(text, names, source):
    """The named 'name = number' figures of a command's output, each given exactly once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or name.strip() not in names:
            continue
        if name.strip() in found:
            raise BenchError(f"{source}: {name.strip()} given twice")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{source}: unreadable line {line!r}") from None
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no {name}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return found


def closed_loop_gain(low, high, inputs=INPUTS):
    """Gain from the mean output (out - ref) at the two inputs."""
    return (high - low) / (inputs[1] - inputs[0])


def match_pct(model_gain, transistor_gain):
    if transistor_gain == 0:
        raise BenchError("the transistors give no gain")
    return 100 * abs(model_gain / transistor_gain - 1)


def output_level(path):
    time, wave = measure.load(path, measure.OFFSET_NAMES)
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    return measure.window_mean(time, output, *measure.READ)


def command(arguments, log):
    """Run a step of the bench, keep its output in log, and return its standard output."""
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(arguments)} failed (exit {result.returncode}), see {log}")
    return result.stdout


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run():
    folder = pathlib.Path(variants.environment("SIGNOFF_DIR"))
    header = variants.environment("SIGNOFF_HEADER")
    netlist = variants.environment("SIGNOFF_NETLIST")
    params = folder / "params" / "params.txt"
    spent = {}

    start = cpu_seconds()
    command(["model/params.py", "--out", str(folder / "params")], folder / "params.log")
    if not params.exists():
        raise BenchError(f"{params}: not written")
    spent["block runs"] = cpu_seconds() - start

    # one transient a process, the offset bench's deck at 0 V common mode from its settled start
    start = cpu_seconds()
    levels = []
    for index, vdiff in enumerate(INPUTS, start=1):
        work = folder / f"gain{index}"
        text, _ = variants.settled_text(ROOT / "benches" / "offset.spice", {"vcm": 0.0, "vdiff": vdiff}, header, netlist, work)
        levels.append(output_level(variants.simulate(text, work)))
    transistor_gain = closed_loop_gain(*levels)
    spent["transistor runs"] = cpu_seconds() - start

    start = cpu_seconds()
    gain = figures(command(["model/run.py", "gain", "--params", str(params), "--out", str(folder / "model_gain")],
                           folder / "model_gain.log"), ["model_gain"], "model/run.py gain")
    spent["model gain"] = cpu_seconds() - start
    start = cpu_seconds()
    noise = figures(command(["model/run.py", "noise", "--params", str(params), "--out", str(folder / "model_noise")],
                            folder / "model_noise.log"), ["noise_1hz_ratio", "model_white_nv"], "model/run.py noise")
    spent["model noise"] = cpu_seconds() - start

    for part, seconds in spent.items():
        print(f"model bench: {part} took {seconds:.1f} s of CPU", file=sys.stderr)
    return [
        ("gain_match_pct", match_pct(gain["model_gain"], transistor_gain)),
        ("noise_1hz_ratio", noise["noise_1hz_ratio"]),
        ("clocked_nv", noise["model_white_nv"]),
        ("model_gain", gain["model_gain"]),
        ("gain_transistor", transistor_gain),
    ]


def main():
    try:
        results = run()
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
