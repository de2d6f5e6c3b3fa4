"""gm/ID tables and the pass-device leakage sweep, from ngspice DC sweeps."""

import argparse
import csv
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from manrail.kit import CORNERS, header

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DEVICES = {
    "nfet_01v8": {"sign": 1, "lengths": [0.15, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8": {"sign": -1, "lengths": [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"sign": -1, "lengths": [0.35, 0.5, 1.0, 2.0, 4.0]},
}
WIDTH = 10.0
VDS = 0.6
LEAKAGE_LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5]


def device_line(device, length, width=WIDTH):
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"XM1 d g 0 0 sky130_fd_pr__{device} w={width} l={length} "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    table = folder / "out.txt"
    if not table.exists():
        raise RuntimeError(f"ngspice wrote no table in {folder}")
    data = np.loadtxt(table, ndmin=2)
    if data.size == 0:
        raise RuntimeError(f"empty table in {folder}")
    return data


def sweep(device, corner, length, folder):
    """VGS sweep at |VDS| = 0.6 V: id, gm, gds and vth from the model."""
    sign = DEVICES[device]["sign"]
    model = f"@m.xm1.msky130_fd_pr__{device}"
    deck = "\n".join([
        f"gm/ID sweep {device} L={length} {corner}",
        header(corner).rstrip(),
        device_line(device, length),
        f"Vd d 0 {sign * VDS}",
        "Vg g 0 0",
        ".control",
        "set num_threads=1",
        f"save {model}[id] {model}[gm] {model}[gds] {model}[vth]",
        f"dc Vg 0 {sign * 1.8} {sign * 0.01}",
        f"wrdata out.txt {model}[id] {model}[gm] {model}[gds] {model}[vth]",
        ".endc",
        ".end",
    ]) + "\n"
    data = simulate(deck, folder)
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    vth = np.abs(data[:, 7])
    rows = []
    for index in range(len(vgs)):
        if current[index] <= 0:
            continue
        rows.append([length, round(vgs[index], 4), current[index] / WIDTH,
                     gm[index] / current[index], gds[index] / current[index], vth[index]])
    return rows


def leakage(length, folder):
    """Off current of pfet_01v8 at the fast corner, 85 C, 1.95 V across it."""
    model = "@m.xm1.msky130_fd_pr__pfet_01v8"
    deck = "\n".join([
        f"pfet_01v8 leakage L={length}",
        header("fast", temp=85, vdd=1.95).rstrip(),
        device_line("pfet_01v8", length),
        "Vd d 0 -1.95",
        "Vg g 0 0",
        ".control",
        "set num_threads=1",
        f"save {model}[id]",
        "op",
        f"wrdata out.txt {model}[id]",
        ".endc",
        ".end",
    ]) + "\n"
    data = simulate(deck, folder)
    return abs(data[0, 1]) / WIDTH


def write_csv(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write gm/ID tables and the leakage sweep")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)

    with tempfile.TemporaryDirectory(prefix="gmid") as scratch:
        scratch = Path(scratch)
        jobs = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for device, spec in DEVICES.items():
                for corner in CORNERS:
                    for length in spec["lengths"]:
                        folder = scratch / f"{device}_{corner}_{length}"
                        jobs[(device, corner, length)] = pool.submit(sweep, device, corner, length, folder)
            leaks = {length: pool.submit(leakage, length, scratch / f"leak_{length}")
                     for length in LEAKAGE_LENGTHS}

        columns = ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "gds_id_per_v", "vth_v"]
        for device, spec in DEVICES.items():
            for corner in CORNERS:
                rows = []
                for length in spec["lengths"]:
                    rows += jobs[(device, corner, length)].result()
                write_csv(out / f"{device}_{corner}.csv", columns, rows)
        write_csv(out / "leakage_pfet_01v8.csv", ["l_um", "ioff_a_per_um"],
                  [[length, future.result()] for length, future in leaks.items()])

    for length in LEAKAGE_LENGTHS:
        print(f"pfet_01v8 L={length} um: {leaks[length].result() * 1e9:.3g} nA/um off at ff, 85 C, 1.95 V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
