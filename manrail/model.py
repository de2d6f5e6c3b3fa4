"""Fit of the Verilog-A model from block runs of the core, and its load step beside the transistors'."""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy import optimize

from manrail import measure
from manrail.raw import RawError, read_plot

ROOT = Path(__file__).resolve().parent.parent
STEP_BENCH = ROOT / "benches" / "core_step.sp"
TEMPLATES = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "manrail.va"

LIGHT_A = 0.1e-3
HEAVY_A = 5e-3
LOAD_ELEMENTS = ("cload", "xrstatic", "vsense", "xrstep", "xmstep", "vstep", "rstep")
BAND = 0.024
LEG_A = 4.9e-3
GATE_HZ = 10e6

# boost ramps: rate in V/us, longest ramp and largest excursion
RATES = (-25.0, -10.0, -5.0, -3.0, -2.0, -1.0, 1.0, 3.0, 10.0, 25.0)
RAMP_S = 50e-9
RAMP_V = 0.15
HOLD_S = 100e-9
RETURN_S = 150e-9
REST_S = 250e-9
SAMPLE_S = 0.25e-9

# slow sweeps: VOUT levels and VSG span of the pass sweep, VSNS span of the drive sweep
PASS_VOUT = (1.0, 1.2, 1.4)
PASS_VSG = 1.4
DRIVE_V = 0.3
SWEEP_S = 10e-6
SETTLE_S = 0.5e-6
EDGE_S = 10e-9


class ModelError(RuntimeError):
    """A block run, a fit or a step that gives no usable figure."""


# decks

