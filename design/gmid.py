#!/usr/bin/env python3
"""Build the gm/ID tables of build/gmid/ by running design/gmid.spice per device and corner."""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
LENGTHS = [0.15, 0.25, 0.5, 1, 2, 4, 8]
DEVICES = {
    "nfet_01v8": (1, LENGTHS),
    "nfet_01v8_lvt": (1, LENGTHS),
    "pfet_01v8": (-1, LENGTHS),
    "pfet_01v8_lvt": (-1, [0.35, 0.42, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_hvt": (-1, LENGTHS),
}
WIDTH = 5.0
DIODE_CURRENT = 1e-6
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def wrapper(device, corner, out):
    polarity, lengths = DEVICES[device]
    section, temp = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    junction = f"ad={WIDTH * 0.29:.4g} as={WIDTH * 0.29:.4g} pd={2 * (WIDTH + 0.29):.4g} ps={2 * (WIDTH + 0.29):.4g}"
    params = " ".join(f"l{k + 1}={length}" for k, length in enumerate(lengths))
    return "\n".join([
        f"gm/ID table {device} {corner}",
        f".lib {LIBRARY} {section}",
        f".temp {temp}",
        f".param pol={polarity} {params}",
        ".subckt dut d g s b l=1",
        f"xm d g s b {model} w={WIDTH} l={{l}} nf=1 {junction}",
        ".ends",
        ".control",
        f"set dev = {model}",
        f"set out = {out}",
        ".endc",
        f".include {ROOT / 'design/gmid.spice'}",
        ".end",
        "",
    ])


def read_columns(path):
    rows = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        rows.append([float(value) for value in fields])
    if not rows:
        raise RuntimeError(f"{path}: no data")
    return rows


def run_one(device, corner, destination):
    polarity, lengths = DEVICES[device]
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = pathlib.Path(work)
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "deck.spice").write_text(wrapper(device, corner, "table"))
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "rror" in log.replace("errors: 0", ""):
            raise RuntimeError(f"{device} {corner}: ngspice failed\n{log[-2000:]}")

        table = []
        flicker = []
        for k, length in enumerate(lengths, start=1):
            # wrdata writes an (x, y) pair of columns for every vector
            for row in read_columns(work / f"table_dc{k}.txt"):
                vgs = row[0]
                current, gm, gds, vdsat, vth, cgg = (abs(row[i]) for i in (1, 3, 5, 7, 9, 11))
                if current < 1e-12 * WIDTH:
                    continue
                table.append([length, vgs, current / WIDTH, gm / current, gds / current, vdsat, vth, cgg / WIDTH])
            spectrum = read_columns(work / f"table_noise{k}.txt")
            density = {round(row[0]): row[1] for row in spectrum}
            if 1 not in density or 10000 not in density:
                raise RuntimeError(f"{device} {corner}: noise spectrum lacks 1 Hz or 10 kHz")
            white = density[10000]
            flicker_1hz = max(density[1] ** 2 - white ** 2, 0.0) ** 0.5
            flicker.append([length, flicker_1hz, white, flicker_1hz * (WIDTH * length) ** 0.5])

    with open(destination / f"{device}_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l", "vgs", "id_w", "gm_id", "gds_id", "vdsat", "vth", "cgg_w"])
        writer.writerows([[f"{value:.6g}" for value in row] for row in table])
    with open(destination / f"{device}_{corner}_flicker.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l", "vn_1hz", "vn_10khz", "vn_1hz_um"])
        writer.writerows([[f"{value:.6g}" for value in row] for row in flicker])
    return f"{device} {corner}: {len(table)} points"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    parser.add_argument("--jobs", type=int, default=max(1, min(4, os.cpu_count() or 1)))
    args = parser.parse_args()
    destination = pathlib.Path(args.out)
    destination.mkdir(parents=True, exist_ok=True)

    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_one, device, corner, destination): (device, corner)
                for device in DEVICES for corner in CORNERS}
        for job in concurrent.futures.as_completed(jobs):
            try:
                print(job.result())
            except Exception as error:  # noqa: BLE001
                failures += 1
                print(f"FAILED {jobs[job]}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
