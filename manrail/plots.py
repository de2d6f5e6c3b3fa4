"""Plots of tran raw files, the datasheet set and the load-edge figures."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from manrail.measure import MeasureError, settled
from manrail.raw import RawError, read_plot
from manrail.runfigures import RecordError, post_figures

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
LOADS = (("100u", "0.1 mA"), ("5m", "5 mA"))
SUPPLIES = ("1.5", "1.95")
BAND = (1.176, 1.224)

# tran bench events (s)
ENABLE = 0.5e-6
STEP_UP = 14e-6
STEP_DOWN = 24e-6

# line bench step up (s)
LINE_UP = 12e-6

# 800 x 500 px
SIZE = (8, 5)
DPI = 100


class PlotError(RuntimeError):
    """A plot whose input is missing or unusable."""


def raw_file(spec, bench, run, stem=None):
    path = Path(spec) / bench / run / f"{stem or bench}.raw"
    if not path.is_file():
        raise PlotError(f"no raw file {path}: the {bench} bench wrote none at {run} in this run")
    return path


def waveform(path, kind):
    try:
        return read_plot(path, kind)
    except RawError as error:
        raise PlotError(str(error)) from error


def real(plot, name):
    try:
        return np.real(plot[name])
    except KeyError as error:
        raise PlotError(str(error)) from error


def save(figure, png, dpi=DPI):
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=dpi)
    plt.close(figure)
    return Path(png)


def finish(figure, axes, title, label):
    for axis in np.ravel(axes):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"{title}\n{label}", fontsize=10)
    figure.tight_layout()


def span(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    return time[mask], values[mask]


def worst_case(spec, row):
    """Run folder and value of the row's lowest figure in spec/values.csv."""
    table = Path(spec) / "values.csv"
    if not table.is_file():
        raise PlotError(f"no {table}: the run left no table of figures")
    found = []
    with table.open() as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row:
                continue
            try:
                found.append((float(line["value"]), line["where"]))
            except (TypeError, ValueError):
                raise PlotError(f"{table}: unparsed value {line['value']!r} of {row} at {line['where']}")
    if not found:
        raise PlotError(f"{table} has no figure of the row {row}")
    value, where = min(found)
    folder = where.replace("=", "_").replace(" ", "_")
    case = ", ".join(part.replace("=", " ") for part in where.split())
    return folder, value, case


# one tran raw file

def plot_tran_file(raw, png, title="Wake-up and load steps, tt"):
    plot = waveform(raw, "transient")
    time = real(plot, "time") * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1]})
    axes[0].plot(time, real(plot, "v(vout)"), color="tab:blue", linewidth=1)
    axes[0].axhspan(*BAND, color="tab:green", alpha=0.15, linewidth=0)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(title)
    axes[1].plot(time, real(plot, "v(en)"), label="EN", linewidth=1)
    axes[1].plot(time, real(plot, "v(ready)"), label="READY", linewidth=1)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].plot(time, real(plot, "i(vsense)") * 1e3, color="tab:red", linewidth=1)
    axes[2].set_ylabel("step leg (mA)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    return save(figure, png, dpi=80)


def plot_steps_file(raw, png, compare=None, title="Load steps, tt, 200 pF"):
    """VOUT around both load steps, with an optional second run overlaid."""
    runs = [(raw, "with spike detection")]
    if compare:
        runs.append((compare, "coupling capacitors removed"))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for path, label in runs:
        plot = waveform(path, "transient")
        time = real(plot, "time")
        vout = real(plot, "v(vout)")
        for axis, start in zip(axes, (STEP_UP, STEP_DOWN)):
            window_time, window = span(time, vout, start - 0.5e-6, start + 4e-6)
            axis.plot((window_time - start) * 1e6, window, linewidth=1, label=label)
    axes[0].set_title("0.1 to 5 mA")
    axes[1].set_title("5 to 0.1 mA")
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time after the step (us)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, png, dpi=80)


# whole-circuit transient

