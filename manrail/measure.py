"""Waveform measurements for the benches, run as each bench's post step."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from manrail.raw import RawError, read_plot

VREF = 1.2
QUIET_MV = 8.0
# the light load at which the ground current is specified
LOAD_A = 100e-6


class MeasureError(ValueError):
    """A figure that cannot be taken from the waveform."""


def window(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return time[mask], values[mask]


def settled(time, values, start, stop, quiet_mv=QUIET_MV):
    """Time-weighted mean over a window that must be quiet."""
    span_time, span = window(time, values, start, stop)
    swing = (span.max() - span.min()) * 1e3
    if swing > quiet_mv:
        raise MeasureError(f"not settled between {start * 1e6:g} and {stop * 1e6:g} us: "
                           f"{swing:.1f} mV peak to peak")
    return float(np.trapezoid(span, span_time) / (span_time[-1] - span_time[0]))


def average(time, values, start, stop):
    span_time, span = window(time, values, start, stop)
    return float(np.trapezoid(span, span_time) / (span_time[-1] - span_time[0]))


def crossing(time, values, level, rising=True, after=0.0):
    """First time after 'after' at which values cross level in the given sense."""
    above = values >= level
    for index in range(1, len(values)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} "
                           f"after {after * 1e6:g} us")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def last_entry(time, values, center, band, start, stop):
    """Time from which values stay within center +- band up to stop."""
    span_time, span = window(time, values, start, stop)
    inside = np.abs(span - center) <= band
    if not inside[-1]:
        raise MeasureError(f"not within {band * 1e3:.1f} mV of {center:.4f} V at "
                           f"{stop * 1e6:g} us")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(span_time[0])
    index = outside[-1]
    edge = center + band if span[index] > center else center - band
    fraction = (edge - span[index]) / (span[index + 1] - span[index])
    return float(span_time[index] + fraction * (span_time[index + 1] - span_time[index]))


def crossings(time, values, center, band, start, stop):
    """Times values swing from beyond one side of center +- band to beyond the other.

    The first excursion after start sets the side, and every later excursion to the
    opposite side counts once, so a step that settles from one side counts zero.
    """
    _, span = window(time, values, start, stop)
    side = 0
    count = 0
    for value in span:
        here = 1 if value > center + band else (-1 if value < center - band else 0)
        if here and here != side:
            if side:
                count += 1
            side = here
    return count


def edge_time(time, values, start, stop):
    """10 to 90% transition time of a step between two windows' levels."""
    before = average(time, values, start - 0.5e-6, start)
    after = average(time, values, stop - 0.5e-6, stop)
    low, high = before + 0.1 * (after - before), before + 0.9 * (after - before)
    rising = after > before
    first = crossing(time, values, low, rising, after=start)
    second = crossing(time, values, high, rising, after=first)
    return second - first, first


