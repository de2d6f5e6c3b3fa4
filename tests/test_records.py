import json
import math
from pathlib import Path

import pytest

from manrail import records

CASE = json.loads((Path(__file__).parent / "cases" / "records.json").read_text())


def write_run(root, kind, renumber=None, bench="mismatch"):
    """Run folder as signoff sim leaves it: one sample folder for each corner and seed."""
    case = CASE[kind]
    for corner, seeds in case["seeds"].items():
        for number, figures in seeds.items():
            number = renumber(int(number), len(seeds)) if renumber else int(number)
            folder = root / "spec" / bench / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "post.log.cmd").write_text(f"cd /project && bash -e -o pipefail -c '{case['command']}'\n")
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n* {records.EXTRACTED}\n")
            if kind == "dc":
                lines = [f"vout_v = {1.2 + figures / 1e3:.6g}", f"vout_error_mv = {abs(figures):.6g}",
                         f"vout_signed_error_mv = {figures:.6g}"]
            else:
                lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    return root


def post(root, corner, number, bench="mismatch"):
    return root / "spec" / bench / f"{corner}_sample_{number}" / "post.log"


def figure(kind, key):
    return next(item for item in records.KINDS[kind] if item.key == key)


def test_dc_statistics_are_known(tmp_path):
    run = records.read_run(write_run(tmp_path, "dc"), samples=4)
    assert run.kind == "dc" and run.extracted
    summary = records.summarize(run.of_corner("slow"), figure("dc", "vout_signed_error_mv"))
    assert summary.count == 4
    assert summary.mean == pytest.approx(1.0)
    assert summary.sigma == pytest.approx(math.sqrt(52 / 3))
    assert summary.high == pytest.approx(1.0 + 3 * math.sqrt(52 / 3))
    assert (summary.worst_seed, summary.worst) == (3, 6.0)


def test_dc_worst_is_the_largest_magnitude_of_either_sign(tmp_path):
    run = records.read_run(write_run(tmp_path, "dc"))
    summary = records.summarize(run.of_corner("fast"), figure("dc", "vout_signed_error_mv"))
    assert (summary.worst_seed, summary.worst) == (2, -7.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_seed_does_not_depend_on_the_order(tmp_path, order):
    renumber = None if order == "forward" else (lambda number, count: count + 1 - number)
    run = records.read_run(write_run(tmp_path, "tran", renumber))
    seeds = run.of_corner("slow")
    worst = {key: records.summarize(seeds, figure("tran", key)) for key in
             ("undershoot_mv", "overshoot_mv", "wake_us", "ready_margin_us")}
    flip = (lambda number: number) if order == "forward" else (lambda number: 4 - number)
    assert (worst["undershoot_mv"].worst_seed, worst["undershoot_mv"].worst) == (flip(2), 140.0)
    assert (worst["overshoot_mv"].worst_seed, worst["overshoot_mv"].worst) == (flip(3), 120.0)
    assert (worst["wake_us"].worst_seed, worst["wake_us"].worst) == (flip(2), 4.5)
    # the READY margin is worst at its least value
    assert (worst["ready_margin_us"].worst_seed, worst["ready_margin_us"].worst) == (flip(2), 2.5)


def test_worst_of_pairs_in_both_orders():
    pairs = [(1, 3.0), (2, -5.0), (3, 4.0)]
    for ordered in (pairs, pairs[::-1]):
        assert records.worst_of(ordered, "max") == (3, 4.0)
        assert records.worst_of(ordered, "min") == (2, -5.0)
        assert records.worst_of(ordered, "abs") == (2, -5.0)


def test_missing_seed_fails(tmp_path):
    root = write_run(tmp_path, "dc")
    post(root, "fast", 3).parent.rename(tmp_path / "elsewhere")
    with pytest.raises(records.RecordError, match="lacks sample 3"):
        records.read_run(root, samples=4)


def test_missing_last_seed_fails_against_the_count(tmp_path):
    root = write_run(tmp_path, "tran")
    with pytest.raises(records.RecordError, match="lacks sample 4"):
        records.read_run(root, samples=4)


def test_missing_printout_fails(tmp_path):
    root = write_run(tmp_path, "dc")
    post(root, "slow", 2).unlink()
    with pytest.raises(records.RecordError, match="missing"):
        records.read_run(root)


def test_garbled_printout_fails(tmp_path):
    root = write_run(tmp_path, "dc")
    post(root, "slow", 1).write_text("vout_v = 1.202\nTraceback (most recent call last):\n")
    with pytest.raises(records.RecordError, match="unparsed line"):
        records.read_run(root)


def test_figure_missing_without_a_reason_fails(tmp_path):
    root = write_run(tmp_path, "tran")
    path = post(root, "slow", 2)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("wake_us")))
    with pytest.raises(records.RecordError, match="prints no wake_us"):
        records.read_run(root)


def test_seed_that_does_not_settle_is_a_listed_miss(tmp_path):
    root = write_run(tmp_path, "dc")
    post(root, "slow", 4).write_text("measure error: not settled between 11 and 13 us: 40.0 mV peak to peak\n")
    run = records.read_run(root, samples=4)
    summary = records.summarize(run.of_corner("slow"), figure("dc", "vout_signed_error_mv"))
    assert summary.count == 3 and summary.failed == [4]
    text = records.mismatch_report([run])
    assert "slow, seed 4: not settled" in text


def test_sheet_puts_each_corner_in_one_column(tmp_path):
    dc = records.read_run(write_run(tmp_path / "dc", "dc"), label="dc32")
    tran = records.read_run(write_run(tmp_path / "tran", "tran"), label="tran8")
    text = records.sheet_report([dc, tran])
    assert "worst -7.00 (seed 2)" in text
    assert "worst 140.0 (seed 2)" in text
    assert "Runs: dc32 (slow, fast, 4 seeds, extracted core); tran8 (slow, 3 seeds, extracted core)." in text


def test_command_line_fails_loudly(tmp_path, capsys):
    root = write_run(tmp_path, "dc")
    assert records.main(["mismatch", str(root), "--samples", "4"]) == 0
    assert "+6.00 (3)" in capsys.readouterr().out
    assert records.main(["mismatch", str(root), "--samples", "5"]) == 2
    assert "lacks sample 5" in capsys.readouterr().err


def test_sheet_refuses_two_runs_of_one_bench_at_one_corner(tmp_path):
    first = records.read_run(write_run(tmp_path / "first", "dc"))
    second = records.read_run(write_run(tmp_path / "second", "dc"))
    with pytest.raises(records.RecordError, match="dc at slow"):
        records.sheet_report([first, second])


def test_tran_error_at_light_load_keeps_its_sign(tmp_path):
    run = records.read_run(write_run(tmp_path, "tran"))
    summary = records.summarize(run.of_corner("slow"), figure("tran", "light_error_mv"))
    assert (summary.worst_seed, summary.worst) == (2, pytest.approx(-7.5))
    assert summary.mean == pytest.approx((3.0 - 7.5 - 1.0) / 3)
