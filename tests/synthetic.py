"""Synthetic whole-circuit waveforms with figures known in closed form."""

import json
import math
from pathlib import Path

import numpy as np

from rawfile import write_raw

CASES = Path(__file__).parent / "cases"


def load_case(name="step", **changes):
    case = json.loads((CASES / f"{name}.json").read_text())
    case.update(changes)
    return case


def waveform(case):
    us, ns = 1e-6, 1e-9
    stop = case["stop_us"] * us
    time = np.unique(np.concatenate([
        np.arange(0, stop, 2 * ns),
        np.linspace(case["step_up_us"] * us, case["step_up_us"] * us + 200 * ns, 2001),
        np.linspace(case["step_down_us"] * us, case["step_down_us"] * us + 200 * ns, 2001),
        [stop],
    ]))
    supply = case["supply_v"]

    enable = np.clip((time - case["enable_us"] * us) / ns, 0, 1) * supply
    ready = np.clip((time - case["ready_us"] * us) / ns, 0, 1) * supply

    start, end = (value * us for value in case["ramp_us"])
    light, heavy, release = case["light_v"], case["heavy_v"], case["release_v"]
    vout = np.clip((time - start) / (end - start), 0, 1) * light

    up, down, dive = case["step_up_us"] * us, case["step_down_us"] * us, case["dive_ns"] * ns
    bottom = light - case["undershoot_mv"] * 1e-3
    top = heavy + case["overshoot_mv"] * 1e-3
    for begin, finish, extreme, before, after, tau in (
            (up, down, bottom, light, heavy, case["tau_up_us"] * us),
            (down, stop + 1, top, heavy, release, case["tau_down_us"] * us)):
        diving = (time >= begin) & (time < begin + dive)
        vout[diving] = before + (extreme - before) * (time[diving] - begin) / dive
        settling = (time >= begin + dive) & (time < finish)
        vout[settling] = after + (extreme - after) * np.exp(-(time[settling] - begin - dive) / tau)

    drift = case.get("drift_mv_per_us", 0.0) * 1e-3 / us
    vout[time >= down] += drift * (time[time >= down] - down)

    low, high = (value * 1e-3 for value in case["current_ma"])
    rise, fall = case["rise_ns"] * ns, case["fall_ns"] * ns
    load = np.full_like(time, low)
    load += (high - low) * np.clip((time - up) / rise, 0, 1)
    load -= (high - low) * np.clip((time - down) / fall, 0, 1)
    return time, vout, enable, ready, load


def expected(case):
    us = 1e-6
    start, end = case["ramp_us"]
    light = case["light_v"]
    entry = start + (end - start) * 0.98
    dive = case["dive_ns"] * 1e-3
    bottom = light - case["undershoot_mv"] * 1e-3
    top = case["heavy_v"] + case["overshoot_mv"] * 1e-3
    recovery_up = dive + case["tau_up_us"] * math.log(abs(bottom - case["heavy_v"]) / 0.012)
    recovery_down = dive + case["tau_down_us"] * math.log(abs(top - case["release_v"]) / 0.012)
    enable = case["enable_us"] + 0.5e-3
    return {
        "settled_error_mv": max(abs(v - 1.2) for v in (light, case["heavy_v"], case["release_v"])) * 1e3,
        "wake_us": entry - enable,
        "ready_margin_us": case["ready_us"] + 0.5e-3 - entry,
        "undershoot_mv": case["undershoot_mv"],
        "overshoot_mv": case["overshoot_mv"],
        "recovery_up_us": recovery_up,
        "recovery_down_us": recovery_down,
        "recovery_us": max(recovery_up, recovery_down),
        "step_rise_ns": 0.8 * case["rise_ns"],
        "step_fall_ns": 0.8 * case["fall_ns"],
        "step_high_ma": case["current_ma"][1],
    }


def write_case(path, case, binary=True, swap_current=False):
    time, vout, enable, ready, load = waveform(case)
    sense = -load if swap_current else load
    return write_raw(path, ["time", "v(vout)", "v(en)", "v(ready)", "i(vsense)"],
                     [time, vout, enable, ready, sense], binary=binary)


def line_waveform(case):
    """VIN ramps up and back; VOUT rises to a peak, decays to the high level, then dips."""
    us, ns = 1e-6, 1e-9
    stop = case["stop_us"] * us
    up, down, ramp = case["step_up_us"] * us, case["step_down_us"] * us, case["ramp_us"] * us
    time = np.unique(np.concatenate([np.arange(0, stop, 2 * ns), [stop]]))
    low, high = case["vin_v"]
    vin = np.interp(time, [0, up, up + ramp, down, down + ramp, stop], [low, low, high, high, low, low])

    before, during, after = case["levels_v"]
    rise = case["rise_ns"] * ns
    vout = np.full_like(time, before)
    for begin, finish, start, extreme, final, tau in (
            (up, down, before, before + case["peak_mv"] * 1e-3, during, case["tau_up_us"] * us),
            (down, stop + 1, during, during - case["dip_mv"] * 1e-3, after, case["tau_down_us"] * us)):
        moving = (time >= begin) & (time < begin + rise)
        vout[moving] = start + (extreme - start) * (time[moving] - begin) / rise
        settling = (time >= begin + rise) & (time < finish)
        vout[settling] = final + (extreme - final) * np.exp(-(time[settling] - begin - rise) / tau)
    load = np.full_like(time, case["load_ma"] * 1e-3)
    return time, vout, vin, load


def line_expected(case):
    before, during, after = case["levels_v"]
    rise = case["rise_ns"] * 1e-3
    peak_v = before + case["peak_mv"] * 1e-3
    dip_v = during - case["dip_mv"] * 1e-3
    up = rise + case["tau_up_us"] * math.log((peak_v - during) / (0.02 * during))
    down = rise + case["tau_down_us"] * math.log((after - dip_v) / (0.02 * after))
    return {
        "line_up_peak_mv": case["peak_mv"],
        "line_down_dip_mv": case["dip_mv"],
        "line_up_settle_us": up,
        "line_down_settle_us": down,
        "line_worst_mv": max(case["peak_mv"], case["dip_mv"]),
        "line_settle_us": max(up, down),
        "line_load_ma": case["load_ma"],
    }


def write_line(path, case, binary=True):
    time, vout, vin, load = line_waveform(case)
    return write_raw(path, ["time", "v(vout)", "v(vin)", "i(vsense)"], [time, vout, vin, load], binary=binary)


def edges_waveform(case):
    us, ns = 1e-6, 1e-9
    stop = case["stop_us"] * us
    time = np.unique(np.concatenate([np.arange(0, stop, 2 * ns), [stop]]))
    light, heavy = case["levels_v"]
    vout = np.full_like(time, light)
    dive, tau = case["dive_ns"] * ns, case["tau_us"] * us
    for step in case["steps"]:
        rise, fall = step["rise_us"] * us, step["fall_us"] * us
        for begin, start, extreme, final in (
                (rise, light, light - step["undershoot_mv"] * 1e-3, heavy),
                (fall, heavy, heavy + step["overshoot_mv"] * 1e-3, light)):
            moving = (time >= begin) & (time < begin + dive)
            vout[moving] = start + (extreme - start) * (time[moving] - begin) / dive
            settling = time >= begin + dive
            vout[settling] = final + (extreme - final) * np.exp(-(time[settling] - begin - dive) / tau)
    return time, vout


def write_edges(path, case):
    time, vout = edges_waveform(case)
    return write_raw(path, ["time", "v(vout)", "i(vsense)"], [time, vout, 0 * time])