def plot_tran(spec, png, label, corners=CORNERS):
    figure, axes = plt.subplots(1, 3, figsize=SIZE,
                                gridspec_kw={"width_ratios": [2, 1, 1]})
    for corner in corners:
        plot = waveform(raw_file(spec, "tran", corner), "transient")
        time, vout = real(plot, "time"), real(plot, "v(vout)")
        for axis, start, stop, zero in ((axes[0], 0, STEP_UP, 0),
                                        (axes[1], STEP_UP - 0.3e-6, STEP_UP + 3e-6, STEP_UP),
                                        (axes[2], STEP_DOWN - 0.3e-6, STEP_DOWN + 3e-6, STEP_DOWN)):
            window_time, window = span(time, vout, start, stop)
            axis.plot((window_time - zero) * 1e6, window, color=COLORS.get(corner), linewidth=1, label=corner)
    for axis in axes:
        axis.axhspan(*BAND, color="tab:gray", alpha=0.12, linewidth=0)
    axes[0].axvline(ENABLE * 1e6, color="black", linewidth=0.6, linestyle=":")
    axes[0].set_title("wake-up, EN at 0.5 us", fontsize=9)
    axes[1].set_title("0.1 to 5 mA", fontsize=9)
    axes[2].set_title("5 to 0.1 mA", fontsize=9)
    axes[0].set_xlabel("time (us)")
    axes[1].set_xlabel("after the step (us)")
    axes[2].set_xlabel("after the step (us)")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8, loc="lower right")
    finish(figure, axes, "Wake-up and load steps, 200 pF", label)
    return save(figure, png)


def plot_nocap(spec, png, label, corner="tt"):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for bench, name in (("tran", "with the coupling capacitors"), ("tran_nocap", "coupling capacitors removed")):
        plot = waveform(raw_file(spec, bench, corner, "tran"), "transient")
        time, vout = real(plot, "time"), real(plot, "v(vout)")
        for axis, start in zip(axes, (STEP_UP, STEP_DOWN)):
            window_time, window = span(time, vout, start - 0.3e-6, start + 3e-6)
            axis.plot((window_time - start) * 1e6, window, linewidth=1, label=name)
    axes[0].set_title("0.1 to 5 mA", fontsize=9)
    axes[1].set_title("5 to 0.1 mA", fontsize=9)
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("after the step (us)")
    axes[1].legend(fontsize=8, loc="upper right")
    finish(figure, axes, f"Load steps with and without spike detection, {corner}, 200 pF", label)
    return save(figure, png)


# small-signal benches

def plot_loop(spec, png, label):
    run, margin, where = worst_case(spec, "phase_margin")
    plot = waveform(raw_file(spec, "loop", run), "ac")
    frequency = real(plot, "frequency")
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].semilogx(frequency, real(plot, "loop_db"), linewidth=1)
    axes[0].axhline(0, color="black", linewidth=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].semilogx(frequency, real(plot, "loop_phase"), linewidth=1)
    axes[1].axhline(-180, color="black", linewidth=0.6)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    finish(figure, axes, f"Loop broken at VSNS, {where} (least margin, {margin:.1f} deg)", label)
    return save(figure, png)


def plot_psrr(spec, png, label, corners=CORNERS):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        for load, name in LOADS:
            plot = waveform(raw_file(spec, "psrr", f"{corner}_iload_{load}"), "ac")
            axis.semilogx(real(plot, "frequency"), real(plot, "rejection_db"), color=COLORS.get(corner),
                          linestyle="-" if load == "100u" else "--", linewidth=1, label=f"{corner}, {name}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, 20 log |vin/vout| (dB)")
    axis.legend(fontsize=8, ncol=2)
    finish(figure, axis, "Rejection of VIN ripple, loop closed, 200 pF", label)
    return save(figure, png)


# supply and load

