"""Run the stock OpenROAD flow on the sequencer and print its violations and worst slacks."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
# OpenSTA reports an unconstrained design as a slack of 1e30
NO_PATH_NS = 1e20


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or cannot be read."""


def kit_library(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
    if not path.exists():
        raise FlowError(f"missing Liberty {path}")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def route_counts(metrics):
    """Detailed-route DRC errors and nets that break the antenna rule, from the route metrics (JSON text)."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for name, key in (("drc_violations", "detailedroute__route__drc_errors"),
                      ("antenna_violations", "detailedroute__antenna__violating__nets")):
        if key not in data:
            raise FlowError(f"route metrics have no {key}")
        value = data[key]
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"{key} = {value!r} is not a count")
        counts[name] = value
    return counts


def slacks(log):
    """Setup and hold slack in ns, from the log of flow/slack.tcl."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
        if len(values) != 1:
            raise FlowError(f"slack log has {len(values)} lines of {name}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {values[0]!r}") from None
        if abs(value) > NO_PATH_NS:
            raise FlowError(f"{name} = {value:g}: no constrained path")
        found[name] = value
    return found


def worst_slacks(per_corner):
    """Each corner's slacks under its own name, and the worst of each over the corners."""
    figures = {}
    for corner, found in per_corner.items():
        for name, value in found.items():
            figures[name.replace("_ns", f"_{corner}_ns")] = value
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = [found[name] for found in per_corner.values()]
        if not values:
            raise FlowError("no corner was timed")
        figures[name] = min(values)
    return figures


def run(command, log, env, cwd, timeout):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                              cwd=cwd, timeout=timeout)
    if done.returncode != 0:
        tail = log.read_text(errors="replace")[-3000:]
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}:\n{tail}")


def run_flow(work):
    home = flow_home()
    env = dict(os.environ, MANRAIL_ROOT=str(ROOT))
    for corner, name in CORNERS.items():
        env[f"{corner.upper()}_LIB_FILES"] = str(kit_library(name))
    settings = [f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1"]
    # Run from the work folder, so that the steps write nothing beside the flow.
    run(["make", "-f", str(home / "Makefile"), *settings, "finish"], work / "flow.log", env, work,
        FLOW_TIMEOUT_S)

    results = work / "results" / "sky130hd" / "manrail_seq" / "base"
    logs = work / "logs" / "sky130hd" / "manrail_seq" / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json"):
        if not path.exists():
            raise FlowError(f"the flow left no {path}")
    figures = route_counts((logs / "5_2_route.json").read_text())
    figures["route_violations"] = figures["drc_violations"] + figures["antenna_violations"]

    env["RESULTS_DIR"] = str(results)
    env["MANRAIL_SDC"] = str(FLOW / "manrail_seq.sdc")
    openroad = env.get("OPENROAD_EXE") or "openroad"
    per_corner = {}
    for corner in CORNERS:
        env["MANRAIL_CORNER"] = corner
        log = work / f"slack_{corner}.log"
        run([openroad, "-exit", "-no_init", str(FLOW / "slack.tcl")], log, env, work, STA_TIMEOUT_S)
        per_corner[corner] = slacks(log.read_text())
    figures.update(worst_slacks(per_corner))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the OpenROAD flow on manrail_seq")
    parser.add_argument("--out", help="work folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --out or set SIGNOFF_DIR")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_flow(work)
    except (FlowError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
