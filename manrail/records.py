"""Per-seed tables of mismatch runs, read from the post printouts that signoff sim leaves."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")
EXTRACTED = "manrail_core, extracted by Magic"
CORNER_ORDER = ("tt", "slow", "fast")
VREF = 1.2


class RecordError(ValueError):
    """A run folder that is missing a seed or holds a printout that cannot be read."""


@dataclass(frozen=True)
class Figure:
    key: str
    title: str
    unit: str
    # which end is the worst: "max", "min" or "abs" (largest magnitude)
    worst: str
    digits: int = 2


KINDS = {
    "dc": (Figure("vout_signed_error_mv", "VOUT error", "mV", "abs"),),
    "tran": (Figure("light_error_mv", "VOUT error at 0.1 mA", "mV", "abs"),
             Figure("settled_error_mv", "Settled VOUT error", "mV", "max"),
             Figure("undershoot_mv", "Undershoot", "mV", "max", 1),
             Figure("overshoot_mv", "Overshoot", "mV", "max", 1),
             Figure("wake_us", "Wake-up", "us", "max"),
             Figure("ready_margin_us", "READY margin", "us", "min")),
}


@dataclass
class Seed:
    corner: str
    number: int
    figures: dict
    errors: list = field(default_factory=list)

    def value(self, figure):
        return self.figures.get(figure.key)


@dataclass
class Run:
    label: str
    folder: Path
    kind: str
    seeds: list
    extracted: bool

    @property
    def corners(self):
        names = {seed.corner for seed in self.seeds}
        known = [name for name in CORNER_ORDER if name in names]
        return known + sorted(names - set(known))

    def of_corner(self, corner):
        return sorted((seed for seed in self.seeds if seed.corner == corner), key=lambda seed: seed.number)


# reading

def read_post(path):
    """Figures and measure errors of one post printout; any other line is an error."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    figures = {}
    errors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("measure error:"):
            errors.append(line.split(":", 1)[1].strip())
            continue
        match = FIGURE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {line!r} is not finite")
        figures[match["name"]] = value
    return figures, errors


def kind_of(folder):
    command = folder / "post.log.cmd"
    if not command.is_file():
        raise RecordError(f"{command}: missing, so the measurement is unknown")
    match = re.search(r"manrail\.measure (\w+)", command.read_text())
    if not match or match[1] not in KINDS:
        raise RecordError(f"{command}: no dc or tran measurement")
    return match[1]


def is_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"{cells}: missing, so the netlist is unknown")
    with cells.open() as handle:
        head = [next(handle, "") for _ in range(5)]
    return any(EXTRACTED in line for line in head)


def sample_folders(root):
    """Sample folders of a bench folder, or of the one bench of a run folder."""
    def samples_in(folder):
        return [path for path in folder.iterdir() if path.is_dir() and SAMPLE.match(path.name)]

    found = samples_in(root)
    if found:
        return root, found
    benches = [(folder, samples_in(folder)) for folder in sorted((root / "spec").glob("*")) if folder.is_dir()]
    benches = [(folder, samples) for folder, samples in benches if samples]
    if not benches:
        raise RecordError(f"{root}: no sample folders")
    if len(benches) > 1:
        raise RecordError(f"{root}: samples of {len(benches)} benches, name one bench folder")
    return benches[0]


def read_run(root, label=None, samples=None, corners=None):
    root = Path(root)
    if not root.is_dir():
        raise RecordError(f"{root}: no such run folder")
    bench, folders = sample_folders(root)
    seeds = []
    kinds = set()
    extracted = set()
    for folder in folders:
        match = SAMPLE.match(folder.name)
        kinds.add(kind_of(folder))
        extracted.add(is_extracted(folder))
        figures, errors = read_post(folder / "post.log")
        # the tran post prints the level, not its error
        if "vout_light_v" in figures:
            figures["light_error_mv"] = (figures["vout_light_v"] - VREF) * 1e3
        seeds.append(Seed(match["corner"], int(match["number"]), figures, errors))
    if len(kinds) != 1:
        raise RecordError(f"{bench}: samples of different measurements ({', '.join(sorted(kinds))})")
    if len(extracted) != 1:
        raise RecordError(f"{bench}: samples on different netlists")
    run = Run(label or root.name, bench, kinds.pop(), seeds, extracted.pop())

    # every corner must hold the same, complete set of sample numbers
    wanted = set(corners) if corners else set(run.corners)
    missing_corners = wanted - set(run.corners)
    if missing_corners:
        raise RecordError(f"{bench}: no samples at {', '.join(sorted(missing_corners))}")
    run.seeds = [seed for seed in run.seeds if seed.corner in wanted]
    count = samples or max(seed.number for seed in run.seeds)
    first = min(seed.number for seed in run.seeds)
    expected = set(range(first, first + count))
    for corner in run.corners:
        numbers = {seed.number for seed in run.of_corner(corner)}
        gaps = sorted(expected - numbers)
        if gaps:
            raise RecordError(f"{bench}: {corner} lacks sample {', '.join(map(str, gaps))} of {count}")
        extra = sorted(numbers - expected)
        if extra:
            raise RecordError(f"{bench}: {corner} holds sample {', '.join(map(str, extra))} beyond {count}")

    # a figure may only be missing where the post said why
    for seed in run.seeds:
        absent = [figure.key for figure in KINDS[run.kind] if seed.value(figure) is None]
        if absent and not seed.errors:
            raise RecordError(f"{bench}: {seed.corner} sample {seed.number} prints no "
                              f"{', '.join(absent)} and no measure error")
    return run