def plot_line(spec, png, label, corners=CORNERS):
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for corner in corners:
        plot = waveform(raw_file(spec, "line", corner), "transient")
        time = real(plot, "time")
        window_time, vout = span(time, real(plot, "v(vout)"), LINE_UP - 1e-6, time[-1])
        axes[0].plot(window_time * 1e6, vout, color=COLORS.get(corner), linewidth=1, label=corner)
        window_time, vin = span(time, real(plot, "v(vin)"), LINE_UP - 1e-6, time[-1])
        axes[1].plot(window_time * 1e6, vin, color=COLORS.get(corner), linewidth=1)
    axes[0].axhspan(*BAND, color="tab:gray", alpha=0.12, linewidth=0)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8, loc="upper right")
    axes[1].set_ylabel("VIN (V)")
    axes[1].set_xlabel("time (us)")
    finish(figure, axes, "1 us VIN step between 1.5 and 1.95 V at 5 mA, 200 pF", label)
    return save(figure, png)


def plot_dc(spec, png, label, corners=CORNERS):
    figure, axis = plt.subplots(figsize=SIZE)
    currents = [0.1, 5.0]
    for corner in corners:
        for supply in SUPPLIES:
            levels = []
            for load, _ in LOADS:
                plot = waveform(raw_file(spec, "dc", f"{corner}_iload_{load}_vdd_{supply}"), "transient")
                time = real(plot, "time")
                try:
                    levels.append(settled(time, real(plot, "v(vout)"), time[-1] - 2e-6, time[-1]))
                except MeasureError as error:
                    raise PlotError(f"dc at {corner}, {load}, {supply} V: {error}") from error
            axis.plot(currents, levels, color=COLORS.get(corner), marker="o",
                      linestyle="-" if supply == "1.5" else "--", linewidth=1,
                      label=f"{corner}, VIN {supply} V")
    axis.set_xscale("log")
    axis.set_xticks(currents, ["0.1", "5"])
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("settled VOUT (V)")
    axis.legend(fontsize=8, ncol=3)
    finish(figure, axis, "Settled VOUT against load and VIN, limits 1.176 to 1.224 V", label)
    return save(figure, png)


# model against transistors

def load_current(plot, path):
    names = [name for name in plot.names if name.lower().startswith("i(")]
    if not names:
        raise PlotError(f"{path} holds no load current (no i(...) vector)")
    return real(plot, names[0])


def step_edge(time, current, path):
    """Time at which the load current first passes half its largest change, and
    the current turned positive, whichever sense the file gives it."""
    change = current - current[0]
    extreme = int(np.argmax(np.abs(change)))
    if abs(change[extreme]) < 1e-4:
        raise PlotError(f"the load current in {path} never steps by 0.1 mA")
    sign = np.sign(change[extreme])
    index = int(np.argmax(sign * change >= 0.5 * abs(change[extreme])))
    return time[index], sign * current


def plot_model(spec, png, label, corner="tt"):
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for stem, name in (("transistor_step", "transistors, extracted core"), ("model_step", "Verilog-A model")):
        path = raw_file(spec, "model", corner, stem)
        plot = waveform(path, "transient")
        time = real(plot, "time")
        edge, current = step_edge(time, load_current(plot, path), path)
        window_time, vout = span(time, real(plot, "v(vout)"), edge - 0.1e-6, edge + 0.8e-6)
        axes[0].plot((window_time - edge) * 1e6, vout, linewidth=1, label=name)
        window_time, window = span(time, current, edge - 0.1e-6, edge + 0.8e-6)
        axes[1].plot((window_time - edge) * 1e6, window * 1e3, linewidth=1)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].set_ylabel("load (mA)")
    axes[1].set_xlabel("after the step (us)")
    finish(figure, axes, f"0.1 to 5 mA step, model against transistors, {corner}, 200 pF", label)
    return save(figure, png)


# load edges

EDGES = (("100n", 0.1), ("1u", 1.0), ("10u", 10.0))


