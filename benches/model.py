#!/usr/bin/env python3
"""The real-number model against the transistors at one corner: block runs, the transistors at every gain, the model."""

import math
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import variants  # noqa: E402

INPUTS = (1e-3, 9e-3)
GAINS = (10, 20, 50, 100, 200, 500, 1000)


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


def worst_match_pct(model_gains, transistor_gains, gains=GAINS):
    """Largest |model / transistors - 1| in % over the gains, each gain required on both sides."""
    for gain in gains:
        if gain not in model_gains or gain not in transistor_gains:
            raise BenchError(f"no gain of {gain} from {'the model' if gain not in model_gains else 'the transistors'}")
    return max(match_pct(model_gains[gain], transistor_gains[gain]) for gain in gains)


def output_level(path):
    time, wave = measure.load(path, measure.OFFSET_NAMES)
    output = [out - ref for out, ref in zip(wave["out"], wave["ref"])]
    return measure.window_mean(time, output, *measure.READ)


def command(arguments, log, environment=None):
    """Run a step of the bench, keep its output in log, and return its standard output."""
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(arguments)} failed (exit {result.returncode}), see {log}")
    return result.stdout


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(spent):
    folder = pathlib.Path(variants.environment("SIGNOFF_DIR"))
    header = variants.environment("SIGNOFF_HEADER")
    netlist = variants.environment("SIGNOFF_NETLIST")
    params = folder / "params" / "params.txt"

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
    model_gains = {}
    for gain in GAINS:
        model_gains[gain] = figures(command(["model/run.py", "gain", "--params", str(params), "--gain", str(gain),
                                             "--out", str(folder / f"model_gain_{gain}")], folder / f"model_gain_{gain}.log"),
                                    ["model_gain"], f"model/run.py gain --gain {gain}")["model_gain"]
    spent["model gains"] = cpu_seconds() - start

    start = cpu_seconds()
    noise = figures(command(["model/run.py", "noise", "--params", str(params), "--out", str(folder / "model_noise")],
                            folder / "model_noise.log"), ["model_white_nv"], "model/run.py noise")
    ratio = figures(command(["model/run.py", "ratio", "--params", str(params), "--out", str(folder / "model_ratio")],
                            folder / "model_ratio.log"), ["noise_1hz_ratio"], "model/run.py ratio")
    spent["model noise"] = cpu_seconds() - start
    start = cpu_seconds()
    converge = figures(command(["model/run.py", "converge", "--params", str(params), "--out", str(folder / "model_converge")],
                               folder / "model_converge.log"), ["converge_us", "converge_ratio"], "model/run.py converge")
    spent["model convergence"] = cpu_seconds() - start

    # static gains of the transistors at every gain, in a folder of their own
    start = cpu_seconds()
    static = folder / "static"
    static.mkdir(parents=True, exist_ok=True)
    names = [f"static_gain_{gain}" for gain in GAINS]
    found = figures(command(["benches/gains.py", "static"], folder / "static.log", {**os.environ, "SIGNOFF_DIR": str(static)}),
                    names, "benches/gains.py static")
    static_gains = {gain: found[f"static_gain_{gain}"] for gain in GAINS}
    spent["transistor static gains"] = cpu_seconds() - start

    results = [
        ("gain_match_pct", match_pct(model_gains[100], transistor_gain)),
        ("gain_match_gains_pct", worst_match_pct(model_gains, static_gains)),
        ("noise_1hz_ratio", ratio["noise_1hz_ratio"]),
        ("clocked_nv", noise["model_white_nv"]),
        ("converge_us", converge["converge_us"]),
        ("converge_ratio", converge["converge_ratio"]),
        ("model_gain", model_gains[100]),
        ("gain_transistor", transistor_gain),
    ]
    results += [(f"model_gain_{gain}", model_gains[gain]) for gain in GAINS]
    results += [(f"static_gain_{gain}", static_gains[gain]) for gain in GAINS]
    return results


def main():
    spent = {}
    try:
        results = run(spent)
    except (BenchError, measure.MeasureError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for part, seconds in spent.items():
            print(f"model bench: {part} took {seconds:.1f} s of CPU", file=sys.stderr)
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
