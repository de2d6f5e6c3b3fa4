"""Figures of signoff sim run folders, gathered into one table per record."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MEASURE_ERROR = "measure error:"

# figures of each bench, in table order
TRAN = ("undershoot_mv", "overshoot_mv", "rebound_mv", "dip_mv", "crossings_up", "crossings_down",
        "recovery_up_us", "recovery_down_us", "wake_us", "ready_margin_us", "wake_min_v",
        "wake_peak_v", "settled_error_mv", "step_high_ma")
FIGURES = {
    "tran": TRAN,
    "tran_leg": TRAN,
    "check_tran_20p": TRAN,
    "core_step": ("undershoot_mv", "vout_v", "i_step_ma"),
    "core_step_leg": ("undershoot_mv", "vout_v", "i_step_ma"),
    "edges": tuple(f"{kind}_{edge}_mv" for edge in ("100n", "1u", "10u")
                   for kind in ("undershoot", "overshoot")) + ("settled_100n_mv",),
}

# benches without a post step
ECHOED = ("core_step", "core_step_leg")


class RecordError(ValueError):
    """A run folder whose figures cannot be read."""


def post_figures(path):
    """Figures and measure errors of a post step's log, where every line must be one or the other."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}: the run holds no measured figures there")
    figures, errors = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(MEASURE_ERROR):
            errors.append(line[len(MEASURE_ERROR):].strip())
            continue
        match = FIGURE.match(line)
        try:
            figures[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise RecordError(f"{path}, line {number}: unparsed line {line.strip()!r}") from None
    return figures, errors


def echoed_figures(path, names):
    """Named figures that a deck echoed into its ngspice log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}: the deck did not run there")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise RecordError(f"{path}: {match[1]} is printed twice")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{path}: unparsed value {match[2]!r} of {match[1]}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        stops = [line.strip() for line in path.read_text(errors="replace").splitlines()
                 if line.startswith("ERROR:")]
        reason = f" ({stops[0]})" if stops else ""
        raise RecordError(f"{path} prints no {', '.join(missing)}{reason}")
    return figures, []


def case_figures(folder):
    """Figures of one bench at one case, from its post step's log or else its own echoes."""
    folder = Path(folder)
    bench = folder.parent.name
    if bench in ECHOED:
        return echoed_figures(folder / "run.log", FIGURES[bench])
    return post_figures(folder / "post.log")


def collect(run):
    """{(bench, case): (figures, errors)} of every bench and case in a run folder."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise RecordError(f"no {spec}: {run} is not a signoff sim run folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for case in sorted(path for path in bench.iterdir() if path.is_dir()):
            try:
                table[bench.name, case.name] = case_figures(case)
            except RecordError as error:
                table[bench.name, case.name] = ({}, [str(error)])
    if not table:
        raise RecordError(f"{spec} holds no bench")
    return table


def format_value(value):
    return f"{value:.0f}" if value == int(value) and abs(value) < 100 else f"{value:.4g}"


def lines(run):
    out = []
    for (bench, case), (figures, errors) in collect(run).items():
        names = FIGURES.get(bench, tuple(figures))
        shown = [f"{name}={format_value(figures[name])}" if name in figures else f"{name}=none"
                 for name in names]
        out.append(f"{Path(run).name} {bench} {case}: {', '.join(shown)}")
        out += [f"  error: {error}" for error in errors]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of signoff sim run folders")
    parser.add_argument("runs", nargs="+", help="--out folders of signoff sim")
    args = parser.parse_args(argv)
    status = 0
    for run in args.runs:
        try:
            found = lines(run)
        except RecordError as error:
            print(f"record error: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(found))
        if any(line.startswith("  error:") or "=none" in line for line in found):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
