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