def bench_parts(text):
    """Fixture, core line, load lines, circuit, tran line and step time of a core bench deck."""
    lines = text.splitlines()
    circuit = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower().startswith((".include", ".end")):
            continue
        circuit.append(line)
    core_index = next((index for index, line in enumerate(circuit)
                       if line.split() and line.split()[0].lower().startswith("x")
                       and line.split()[-1].lower() == "manrail_core"), None)
    if core_index is None:
        raise ModelError("the bench deck has no manrail_core instance")
    fixture = [settle_pwl(line) for line in circuit[:core_index] if not line.startswith("*")]
    load = [line for line in circuit if line.split() and line.split()[0].lower() in LOAD_ELEMENTS]
    if len(load) != len(LOAD_ELEMENTS):
        raise ModelError(f"the bench deck has {len(load)} of the {len(LOAD_ELEMENTS)} load elements")
    tran = re.search(r"^\s*tran\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not tran:
        raise ModelError("the bench deck has no plain tran line")
    step = next(line for line in load if line.split()[0].lower() == "vstep")
    times = pwl_points(step)
    if len(times) < 3:
        raise ModelError("the step source has no edge")
    return {
        "fixture": fixture,
        "core": circuit[core_index],
        "load": load,
        "circuit": circuit,
        "tran": f"{tran.group(1)} {tran.group(2)}",
        "stop": spice_number(tran.group(2)),
        "step": spice_number(times[1][0]),
    }


def settle_pwl(line):
    """A source line with its pwl replaced by the pwl's last value."""
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        return line
    values = match.group(1).split()
    if len(values) < 2 or len(values) % 2:
        raise ModelError(f"unparsed pwl: {line}")
    return line[:match.start()] + values[-1] + line[match.end():]


def pwl_points(line):
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        return []
    values = match.group(1).split()
    return list(zip(values[0::2], values[1::2]))


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-zA-Z]*", word.strip().lower())
    if not match:
        raise ModelError(f"unparsed number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sense_core(core_line):
    """The core instance with VSNS on its own node."""
    words = core_line.split()
    if len(words) != 17:
        raise ModelError(f"the core instance has {len(words) - 2} nodes, not 15")
    words[4] = "vsns"
    return " ".join(words)


def render(name, **fields):
    text = (TEMPLATES / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"{name}.sp: no value for {', '.join(sorted(set(left)))}")
    return text


def model_card(parameters):
    return "\n".join(f"+ {name}={value:.6g}" for name, value in parameters.items())


class Runner:
    """Writes and simulates the decks of one corner in its own folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.seconds = {}

    def simulate(self, name, text, raws):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        for raw in raws:
            (self.folder / raw).unlink(missing_ok=True)
        start = clock.monotonic()
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        self.seconds[name] = clock.monotonic() - start
        output = (self.folder / f"{name}.log").read_text(errors="replace")
        failed = [line for line in output.splitlines()
                  if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
                  or "doAnalyses" in line or "simulation(s) aborted" in line]
        if result.returncode != 0 or failed:
            detail = failed[0] if failed else f"exit {result.returncode}"
            raise ModelError(f"{name}: ngspice failed ({detail}), see {name}.log")
        plots = {}
        for raw in raws:
            plots[raw] = read_plot(self.folder / raw)
        return plots


# fitting

def solve(residual, start, ranges, evaluations=None):
    """Least squares within each parameter's range, given as (low, high, logarithmic).

    A logarithmic parameter is searched as its logarithm, so that a range such as 1 ns
    to 10 us is stepped evenly."""
    logarithmic = [log for _, _, log in ranges]
    low = np.array([np.log(bottom) if log else bottom for bottom, _, log in ranges])
    high = np.array([np.log(top) if log else top for _, top, log in ranges])
    inside = 1e-9 * (high - low)
    first = np.clip([np.log(value) if log else value for value, log in zip(start, logarithmic)],
                    low + inside, high - inside)

    def values(z):
        return np.array([np.exp(x) if log else x for x, log in zip(z, logarithmic)])

    # a trial that overflows is a bad trial, not the end of the search
    def finite(z):
        r = residual(values(z))
        return np.where(np.isfinite(r), r, 1e12)

    with np.errstate(all="ignore"):
        if not np.all(np.isfinite(residual(values(first)))):
            raise ModelError("the fit's starting point gives no finite residual")
        result = optimize.least_squares(finite, first, bounds=(low, high), max_nfev=evaluations)
    return values(result.x), float(result.fun @ result.fun)


def pass_current(vsg, vsd, kp, vth, nfactor, sigma, alpha, lam, gain, floor, thermal):
    """Alpha-power law with a smooth weak-inversion edge and DIBL, as in the model."""
    veff = 2 * nfactor * thermal * np.logaddexp(0, (vsg - vth + sigma * vsd) / (2 * nfactor * thermal))
    vdsat = gain * veff + floor
    return kp * veff ** alpha * (1 + lam * np.abs(vsd)) * np.tanh(vsd / vdsat)


PASS_NAMES = ("kp", "vth", "nfactor", "sigma", "alpha", "lambda", "vdsat_gain", "vdsat_min")
PASS_RANGES = ((1e-4, 10.0, True), (0.0, 2.0, False), (0.5, 5.0, True), (-0.5, 0.5, False),
               (1.0, 3.0, False), (0.0, 2.0, False), (0.0, 5.0, False), (1e-3, 1.0, True))


def fit_pass(vsg, vsd, current, thermal):
    """MP's current against VSG and VSD, fitted in log current from 10 uA to 20 mA."""
    mask = (current > 10e-6) & (current < 20e-3) & (vsd > 0.05)
    if mask.sum() < 20:
        raise ModelError(f"pass sweep has {mask.sum()} points between 10 uA and 20 mA")
    vsg, vsd, current = vsg[mask], vsd[mask], current[mask]

    def residual(values):
        model = pass_current(vsg, vsd, *values, thermal)
        return np.log(np.maximum(model, 1e-30)) - np.log(current)

    values, cost = solve(residual, [0.05, 0.6, 1.5, 0.05, 2.0, 0.1, 0.5, 0.05], PASS_RANGES)
    error = float(np.sqrt(cost / len(current)))
    return dict(zip(PASS_NAMES, values)), error


def static_drive(vsns, vset, isat, width, ilow, elow, wlow, ideep, edeep, wdeep, ihigh, ehigh, whigh):
    error = vsns - vset
    return (isat * np.tanh(error / width)
            - ilow * 0.5 * (1 + np.tanh((-error - elow) / wlow))
            - ideep * 0.5 * (1 + np.tanh((-error - edeep) / wdeep))
            + ihigh * 0.5 * (1 + np.tanh((error - ehigh) / whigh)))


STATIC_SPAN = 0.16
STATIC_NAMES = ("vset", "isat", "width", "ilow", "elow", "wlow", "ideep", "edeep", "wdeep",
                "ihigh", "ehigh", "whigh")


def zero_crossing(x, y):
    sign = np.sign(y)
    changes = np.nonzero(np.diff(sign) != 0)[0]
    if len(changes) == 0:
        raise ModelError("the gate current never changes sign over the VSNS sweep")
    # the crossing nearest the middle of the sweep
    index = changes[np.argmin(np.abs(changes - len(x) / 2))]
    fraction = -y[index] / (y[index + 1] - y[index])
    return float(x[index] + fraction * (x[index + 1] - x[index])), index


def fit_static(vsns, current):
    """Gate current against VSNS: the main loop's tanh and the two window sides.

    The main loop is fitted within 40 mV of the balance, and each window side to what
    is left on its own side, so that the windows' larger currents cannot trade the
    main loop for a straight line."""
    vset, _ = zero_crossing(vsns, current)
    near = np.abs(vsns - vset) < 0.01
    gm = float(np.polyfit(vsns[near], current[near], 1)[0]) if near.sum() >= 3 else 15e-6
    if gm <= 0:
        raise ModelError(f"the gate current falls as VSNS rises ({gm * 1e6:.2f} uS)")
    mask = np.abs(vsns - vset) < STATIC_SPAN
    vsns, current = vsns[mask], current[mask]
    weight = 0.05 * np.abs(current) + 0.05e-6

    # the main loop's width stays within 5 to 150 mV, so its current stays bounded
    inner = np.abs(vsns - vset) < 0.04

    def main_residual(values):
        centre, isat, width = values
        return (isat * np.tanh((vsns[inner] - centre) / width) - current[inner]) / weight[inner]

    main_ranges = ((vset - 0.1, vset + 0.1, False), (1e-9, 1e-3, True), (5e-3, 0.15, False))
    (centre, isat, width), _ = solve(main_residual, [vset, gm * 0.05, 0.0775], main_ranges)
    rest = current - isat * np.tanh((vsns - centre) / width)

    # two steps on the low side, whose current keeps growing past the first
    sides = []
    for sign, start in ((-1, [0.5, 0.06, 0.02, 0.5, 0.15, 0.05]), (1, [1.0, 0.08, 0.03])):
        side = sign * (vsns - centre) > 0

        def side_residual(values, side=side, sign=sign):
            distance = sign * (vsns[side] - centre)
            model = sign * sum(amplitude * 0.5 * (1 + np.tanh((distance - edge) / spread))
                               for amplitude, edge, spread in values.reshape(-1, 3))
            return (model - rest[side]) / weight[side]

        peak = max(float(np.max(sign * rest[side])), 0.1e-6)
        start = np.array(start)
        start[0::3] *= peak
        step_ranges = ((1e-10, 1e-3, True), (1e-3, 0.5, True), (1e-3, 0.5, True)) * (len(start) // 3)
        values, _ = solve(side_residual, start, step_ranges)
        sides.append(tuple(values))
    parameters = dict(zip(STATIC_NAMES, (centre, isat, width) + sides[0] + sides[1]))
    model = static_drive(vsns, *parameters.values())
    error = float(np.sqrt(np.mean((model - current) ** 2)))
    return parameters, error


def ramp_waveform(start, rates=RATES):
    """PWL points of VSNS: each rate for its ramp, a hold, a slow return and a rest."""
    points = [(0.0, start)]
    moment = 200e-9
    points.append((moment, start))
    for rate in rates:
        span = min(abs(rate) * 1e6 * RAMP_S, RAMP_V)
        duration = span / (abs(rate) * 1e6)
        level = start + np.sign(rate) * span
        moment += duration
        points.append((moment, level))
        moment += HOLD_S
        points.append((moment, level))
        moment += RETURN_S
        points.append((moment, start))
        moment += REST_S
        points.append((moment, start))
    return points


def pwl_text(points):
    return "\n".join(f"+ {moment:.6e} {level:.6f}" for moment, level in points)


def pass_waveforms(vdd):
    """VOUT levels and the VG sweep down and back at each, with the windows to read."""
    vout, gate, windows = [(0.0, PASS_VOUT[0])], [(0.0, vdd)], []
    moment = 0.0
    for index, level in enumerate(PASS_VOUT):
        if index:
            vout += [(moment, PASS_VOUT[index - 1]), (moment + EDGE_S, level)]
        begin = moment + SETTLE_S
        gate += [(begin, vdd), (begin + SWEEP_S, vdd - PASS_VSG), (begin + 2 * SWEEP_S, vdd)]
        moment = begin + 2 * SWEEP_S
        windows.append((level, begin, moment))
    vout.append((moment, PASS_VOUT[-1]))
    return vout, gate, windows, moment


def drive_waveforms(light, heavy, centre=1.2):
    """VSNS up, down and back at each gate level, with the windows to read."""
    sense, gate, windows = [(0.0, centre)], [(0.0, light)], []
    moment = 0.0
    for index, level in enumerate((light, heavy)):
        if index:
            gate += [(moment, light), (moment + EDGE_S, level)]
        begin = moment + SETTLE_S
        quarter = SWEEP_S / 2
        sense += [(begin, centre), (begin + quarter, centre + DRIVE_V),
                  (begin + 3 * quarter, centre - DRIVE_V), (begin + 4 * quarter, centre)]
        moment = begin + 4 * quarter
        windows.append((level, begin, moment))
    gate.append((moment, heavy))
    return sense, gate, windows, moment


def both_ways(sweep, value, start, stop, grid):
    """Mean of a quantity over the rising and the falling passes of a swept source."""
    mask = (sweep[0] >= start) & (sweep[0] <= stop)
    time, level, value = sweep[0][mask], sweep[1][mask], value[mask]
    slope = np.gradient(level, time)
    passes = []
    for part in (slope > 0, slope < 0):
        order = np.argsort(level[part])
        if part.sum() < 20:
            raise ModelError("a sweep lacks its rising or its falling pass")
        passes.append(np.interp(grid, level[part][order], value[part][order], left=np.nan, right=np.nan))
    return 0.5 * (passes[0] + passes[1])


def lag(values, step, tau):
    """First-order lag on a uniform grid, exact for a piecewise-constant input.

    Summed in blocks over which the decay spans no more than e^50, or over single
    steps for a lag shorter than a fiftieth of the step, so that no term overflows."""
    decay = np.exp(-step / tau)
    block = int(np.clip(50 * tau / step, 1, 4096))
    gain = 1 - decay
    output = np.empty_like(values)
    powers = decay ** np.arange(block)
    inverse = decay ** -np.arange(block)
    state = 0.0
    for first in range(0, len(values), block):
        chunk = values[first:first + block]
        count = len(chunk)
        sums = np.cumsum(chunk * inverse[:count]) * powers[:count] * gain
        output[first:first + count] = state * powers[:count] * decay + sums
        state = output[first + count - 1]
    return output


def slope_rates(time, vsns):
    """Rate of VSNS in V/s over each sample interval, zero before the first sample."""
    return np.concatenate(([0.0], np.diff(vsns) / np.diff(time)))


def linear_recurrence(growth, offset, start):
    """w[j] = exp(growth[j]) w[j-1] + offset[j] from w[-1] = start, all positive, summed in logs."""
    total = np.cumsum(growth)
    with np.errstate(divide="ignore"):
        summed = np.logaddexp.accumulate(np.log(offset) - total)
    return np.exp(total + np.logaddexp(np.log(start), summed))


def coupled_node(rate, step, tau, scale):
    """A node coupled to VSNS through a capacitor and pulled back by an exponential current.

    tau dx/dt = tau rate + scale (1 - exp(x / scale)), exact for a rate held over each
    step, through w = exp(-x / scale), which obeys a linear equation."""
    pull = scale / tau
    k = -(rate + pull) / scale
    kh = k * step
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = np.where(np.abs(kh) > 1e-12, pull / scale * np.expm1(kh) / k, pull / scale * step)
    return -scale * np.log(linear_recurrence(kh, offset, 1.0))


def output_mirror(drive, step, idle_tau, idle):
    """Current mirror whose pole moves with its current: idle_tau dy/dt = (u - y)(1 + y / idle).

    Exact for a drive held over each step, through r = 1 / (y + idle)."""
    total = drive + idle
    kh = total * step / (idle_tau * idle)
    offset = -np.expm1(-kh) / total
    return 1.0 / linear_recurrence(-kh, offset, 1.0 / idle) - idle


def limited_exp(argument):
    """exp, continued as a straight line above 30, as in the model."""
    return np.where(argument > 30, np.exp(30) * (1 + argument - 30), np.exp(np.minimum(argument, 30)))


# Coupled nodes of the gain stages, each with the sign that turns the VSNS slope into its
# own: the drop of SGD (MGD's source), the rise of UPX and the drop of DNG.
NODES = (("sgd", -1), ("upx", 1), ("dng", -1))
NODE_RANGES = ((1e-9, 10e-6, True), (5e-3, 2.0, True))
NODE_LIMIT = 0.15

STAGE_NAMES = ("gdn", "kdn", "ldn", "hdn", "mdn", "ydn", "gup", "kup", "lup", "hup", "mup", "yup",
               "smux", "smubk")
# Range of each stage parameter: gain, comparison ratio, lag, height, mirror time constant
# and idle current of each stage, then the scales of the comparison devices' laws. A stage
# that never fires within the ramps leaves its parameters undetermined, and the range
# keeps them finite, so the model still runs and gives its figure.
STAGE_RANGES = {"g": (1e-7, 1e-2, True), "k": (0.05, 100.0, True), "l": (0.05e-9, 50e-9, True),
                "h": (1e-6, 10e-3, True), "m": (0.05e-9, 10e-6, True), "y": (1e-9, 100e-6, True),
                "s": (5e-3, 1.0, True)}


def node_rest(vsns, level):
    """Level of a node before VSNS first moves."""
    moved = np.nonzero(np.abs(vsns - vsns[0]) > 1e-6)[0]
    first = moved[0] if len(moved) else len(vsns)
    return float(np.mean(level[:max(first, 1)]))


def fit_node(time, vsns, level, sign):
    """Time constant and scale of a coupled node from its level in a block run, and the rms error."""
    step = time[1] - time[0]
    rate = sign * slope_rates(time, vsns)
    deviation = sign * (level - node_rest(vsns, level))
    peak = float(np.max(np.abs(deviation)))
    if peak < 5e-3:
        raise ModelError(f"the node moves by {peak * 1e3:.2f} mV over the ramps")

    def residual(values):
        return (coupled_node(rate, step, *values) - deviation) / peak

    values, cost = solve(residual, [100e-9, 0.05], NODE_RANGES)
    error = float(np.sqrt(cost / len(time))) * peak
    if error > NODE_LIMIT * peak:
        raise ModelError(f"the node misses its fit by {error * 1e3:.1f} mV rms of a "
                         f"{peak * 1e3:.1f} mV swing")
    return tuple(values), error


def stage_drive(excess, height):
    """Excess current at a comparison node, saturating at the output's headroom."""
    return height * -np.expm1(-np.maximum(excess, 0) / height)


def stage_currents(step, nodes, scale, parameters):
    """The DN stage's current out of VG and the UP stage's into it.

    nodes are the drop of SGD, the rise of UPX and the drop of DNG, scale is SGD's, which
    is also MGD's law."""
    sgd, upx, dng = nodes
    p = dict(zip(STAGE_NAMES, parameters))
    mux = limited_exp(upx / p["smux"])
    sense = limited_exp(lag(sgd, step, p["ldn"]) / scale)
    excess_dn = p["gdn"] * (sense - p["kdn"] * mux)
    lagged_mux = limited_exp(lag(upx, step, p["lup"]) / p["smux"])
    excess_up = p["gup"] * (lagged_mux - p["kup"] * limited_exp(dng / p["smubk"]))
    down = output_mirror(stage_drive(excess_dn, p["hdn"]), step, p["mdn"], p["ydn"])
    up = output_mirror(stage_drive(excess_up, p["hup"]), step, p["mup"], p["yup"])
    return down, up


def boost_response(time, vsns, node_parameters, parameters):
    """Gate current of both stages against VSNS, from the fitted coupled nodes."""
    step = time[1] - time[0]
    rate = slope_rates(time, vsns)
    nodes = [coupled_node(sign * rate, step, *node_parameters[name]) for name, sign in NODES]
    down, up = stage_currents(step, nodes, node_parameters["sgd"][1], parameters)
    return up - down


def fit_boost(time, vsns, current, levels, static):
    """Coupled nodes against their levels, then the stages' current once the static drive is taken off.

    levels holds the block run's SGD, UPX and DNG against time. Returns the node
    parameters, the stage parameters and the fit errors."""
    grid = np.arange(time[0], time[-1], SAMPLE_S)
    sense = np.interp(grid, time, vsns)
    boost = np.interp(grid, time, current) - static(sense)
    errors = {}
    node_parameters = {}
    for name, sign in NODES:
        node_parameters[name], errors[name] = fit_node(grid, sense, np.interp(grid, time, levels[name]), sign)

    # Errors under 20 uA count little, and the first 20 ns after each edge of a ramp
    # count three times, so the fit follows the onset of the large spikes that set
    # the undershoot rather than their long decay.
    slope = slope_rates(grid, sense) * 1e-6
    edges = np.abs(np.diff(np.sign(np.round(slope, 3)))) > 0
    onset = np.convolve(edges.astype(float), np.ones(int(20e-9 / SAMPLE_S)), "full")[:len(grid)] > 0
    weight = (0.1 * np.abs(boost) + 20e-6) / np.where(onset, 3.0, 1.0)

    def residual(values):
        return (boost_response(grid, sense, node_parameters, values) - boost) / weight

    falling, rising = boost[slope < 0], boost[slope > 0]
    peaks = (max(-float(falling.min()) if len(falling) else 0.0, 1e-6),
             max(float(rising.max()) if len(rising) else 0.0, 1e-6))
    ranges = [STAGE_RANGES[name[0]] for name in STAGE_NAMES]
    # a fast and a slow output mirror to start from, as either can be the nearer
    best = None
    for mirror, idle in ((100e-9, 1e-6), (1e-6, 0.1e-6)):
        start = []
        for peak in peaks:
            start += [peak / 20, 2.0, 2e-9, min(1.5 * peak, 5e-3), mirror, idle]
        start += [0.05, 0.07]
        values, cost = solve(residual, start, ranges, evaluations=400)
        if best is None or cost < best[1]:
            best = (values, cost)
    parameters = dict(zip(STAGE_NAMES, best[0]))
    model = boost_response(grid, sense, node_parameters, best[0])
    errors["stages"] = float(np.sqrt(np.mean((model - boost) ** 2)))
    errors["onset"] = float(np.sqrt(np.mean((model - boost)[onset] ** 2)))
    return node_parameters, parameters, errors


# load steps

def step_figures(plot, step, stop):
    """Settled level, undershoot and switched current, with the windows of core_step."""
    time = np.real(plot["time"])
    vout = np.real(plot["v(vout)"])
    load = np.real(plot["i(vsense)"])
    if time[-1] < stop * 0.999:
        raise ModelError(f"the step run ends at {time[-1] * 1e6:.2f} us, before {stop * 1e6:g} us")
    settled = measure.average(time, vout, step - 0.5e-6, step - 0.05e-6)
    _, span = measure.window(time, vout, step - 0.05e-6, stop)
    current = measure.average(time, load, stop - 0.5e-6, stop)
    if abs(settled - measure.VREF) > BAND:
        raise ModelError(f"VOUT is {settled:.4f} V before the step, not within 2% of 1.2 V")
    if current < LEG_A:
        raise ModelError(f"the switched leg draws {current * 1e3:.2f} mA, less than 4.9 mA")
    return {"vout_v": settled, "undershoot_mv": (settled - float(span.min())) * 1e3,
            "step_ma": current * 1e3}


def tail_figures(plot, release, stop):
    """Overshoot after the release and the time VOUT takes to stay near its final level."""
    time = np.real(plot["time"])
    vout = np.real(plot["v(vout)"])
    if time[-1] < stop * 0.999:
        raise ModelError(f"the tail run ends at {time[-1] * 1e6:.2f} us, before {stop * 1e6:g} us")
    heavy = measure.average(time, vout, release - 0.5e-6, release)
    final = measure.average(time, vout, stop - 10e-6, stop)
    _, span = measure.window(time, vout, release, stop)
    figures = {"tail_overshoot_mv": (float(span.max()) - heavy) * 1e3,
               "tail_final_v": final}
    for band_mv in (12, 2, 0.5):
        entry = measure.last_entry(time, vout, final, band_mv * 1e-3, release, stop)
        figures[f"tail_settle_{str(band_mv).replace('.', 'p')}mv_us"] = (entry - release) * 1e6
    for delay in (10e-6, 50e-6):
        level = measure.average(time, vout, release + delay - 0.1e-6, release + delay)
        figures[f"tail_error_{int(delay * 1e6)}us_mv"] = (level - final) * 1e3
    return figures


# the whole bench

def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                 "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))


def compile_model(folder):
    target = folder / "manrail.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def fit(runner, parts, vdd, temp):
    """Block runs of the core and the model parameters they give."""
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    fixture = "\n".join(parts["fixture"])
    core = sense_core(parts["core"])
    common = {"header": runner.header, "netlist": runner.netlist, "fixture": fixture, "core": core}
    figures = {}

    # pass device
    vout_points, gate_points, windows, stop = pass_waveforms(vdd)
    plot = runner.simulate("pass", render("pass", vout=pwl_text(vout_points), gate=pwl_text(gate_points),
                                          stop=f"{stop:.6e}", **common), ["pass.raw"])["pass.raw"]
    time = np.real(plot["time"])
    gate = np.real(plot["v(xcore.vg)"])
    current = np.real(plot["i(vout)"])
    grid = np.arange(vdd - PASS_VSG + 0.01, vdd - 0.01, 0.002)
    vsg, vsd, drain = [], [], []
    swept = None
    for level, begin, end in windows:
        mean = both_ways((time, gate), current, begin, end, grid)
        keep = np.isfinite(mean)
        vsg.append(vdd - grid[keep])
        vsd.append(np.full(keep.sum(), vdd - level))
        drain.append(mean[keep])
        if abs(level - 1.2) < 1e-6:
            swept = (grid[keep], mean[keep])
    pass_parameters, pass_error = fit_pass(np.concatenate(vsg), np.concatenate(vsd),
                                           np.concatenate(drain), thermal)
    order = np.argsort(swept[1])
    if swept[1][order][0] > LIGHT_A or swept[1][order][-1] < HEAVY_A:
        raise ModelError("the pass sweep at VOUT = 1.2 V does not span 0.1 to 5 mA")
    levels = {}
    for name, target in (("light", LIGHT_A), ("heavy", HEAVY_A)):
        levels[name] = float(np.interp(np.log(target), np.log(np.maximum(swept[1][order], 1e-30)),
                                       swept[0][order]))
    figures.update(mp_vth_v=pass_parameters["vth"], mp_n=pass_parameters["nfactor"],
                   mp_alpha=pass_parameters["alpha"], mp_dibl_mv_per_v=pass_parameters["sigma"] * 1e3,
                   mp_fit_rms_pct=pass_error * 100,
                   vg_light_v=levels["light"], vg_heavy_v=levels["heavy"])

    # static drive and gate capacitance
    sense_points, gate_points, windows, stop = drive_waveforms(levels["light"], levels["heavy"])
    plots = runner.simulate("drive", render("drive", vg_light=f"{levels['light']:.6g}",
                                            sense=pwl_text(sense_points), gate=pwl_text(gate_points),
                                            stop=f"{stop:.6e}", **common), ["drive.raw", "gate.raw"])
    plot = plots["drive.raw"]
    time = np.real(plot["time"])
    vsns = np.real(plot["v(vsns)"])
    current = np.real(plot["i(vg)"])
    grid = np.arange(1.2 - DRIVE_V + 0.005, 1.2 + DRIVE_V - 0.005, 0.002)
    drives = [both_ways((time, vsns), current, begin, end, grid) for _, begin, end in windows]
    keep = np.isfinite(drives[0]) & np.isfinite(drives[1])
    grid, light, heavy = grid[keep], drives[0][keep], drives[1][keep]
    static, static_error = fit_static(grid, light)
    near = np.abs(grid - static["vset"]) < 0.02
    gvg = float(np.mean(heavy[near] - light[near]) / (levels["heavy"] - levels["light"]))

    plot = plots["gate.raw"]
    omega = 2 * np.pi * GATE_HZ
    total = -float(np.imag(plot["i(vg)"])[0]) / omega
    miller = float(np.imag(plot["i(vout)"])[0]) / omega
    if not 0 < miller < total:
        raise ModelError(f"gate capacitance {total * 1e12:.3g} pF, {miller * 1e12:.3g} pF to VOUT")
    figures.update(vset_v=static["vset"], gm_us=static["isat"] / static["width"] * 1e6,
                   isat_ua=static["isat"] * 1e6, width_mv=static["width"] * 1e3,
                   window_low_ua=static["ilow"] * 1e6, window_high_ua=static["ihigh"] * 1e6,
                   gate_gvg_us=gvg * 1e6, drive_fit_rms_na=static_error * 1e9,
                   cg_pf=(total - miller) * 1e12, cm_pf=miller * 1e12)

    # boost against the slope of VSNS
    points = ramp_waveform(static["vset"])
    ramps = pwl_text(points)
    stop = points[-1][0]
    plot = runner.simulate("boost", render("boost", vg_light=f"{levels['light']:.6g}", ramps=ramps,
                                           stop=f"{stop:.6e}", **common), ["boost.raw"])["boost.raw"]
    time = np.real(plot["time"])
    shape = tuple(static[name] for name in STATIC_NAMES)
    coupled = {name: np.real(plot[f"v(xcore.{name})"]) for name, _ in NODES}
    nodes, stages, errors = fit_boost(time, np.real(plot["v(vsns)"]), np.real(plot["i(vg)"]), coupled,
                                      lambda values: static_drive(values, *shape))
    sink = static["isat"] + static["ilow"] + stages["hdn"]
    source = static["isat"] + static["ihigh"] + stages["hup"]
    for name, _ in NODES:
        figures.update({f"node_{name}_tau_ns": nodes[name][0] * 1e9,
                        f"node_{name}_scale_mv": nodes[name][1] * 1e3,
                        f"node_{name}_fit_rms_mv": errors[name] * 1e3})
    for side in ("dn", "up"):
        figures.update({f"stage_{side}_gain_ua": stages[f"g{side}"] * 1e6,
                        f"stage_{side}_ratio": stages[f"k{side}"],
                        f"stage_{side}_lag_ns": stages[f"l{side}"] * 1e9,
                        f"stage_{side}_height_ua": stages[f"h{side}"] * 1e6,
                        f"stage_{side}_mirror_tau_ns": stages[f"m{side}"] * 1e9,
                        f"stage_{side}_mirror_idle_ua": stages[f"y{side}"] * 1e6})
    figures.update(stage_mux_scale_mv=stages["smux"] * 1e3, stage_mubk_scale_mv=stages["smubk"] * 1e3,
                   boost_fit_rms_ua=errors["stages"] * 1e6, boost_onset_rms_ua=errors["onset"] * 1e6,
                   gate_slew_fall_v_per_us=sink / total * 1e-6,
                   gate_slew_rise_v_per_us=source / total * 1e-6)

    parameters = dict(pass_parameters)
    parameters.update(cg=total - miller, cm=miller)
    parameters.update(static)
    parameters.update(vg_ref=levels["light"], gvg=gvg)
    for name, _ in NODES:
        parameters.update({f"t{name}": nodes[name][0], f"n{name}": nodes[name][1]})
    parameters.update(stages)
    return parameters, figures


def model_load(parts, step_line):
    return "\n".join(step_line if line.split()[0].lower() == "vstep" else line for line in parts["load"])


def run_bench(records=False):
    folder, header, netlist, vdd, temp = environment()
    parts = bench_parts(STEP_BENCH.read_text())
    runner = Runner(folder, header, netlist)
    osdi = compile_model(folder)
    start = clock.monotonic()
    parameters, figures = fit(runner, parts, vdd, temp)
    figures["blocks_s"] = clock.monotonic() - start
    card = model_card(parameters)
    model = {"header": header, "osdi": osdi, "parameters": card, "vdd": f"{vdd:.4g}",
             "vset": f"{parameters['vset']:.4f}"}
    light = f"{figures['vg_light_v']:.4f}"

    plot = runner.simulate("model_step", render("model_step", load="\n".join(parts["load"]),
                                                tran=parts["tran"], vg_start=light, **model),
                           ["model_step.raw"])["model_step.raw"]
    model_step = step_figures(plot, parts["step"], parts["stop"])
    plot = runner.simulate("transistor_step",
                           render("transistor_step", header=header, netlist=netlist,
                                  circuit="\n".join(parts["circuit"]), tran=parts["tran"]),
                           ["transistor_step.raw"])["transistor_step.raw"]
    transistor_step = step_figures(plot, parts["step"], parts["stop"])

    result = {
        "undershoot_mv": model_step["undershoot_mv"],
        "transistor_undershoot_mv": transistor_step["undershoot_mv"],
        "agreement_mv": abs(model_step["undershoot_mv"] - transistor_step["undershoot_mv"]),
        "model_vout_v": model_step["vout_v"],
        "transistor_vout_v": transistor_step["vout_v"],
        "model_step_s": runner.seconds["model_step"],
        "transistor_step_s": runner.seconds["transistor_step"],
    }
    result.update(figures)

    if records:
        line_load = model_load(parts, "Vstep step_source 0 {vdd}")
        plot = runner.simulate("model_line", render("model_line", load=line_load,
                                                    vg_start=f"{figures['vg_heavy_v']:.4f}", **model),
                               ["model_line.raw"])["model_line.raw"]
        line, errors = measure.Line().figures(plot)
        if errors:
            raise ModelError("; ".join(errors))
        result.update({f"model_{name}": value for name, value in line.items()})
        release = 8e-6
        tail_load = model_load(parts, "Vstep step_source 0 pwl(0 0 2u 0 2.1u {vdd} 8u {vdd} 8.1u 0)")
        plot = runner.simulate("model_tail", render("model_tail", load=tail_load, vg_start=light, **model),
                               ["model_tail.raw"])["model_tail.raw"]
        result.update({f"model_{name}": value
                       for name, value in tail_figures(plot, release, 210e-6).items()})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the model from block runs and step it beside the core")
    parser.add_argument("mode", choices=["bench", "records"])
    args = parser.parse_args(argv)
    try:
        figures = run_bench(records=args.mode == "records")
    except (ModelError, RawError, measure.MeasureError, KeyError) as error:
        print(f"model error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