class Tran:
    """Wake-up and load-step figures of the whole-circuit transient."""

    def __init__(self, step_up=14e-6, step_down=24e-6, stop=32e-6):
        self.step_up = step_up
        self.step_down = step_down
        self.stop = stop

    def figures(self, plot):
        time = np.real(plot["time"])
        vout = np.real(plot["v(vout)"])
        enable = np.real(plot["v(en)"])
        ready = np.real(plot["v(ready)"])
        load = np.real(plot["i(vsense)"])
        supply = float(np.real(plot["v(en)"]).max())
        if time[-1] < self.stop * 0.999:
            raise MeasureError(f"run ends at {time[-1] * 1e6:.2f} us, before {self.stop * 1e6:g} us")

        figures = {}
        errors = []

        def take(name, function):
            try:
                figures[name] = function()
            except MeasureError as error:
                errors.append(f"{name}: {error}")

        light = lambda: settled(time, vout, self.step_up - 2e-6, self.step_up)
        heavy = lambda: settled(time, vout, self.step_down - 2e-6, self.step_down)
        after = lambda: settled(time, vout, self.stop - 2e-6, self.stop)
        take("vout_light_v", light)
        take("vout_heavy_v", heavy)
        take("vout_release_v", after)
        levels = [figures[key] for key in ("vout_light_v", "vout_heavy_v", "vout_release_v") if key in figures]
        if len(levels) == 3:
            figures["settled_error_mv"] = max(abs(level - VREF) for level in levels) * 1e3

        t_enable = None
        try:
            t_enable = crossing(time, enable, supply / 2, rising=True)
        except MeasureError as error:
            errors.append(f"enable: {error}")
        if t_enable is not None and "vout_light_v" in figures:
            final = figures["vout_light_v"]
            band = 0.02 * final
            try:
                t_band = last_entry(time, vout, final, band, t_enable, self.step_up)
                figures["wake_us"] = (t_band - t_enable) * 1e6
                t_ready = crossing(time, ready, supply / 2, rising=True, after=t_enable)
                figures["ready_after_en_us"] = (t_ready - t_enable) * 1e6
                figures["ready_margin_us"] = (t_ready - t_band) * 1e6
            except MeasureError as error:
                errors.append(f"wake-up: {error}")
            _, wake = window(time, vout, t_enable, self.step_up)
            figures["wake_peak_v"] = float(wake.max())
            figures["wake_min_v"] = float(wake.min())

        try:
            rise, t_up = edge_time(time, load, self.step_up, self.step_down)
            fall, t_down = edge_time(time, load, self.step_down, self.stop)
            figures["step_low_ma"] = average(time, load, self.step_up - 0.5e-6, self.step_up) * 1e3
            figures["step_high_ma"] = average(time, load, self.step_down - 0.5e-6, self.step_down) * 1e3
            figures["step_rise_ns"] = rise * 1e9
            figures["step_fall_ns"] = fall * 1e9
        except MeasureError as error:
            errors.append(f"step current: {error}")
            t_up, t_down = self.step_up, self.step_down

        if "vout_light_v" in figures:
            _, span = window(time, vout, self.step_up, self.step_down)
            figures["undershoot_mv"] = (figures["vout_light_v"] - span.min()) * 1e3
            # a rebound above the light-load level after the undershoot
            figures["rebound_mv"] = (span.max() - figures["vout_light_v"]) * 1e3
        if "vout_heavy_v" in figures:
            span_time, span = window(time, vout, self.step_down, self.stop)
            peak = int(np.argmax(span))
            figures["overshoot_mv"] = (span.max() - figures["vout_heavy_v"]) * 1e3
            if "vout_release_v" in figures:
                figures["dip_mv"] = (figures["vout_release_v"] - span[peak:].min()) * 1e3

        recovery = []
        for name, start, final_key, stop in (("up", t_up, "vout_heavy_v", self.step_down),
                                             ("down", t_down, "vout_release_v", self.stop)):
            if final_key not in figures:
                continue
            try:
                figures[f"crossings_{name}"] = crossings(time, vout, figures[final_key], 12e-3, start, stop)
                entry = last_entry(time, vout, figures[final_key], 12e-3, start, stop)
                figures[f"recovery_{name}_us"] = (entry - start) * 1e6
                recovery.append(figures[f"recovery_{name}_us"])
            except MeasureError as error:
                errors.append(f"recovery {name}: {error}")
        if len(recovery) == 2:
            figures["recovery_us"] = max(recovery)
        return figures, errors