# statistics

@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    worst_seed: int
    worst: float
    failed: list

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def worst_of(pairs, worst):
    """The (seed, value) pair at the worst end; ties go to the lower seed number."""
    if worst == "max":
        rank = lambda pair: (-pair[1], pair[0])
    elif worst == "min":
        rank = lambda pair: (pair[1], pair[0])
    elif worst == "abs":
        rank = lambda pair: (-abs(pair[1]), pair[0])
    else:
        raise ValueError(f"unknown worst end {worst!r}")
    return min(pairs, key=rank)


def summarize(seeds, figure):
    pairs = [(seed.number, seed.value(figure)) for seed in seeds if seed.value(figure) is not None]
    failed = sorted(seed.number for seed in seeds if seed.value(figure) is None)
    if not pairs:
        return Summary(0, math.nan, math.nan, None, math.nan, failed)
    values = np.array([value for _, value in pairs])
    sigma = float(values.std(ddof=1)) if len(values) > 1 else math.nan
    seed, value = worst_of(pairs, figure.worst)
    return Summary(len(values), float(values.mean()), sigma, seed, value, failed)


def magnitude_bound(seeds, figure):
    """Mean plus 3 sigma of |figure|, the vout_mismatch row's statistic."""
    values = np.abs([seed.value(figure) for seed in seeds if seed.value(figure) is not None])
    if len(values) < 2:
        return math.nan
    return float(values.mean() + 3 * values.std(ddof=1))


# printing

