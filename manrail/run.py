"""Run a bench deck standalone at one corner, with the sign-off model header."""

import argparse
import subprocess
import sys
from pathlib import Path

from manrail.kit import header

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def prepare(deck, folder, corner="tt", temp=None, vdd=None, includes=(), mismatch=False, seed=1):
    """Write run.sp into folder: title, header, includes, then the deck body."""
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # development decks name project files as @ROOT@/..., so they run from any run folder
    text = deck.read_text().replace("@ROOT@", str(ROOT)).splitlines()
    if not text:
        raise ValueError(f"{deck} is empty")
    title, body = text[0], text[1:]
    lines = [title, header(corner, temp, vdd, mismatch).rstrip(), f".option seed={seed}"]
    for path in includes:
        lines.append(f".include {Path(path).resolve()}")
    lines += body
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder / "run.sp"


def run(deck, folder, timeout=1800, **options):
    path = prepare(deck, folder, **options)
    with open(Path(folder) / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout)
    return done.returncode, (Path(folder) / "run.log").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--include", action="append", default=[], help="cell netlists")
    args = parser.parse_args(argv)
    code, log = run(args.deck, args.dir, corner=args.corner, temp=args.temp, vdd=args.vdd,
                    includes=args.include)
    print(log)
    return code


if __name__ == "__main__":
    sys.exit(main())
