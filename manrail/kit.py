"""Model header for the gm/ID script, with the corners of the sign-off limits."""

import os
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "manrail.limits.toml"


def corners(path=LIMITS):
    """The sign-off corners, as the limits file defines them."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    table = {}
    for corner in limits.get("corner", []):
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        if res != cap:
            raise ValueError(f"corner {corner['name']}: resistor and capacitor corners differ")
        table[corner["name"]] = {"process": corner["process"], "vdd": corner["vdd"],
                                 "temp": corner["temp"], "rescap": res}
    if not table:
        raise ValueError(f"no corners in {path}")
    return table


CORNERS = corners()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise RuntimeError(f"no sky130A combined models under {root}")
    return kit


def header(corner="tt", temp=None, vdd=None, mismatch=False):
    """Model includes, temperature and supply for one corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    spec = CORNERS[corner]
    kit = pdk_root()
    process = spec["process"]
    level = spec["rescap"]
    rescap = "typical" if level == "nom" else level
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{level}.spice",
        f".include {kit}/continuous/parameters_cap_{level}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="print the model header of a corner")
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    print(header(args.corner, args.temp, args.vdd), end="")


if __name__ == "__main__":
    main()