def edge_figures(folder, corners=CORNERS):
    """Undershoot and overshoot in mV for each corner and gate edge of an edges run."""
    table = {}
    for corner in corners:
        path = Path(folder) / "spec" / "edges" / corner / "post.log"
        try:
            figures, errors = post_figures(path)
        except RecordError as error:
            raise PlotError(str(error)) from error
        if errors:
            raise PlotError(f"{path}: measure error: {errors[0]}")
        table[corner] = {}
        for kind in ("undershoot", "overshoot"):
            values = []
            for name, _ in EDGES:
                key = f"{kind}_{name}_mv"
                if key not in figures:
                    raise PlotError(f"{path} has no {key}")
                values.append(figures[key])
            table[corner][kind] = values
    return table


def plot_edges(folder, png, label, corners=CORNERS, limit_mv=150):
    table = edge_figures(folder, corners)
    times = [edge for _, edge in EDGES]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, kind, title in ((axes[0], "undershoot", "0.1 to 5 mA"), (axes[1], "overshoot", "5 to 0.1 mA")):
        for corner in corners:
            axis.plot(times, table[corner][kind], color=COLORS.get(corner), marker="o",
                      linewidth=1, label=corner)
        axis.axhline(limit_mv, color="black", linewidth=0.6, linestyle="--")
        axis.set_xscale("log")
        axis.set_xticks(times, ["100 ns", "1 us", "10 us"])
        axis.set_xlabel("gate edge of the load leg")
        axis.set_title(f"{kind}, {title}", fontsize=9)
    axes[0].set_ylabel("mV from the settled level")
    highest = max(max(values) for corner in table.values() for values in corner.values())
    axes[0].set_ylim(0, max(limit_mv, highest) * 1.15)
    axes[0].legend(fontsize=8, loc="lower left")
    finish(figure, axes, f"Load edges, 200 pF, limit {limit_mv} mV on the 100 ns step", label)
    return save(figure, png)


PLOTS = {
    "tran": ("sheet_tran.png", plot_tran),
    "nocap": ("sheet_nocap.png", plot_nocap),
    "loop": ("sheet_loop.png", plot_loop),
    "psrr": ("sheet_psrr.png", plot_psrr),
    "line": ("sheet_line.png", plot_line),
    "dc": ("sheet_dc.png", plot_dc),
    "model": ("sheet_model.png", plot_model),
}


def sheet(args):
    failed = []
    for name in args.only or PLOTS:
        stem, function = PLOTS[name]
        try:
            print(f"wrote {function(args.spec, Path(args.out) / stem, args.run)}")
        except PlotError as error:
            failed.append(f"{name}: {error}")
    for line in failed:
        print(f"plot error: {line}", file=sys.stderr)
    return 1 if failed else 0


def tran(args):
    if args.steps:
        print(plot_steps_file(args.raw, args.png, args.compare))
    else:
        print(plot_tran_file(args.raw, args.png, args.title))
    return 0


def edges(args):
    print(f"wrote {plot_edges(args.folder, args.out, args.run)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of raw files and recorded runs")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("tran", help="one tran raw file")
    one.add_argument("raw")
    one.add_argument("png")
    one.add_argument("--title", default="Wake-up and load steps, tt")
    one.add_argument("--steps", action="store_true", help="zoom on the two load steps")
    one.add_argument("--compare", help="second raw file to overlay on the steps")
    one.set_defaults(action=tran)

    data = commands.add_parser("sheet", help="datasheet plots from a sign-off run's raw files")
    data.add_argument("--spec", default="build/signoff/manrail/spec", help="spec folder of the run")
    data.add_argument("--out", default="doc/img")
    data.add_argument("--run", required=True, help="the run, as the titles name it")
    data.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="make these plots alone")
    data.set_defaults(action=sheet)

    edge = commands.add_parser("edges", help="undershoot and overshoot against edge time")
    edge.add_argument("folder", help="--out folder of a signoff sim run of the edges bench")
    edge.add_argument("--out", default="doc/img/sheet_edges.png")
    edge.add_argument("--run", required=True, help="the run, as the title names it")
    edge.set_defaults(action=edges)

    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except PlotError as error:
        print(f"plot error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