class Line:
    """VIN step up and back at a fixed load, regulator without the sequencer."""

    def __init__(self, step_up=12e-6, step_down=18e-6, stop=24e-6, low=1.5, high=1.95, band=0.02):
        self.step_up = step_up
        self.step_down = step_down
        self.stop = stop
        self.low = low
        self.high = high
        self.band = band

    def figures(self, plot):
        time = np.real(plot["time"])
        vout = np.real(plot["v(vout)"])
        vin = np.real(plot["v(vin)"])
        load = np.real(plot["i(vsense)"])
        if time[-1] < self.stop * 0.999:
            raise MeasureError(f"run ends at {time[-1] * 1e6:.2f} us, before {self.stop * 1e6:g} us")

        # the supply must really have stepped, or every figure below is void
        for level, start, stop in ((self.low, self.step_up - 1e-6, self.step_up),
                                   (self.high, self.step_down - 1e-6, self.step_down),
                                   (self.low, self.stop - 1e-6, self.stop)):
            seen = average(time, vin, start, stop)
            if abs(seen - level) > 0.01:
                raise MeasureError(f"VIN is {seen:.3f} V between {start * 1e6:g} and "
                                   f"{stop * 1e6:g} us, not {level:g} V")

        figures = {}
        errors = []
        levels = {}
        for name, start, stop in (("before", self.step_up - 1e-6, self.step_up),
                                  ("high", self.step_down - 1e-6, self.step_down),
                                  ("after", self.stop - 1e-6, self.stop)):
            try:
                levels[name] = settled(time, vout, start, stop)
            except MeasureError as error:
                errors.append(f"{name} level: {error}")
        figures["line_load_ma"] = average(time, load, self.step_up - 1e-6, self.step_up) * 1e3

        if "before" in levels:
            figures["line_vout_low_v"] = levels["before"]
        if "high" in levels:
            figures["line_vout_high_v"] = levels["high"]
        if "before" in levels and "high" in levels:
            _, span = window(time, vout, self.step_up, self.step_down)
            figures["line_up_peak_mv"] = (span.max() - levels["before"]) * 1e3
            try:
                entry = last_entry(time, vout, levels["high"], self.band * levels["high"],
                                   self.step_up, self.step_down)
                figures["line_up_settle_us"] = (entry - self.step_up) * 1e6
            except MeasureError as error:
                errors.append(f"settling after the step up: {error}")
        if "high" in levels and "after" in levels:
            _, span = window(time, vout, self.step_down, self.stop)
            figures["line_down_dip_mv"] = (levels["high"] - span.min()) * 1e3
            try:
                entry = last_entry(time, vout, levels["after"], self.band * levels["after"],
                                   self.step_down, self.stop)
                figures["line_down_settle_us"] = (entry - self.step_down) * 1e6
            except MeasureError as error:
                errors.append(f"settling after the step down: {error}")

        if "line_up_peak_mv" in figures and "line_down_dip_mv" in figures:
            figures["line_worst_mv"] = max(figures["line_up_peak_mv"], figures["line_down_dip_mv"])
        if "line_up_settle_us" in figures and "line_down_settle_us" in figures:
            figures["line_settle_us"] = max(figures["line_up_settle_us"], figures["line_down_settle_us"])
        return figures, errors


class Edges:
    """0.1 to 5 mA and back with one gate edge time per pair of steps."""

    # name, gate edge, rise start, fall start, next event
    STEPS = (("100n", 0.1e-6, 10e-6, 16e-6, 22e-6),
             ("1u", 1e-6, 22e-6, 28e-6, 34e-6),
             ("10u", 10e-6, 34e-6, 50e-6, 66e-6))

    def __init__(self, steps=STEPS, quiet=1e-6):
        self.steps = steps
        self.quiet = quiet

    def figures(self, plot):
        time = np.real(plot["time"])
        vout = np.real(plot["v(vout)"])
        stop = self.steps[-1][4]
        if time[-1] < stop * 0.999:
            raise MeasureError(f"run ends at {time[-1] * 1e6:.2f} us, before {stop * 1e6:g} us")

        figures = {}
        errors = []
        for name, _, rise, fall, following in self.steps:
            try:
                light = settled(time, vout, rise - self.quiet, rise)
                heavy = settled(time, vout, fall - self.quiet, fall)
                release = settled(time, vout, following - self.quiet, following)
            except MeasureError as error:
                errors.append(f"{name} edge: {error}")
                continue
            _, span = window(time, vout, rise, fall)
            figures[f"undershoot_{name}_mv"] = (light - span.min()) * 1e3
            _, span = window(time, vout, fall, following)
            figures[f"overshoot_{name}_mv"] = (span.max() - heavy) * 1e3
            figures[f"settled_{name}_mv"] = max(abs(level - VREF) for level in (light, heavy, release)) * 1e3

        for kind in ("undershoot", "overshoot"):
            values = [figures.get(f"{kind}_{step[0]}_mv") for step in self.steps]
            if None not in values:
                figures[f"{kind}_worst_mv"] = max(values)
        return figures, errors


