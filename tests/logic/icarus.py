"""Compile and run the sequencer's Icarus benches and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "manrail_seq.sv"
GATES = ROOT / "build" / "seq" / "manrail_seq.v"
MODEL = LOGIC / "regulator_model.sv"
TIMEOUT_S = 600

# Each run is (name, design, extra sources, parameters). The design is the RTL
# or the gate-level netlist that `make seq` synthesises for the SPICE netlist.
BENCHES = {
    "seq_tb": {
        "figure": "failures",
        "runs": [
            ("fast", RTL, [MODEL], {"Slow": 0}),
            ("slow", RTL, [MODEL], {"Slow": 1}),
            ("gates_slow", GATES, [MODEL], {"Slow": 1}),
        ],
    },
    "seq_reset": {
        "figure": "unknown_outputs",
        "runs": [
            ("rtl", RTL, [], {}),
            ("gates", GATES, [], {}),
        ],
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A bench that did not compile, did not finish or printed no figure."""


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.exists():
            raise BenchError(f"missing kit model {path}")
    return models


def parse_figures(text):
    """Every 'name = number' line of a log, refusing repeats and non-numbers."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
    return figures


def count_figure(figures, name):
    """A count that the bench must print, as a whole number of at least zero."""
    if name not in figures:
        raise BenchError(f"the bench printed no {name}")
    value = figures[name]
    if value < 0 or value != int(value):
        raise BenchError(f"{name} = {value} is not a count")
    return int(value)


def run_one(bench, run, design, sources, parameters, folder):
    if not design.exists():
        raise BenchError(f"missing {design.relative_to(ROOT)}; `make seq` writes the netlist")
    binary = folder / f"{bench}_{run}.vvp"
    log = folder / f"{bench}_{run}.log"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", bench, "-o", str(binary)]
    command += [f"-P{bench}.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in [LOGIC / f"{bench}.sv", design, *sources, *kit_models()]]
    built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed for {run}:\n{built.stderr[-3000:]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          timeout=TIMEOUT_S, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed for {run} (exit {done.returncode}), see {log}")
    return done.stdout


def summarise(name, outputs):
    """Report lines of several runs, each run's figures under its own name and the sum of the count."""
    total = 0
    lines = []
    for run, output in outputs:
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "MISMATCH")):
                lines.append(f"{run}: {line}")
        figures = parse_figures(output)
        total += count_figure(figures, name)
        for key, value in figures.items():
            lines.append(f"{run}_{key} = {value:g}")
    lines.append(f"{name} = {total}")
    return lines


def run_bench(bench, folder):
    setup = BENCHES[bench]
    outputs = []
    for run, design, sources, parameters in setup["runs"]:
        outputs.append((run, run_one(bench, run, design, sources, parameters, folder)))
    return summarise(setup["figure"], outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a sequencer bench in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", help="work folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or "")
    if not str(folder) or str(folder) == ".":
        parser.error("give --out or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = run_bench(args.bench, folder.resolve())
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