def number(value, digits, signed=False):
    if value is None or math.isnan(value):
        return "no value"
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def list_table(caption, header, rows, indent=""):
    lines = [f"{indent}.. list-table:: {caption}", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"{indent}   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def netlist(run):
    return "extracted core" if run.extracted else "schematic core"


def seed_table(run):
    figures = KINDS[run.kind]
    signed = run.kind == "dc"
    if len(figures) == 1:
        figure = figures[0]
        header = ["Seed"] + [f"{figure.title} at {corner} ({figure.unit})" for corner in run.corners]
        by_corner = {corner: {seed.number: seed for seed in run.of_corner(corner)} for corner in run.corners}
        rows = []
        for seed_number in sorted(by_corner[run.corners[0]]):
            rows.append([str(seed_number)] + [number(by_corner[corner][seed_number].value(figure),
                                                     figure.digits, signed) for corner in run.corners])
    else:
        header = ["Corner", "Seed"] + [f"{figure.title} ({figure.unit})" for figure in figures]
        rows = [[corner, str(seed.number)] + [number(seed.value(figure), figure.digits, figure.worst == "abs")
                                              for figure in figures]
                for corner in run.corners for seed in run.of_corner(corner)]
    caption = f"Seeds of run {run.label} ({netlist(run)})"
    return list_table(caption, header, rows)


def summary_table(run):
    header = ["Figure", "Corner", "Seeds", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Worst (seed)"]
    rows = []
    for figure in KINDS[run.kind]:
        signed = figure.worst == "abs"
        for corner in run.corners:
            summary = summarize(run.of_corner(corner), figure)
            seeds = str(summary.count)
            if summary.failed:
                seeds += f" (no value: {', '.join(map(str, summary.failed))})"
            worst = f"{number(summary.worst, figure.digits, signed)} ({summary.worst_seed})" \
                if summary.count else "no value"
            rows.append([f"{figure.title} ({figure.unit})", corner, seeds,
                         number(summary.mean, figure.digits, signed), number(summary.sigma, figure.digits),
                         number(summary.low, figure.digits, signed), number(summary.high, figure.digits, signed),
                         worst])
    lines = list_table(f"Summary of run {run.label}, sigma over the seeds (n - 1)", header, rows)
    if run.kind == "dc":
        figure = KINDS["dc"][0]
        bounds = ", ".join(f"{number(magnitude_bound(run.of_corner(corner), figure), 2)} mV at {corner}"
                           for corner in run.corners)
        lines += [f"Mean + 3 sigma of \\|VOUT error\\| (the vout_mismatch row's statistic): {bounds}.", ""]
    return lines


def misses(run):
    lines = []
    for seed in sorted(run.seeds, key=lambda seed: (run.corners.index(seed.corner), seed.number)):
        absent = [figure.title for figure in KINDS[run.kind] if seed.value(figure) is None]
        if absent or seed.errors:
            lines.append(f"- {seed.corner}, seed {seed.number}: {'; '.join(seed.errors)}"
                         + (f" (no {', '.join(absent)})" if absent else ""))
    if lines:
        return ["Measure errors:", ""] + lines + [""]
    return ["Every seed regulates and prints every figure.", ""]


def mismatch_report(runs):
    lines = []
    for run in runs:
        lines += seed_table(run) + summary_table(run) + misses(run)
    return "\n".join(lines).rstrip() + "\n"


def sheet_cell(run, corner, figure):
    summary = summarize(run.of_corner(corner), figure)
    if not summary.count:
        return "no value"
    signed = figure.worst == "abs"
    if figure.worst == "abs":
        bound = f"{number(summary.low, figure.digits, True)} to {number(summary.high, figure.digits, True)}"
    elif figure.worst == "min":
        bound = number(summary.low, figure.digits)
    else:
        bound = number(summary.high, figure.digits)
    cell = f"{bound}, worst {number(summary.worst, figure.digits, signed)} (seed {summary.worst_seed})"
    if summary.failed:
        cell += f", no value on seeds {', '.join(map(str, summary.failed))}"
    return cell


def sheet_report(runs):
    """One column per corner, one row per figure; two runs of one bench at one corner are an error."""
    sources = {}
    for run in runs:
        for corner in run.corners:
            if (run.kind, corner) in sources:
                raise RecordError(f"{run.kind} at {corner} is in runs {sources[run.kind, corner].label} "
                                  f"and {run.label}")
            sources[run.kind, corner] = run
    order = {name: index for index, name in enumerate(CORNER_ORDER)}
    corners = sorted({corner for _, corner in sources}, key=lambda corner: (order.get(corner, len(order)), corner))

    header = ["Figure"] + corners
    rows = []
    for kind, prefix in (("dc", "dc bench"), ("tran", "whole circuit")):
        if not any(run.kind == kind for run in runs):
            continue
        for figure in KINDS[kind]:
            bound = "mean +- 3 sigma" if figure.worst == "abs" else \
                ("mean - 3 sigma" if figure.worst == "min" else "mean + 3 sigma")
            row = [f"{figure.title}, {prefix} ({figure.unit}), {bound}"]
            row += [sheet_cell(sources[kind, corner], corner, figure) if (kind, corner) in sources else "not run"
                    for corner in corners]
            rows.append(row)
            if kind == "dc":
                row = ["\\|VOUT error\\|, dc bench (mV), mean + 3 sigma, the vout_mismatch row's statistic"]
                row += [number(magnitude_bound(sources[kind, corner].of_corner(corner), figure), figure.digits)
                        if (kind, corner) in sources else "not run" for corner in corners]
                rows.append(row)

    names = [f"{run.label} ({', '.join(run.corners)}, {len(run.of_corner(run.corners[0]))} seeds, {netlist(run)})"
             for run in runs]
    lines = list_table("VOUT error and load steps under mismatch", header, rows)
    lines += [f"Runs: {'; '.join(names)}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def parse_run(text):
    """RUNDIR or LABEL=RUNDIR."""
    if "=" in text:
        label, folder = text.split("=", 1)
        return label, folder
    return None, text


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of mismatch runs made with signoff sim")
    parser.add_argument("table", choices=["mismatch", "sheet"],
                        help="mismatch: per-seed tables and summaries; sheet: one table over the runs")
    parser.add_argument("runs", nargs="+", metavar="[LABEL=]RUNDIR",
                        help="run folder of signoff sim, or one bench folder of it")
    parser.add_argument("--samples", help="samples each corner must hold, one for every run or a comma list")
    parser.add_argument("--corners", help="corners to read, comma separated")
    args = parser.parse_args(argv)
    corners = args.corners.split(",") if args.corners else None
    samples = [int(count) for count in args.samples.split(",")] if args.samples else [None]
    if len(samples) == 1:
        samples *= len(args.runs)
    if len(samples) != len(args.runs):
        parser.error(f"--samples gives {len(samples)} counts for {len(args.runs)} runs")
    try:
        runs = [read_run(folder, label, count, corners)
                for (label, folder), count in zip(map(parse_run, args.runs), samples)]
        text = mismatch_report(runs) if args.table == "mismatch" else sheet_report(runs)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