def supply_current(plot, start, stop, source="i(vin)"):
    """Current out of a supply source's positive pin, averaged over [start, stop]."""
    time = np.real(plot["time"])
    current = -np.real(plot[source])
    return average(time, current, start, stop)


def sensed_current(plot, start, stop, source):
    """Current into a 0 V sense source's positive pin, averaged over [start, stop]."""
    time = np.real(plot["time"])
    return average(time, np.real(plot[source]), start, stop)


def report(figures, errors):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"measure error: {error}")


def run_tran(folder, stem):
    """Print every figure that could be taken. A figure that could not is listed
    as a measure error and is missing, so its row is not measured and fails."""
    plot = read_plot(folder / f"{stem}.raw", "transient")
    figures, errors = Tran().figures(plot)
    report(figures, errors)
    return 0 if figures else 1


def run_waveform(folder, stem, measurement):
    plot = read_plot(folder / f"{stem}.raw", "transient")
    figures, errors = measurement.figures(plot)
    report(figures, errors)
    return 0 if figures and not errors else 1


def run_supply(folder, stem, start, stop, name, load=None):
    """Average VIN current over whole clock cycles, less the load's current."""
    plot = read_plot(folder / f"{stem}.raw", "transient")
    current = supply_current(plot, start, stop)
    figures = {}
    if load:
        load_current = sensed_current(plot, start, stop, load)
        if abs(load_current - LOAD_A) > 0.05 * LOAD_A:
            raise MeasureError(f"load current {load_current * 1e6:.1f} uA is not within 5% of "
                               f"{LOAD_A * 1e6:.0f} uA")
        figures["load_ua"] = load_current * 1e6
        current -= load_current
    figures = {name: current * 1e6, **figures}
    report(figures, [])
    return 0


def run_dc(folder, stem, start, stop, magnitude=False):
    """Settled VOUT. With magnitude, the error is |VOUT - VREF|, so that a spread
    taken over samples cannot meet an upper limit by its sign."""
    plot = read_plot(folder / f"{stem}.raw", "transient")
    time = np.real(plot["time"])
    vout = settled(time, np.real(plot["v(vout)"]), start, stop)
    error = (vout - VREF) * 1e3
    figures = {"vout_v": vout, "vout_error_mv": abs(error) if magnitude else error}
    if magnitude:
        figures["vout_signed_error_mv"] = error
    report(figures, [])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure a bench's raw file")
    parser.add_argument("bench", choices=["tran", "iq", "shutdown", "dc", "line", "edges"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", help="raw file stem, default the bench name")
    parser.add_argument("--magnitude", action="store_true", help="dc: print |VOUT - VREF| as the error")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    stem = args.raw or args.bench
    try:
        if args.bench == "tran":
            return run_tran(folder, stem)
        if args.bench == "iq":
            # 20 whole clock periods of 100 ns
            return run_supply(folder, stem, 16e-6, 18e-6, "ground_ua", load="i(vload)")
        if args.bench == "shutdown":
            return run_supply(folder, stem, 1e-6, 3e-6, "supply_ua")
        if args.bench == "dc":
            return run_dc(folder, stem, 11e-6, 13e-6, args.magnitude)
        if args.bench == "line":
            return run_waveform(folder, stem, Line())
        if args.bench == "edges":
            return run_waveform(folder, stem, Edges())
    except (RawError, MeasureError, KeyError) as error:
        print(f"measure error: {error}")
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
