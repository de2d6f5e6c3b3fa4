import struct

import numpy as np
import pytest

from manrail import plots
from rawfile import write_raw
from synthetic import load_case, write_case, write_line

LABEL = "synthetic run"


def png_size(path):
    blob = path.read_bytes()
    assert blob[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", blob[16:24])


def write_ac(path, names, columns):
    return write_raw(path, names, columns, plotname="AC Analysis")


def write_values(spec, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"phase_margin,{where},{value},deg,schematic" for where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def model_step(path, undershoot_mv, sign=1.0, edge_us=13.0):
    time = np.linspace(12e-6, 15e-6, 3001)
    after = time >= edge_us * 1e-6
    current = 0.1e-3 + 4.9e-3 * np.clip((time - edge_us * 1e-6) / 30e-9, 0, 1)
    vout = 1.2 - undershoot_mv * 1e-3 * after * np.exp(-(time - edge_us * 1e-6).clip(0) / 0.3e-6)
    return write_raw(path, ["time", "v(vout)", "i(vload)"], [time, vout, sign * current])


@pytest.fixture
def spec(tmp_path):
    """A spec folder with every raw file that the plots read."""
    root = tmp_path / "spec"
    step = load_case("step")
    for corner in plots.CORNERS:
        for bench in ("tran", "tran_nocap"):
            folder = root / bench / corner
            folder.mkdir(parents=True)
            write_case(folder / "tran.raw", step)
        folder = root / "line" / corner
        folder.mkdir(parents=True)
        write_line(folder / "line.raw", load_case("line"))
        frequency = np.logspace(2, 8, 241)
        for load, _ in plots.LOADS:
            folder = root / "psrr" / f"{corner}_iload_{load}"
            folder.mkdir(parents=True)
            rejection = 60 - 20 * np.log10(1 + frequency / 1e4)
            write_ac(folder / "psrr.raw", ["frequency", "rejection_db"], [frequency, rejection])
            for supply in plots.SUPPLIES:
                folder = root / "dc" / f"{corner}_iload_{load}_vdd_{supply}"
                folder.mkdir(parents=True)
                time = np.linspace(0, 20e-6, 2001)
                write_raw(folder / "dc.raw", ["time", "v(vout)"], [time, 1.2 + 0 * time])
    frequency = np.logspace(2, 9, 281)
    for where in ("fast cload=200p iload=100u", "tt cload=20p iload=5m"):
        folder = root / "loop" / where.replace("=", "_").replace(" ", "_")
        folder.mkdir(parents=True)
        gain = 60 - 20 * np.log10(1 + frequency / 1e3)
        phase = -np.degrees(np.arctan(frequency / 1e3))
        write_ac(folder / "loop.raw", ["frequency", "loop_db", "loop_phase"], [frequency, gain, phase])
    write_values(root, [("fast cload=200p iload=100u", 98.4), ("tt cload=20p iload=5m", 104.1)])
    folder = root / "model" / "tt"
    folder.mkdir(parents=True)
    model_step(folder / "model_step.raw", 120.0)
    model_step(folder / "transistor_step.raw", 130.0)
    return root


def test_every_plot_is_written_small(spec, tmp_path):
    out = tmp_path / "img"
    assert plots.main(["sheet", "--spec", str(spec), "--out", str(out), "--run", LABEL]) == 0
    for stem, _ in plots.PLOTS.values():
        path = out / stem
        assert png_size(path) == (800, 500), stem
        assert path.stat().st_size < 100_000, stem


def test_a_missing_raw_file_fails_and_names_it(spec, tmp_path, capsys):
    (spec / "model" / "tt" / "transistor_step.raw").unlink()
    out = tmp_path / "img"
    assert plots.main(["sheet", "--spec", str(spec), "--out", str(out), "--run", LABEL]) == 1
    error = capsys.readouterr().err
    assert "transistor_step.raw" in error and "model" in error
    assert not (out / "sheet_model.png").exists()
    assert (out / "sheet_tran.png").exists()


def test_one_missing_corner_fails_the_plot(spec, tmp_path):
    (spec / "psrr" / "slow_iload_5m" / "psrr.raw").unlink()
    with pytest.raises(plots.PlotError, match="slow_iload_5m"):
        plots.plot_psrr(spec, tmp_path / "psrr.png", LABEL)


def test_a_truncated_raw_file_fails(spec, tmp_path):
    path = spec / "line" / "fast" / "line.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(plots.PlotError, match="truncated"):
        plots.plot_line(spec, tmp_path / "line.png", LABEL)


@pytest.mark.parametrize("rows", [
    [("fast cload=200p iload=100u", 98.4), ("tt cload=20p iload=5m", 104.1)],
    [("tt cload=20p iload=5m", 104.1), ("fast cload=200p iload=100u", 98.4)],
])
def test_the_loop_plot_takes_the_least_margin_in_either_order(spec, rows):
    write_values(spec, rows)
    folder, value, case = plots.worst_case(spec, "phase_margin")
    assert folder == "fast_cload_200p_iload_100u"
    assert value == pytest.approx(98.4)
    assert case == "fast, cload 200p, iload 100u"


def test_a_table_without_the_row_fails(spec):
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(plots.PlotError, match="phase_margin"):
        plots.worst_case(spec, "phase_margin")


def test_an_unsettled_dc_level_fails(spec, tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    folder = spec / "dc" / "tt_iload_5m_vdd_1.95"
    write_raw(folder / "dc.raw", ["time", "v(vout)"], [time, 1.1 + 0.01e6 * time])
    with pytest.raises(plots.PlotError, match="not settled"):
        plots.plot_dc(spec, tmp_path / "dc.png", LABEL)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_the_step_edge_is_found_in_either_current_sense(tmp_path, sign):
    path = model_step(tmp_path / "step.raw", 100.0, sign=sign, edge_us=13.4)
    plot = plots.waveform(path, "transient")
    edge, current = plots.step_edge(plots.real(plot, "time"), plots.real(plot, "i(vload)"), path)
    assert edge == pytest.approx(13.415e-6, abs=2e-9)
    assert current.max() == pytest.approx(5e-3, rel=1e-3)


def test_a_load_that_never_steps_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(plots.PlotError, match="never steps"):
        plots.step_edge(time, 1e-4 + 0 * time, tmp_path / "flat.raw")


def test_the_dc_level_is_read_at_the_end_of_a_shorter_run(spec, tmp_path):
    # a settled level only in the last 2 us of a 16 us run
    time = np.linspace(0, 16e-6, 1601)
    vout = np.where(time >= 13.5e-6, 1.21, 1.0 + 0.01e6 * time)
    for corner in plots.CORNERS:
        for load, _ in plots.LOADS:
            for supply in plots.SUPPLIES:
                folder = spec / "dc" / f"{corner}_iload_{load}_vdd_{supply}"
                write_raw(folder / "dc.raw", ["time", "v(vout)"], [time, vout])
    assert png_size(plots.plot_dc(spec, tmp_path / "dc.png", LABEL)) == (800, 500)


# load-edge plot from a run folder

EDGE_FIGURES = {"tt": ((115.3, 52.0, 42.9), (119.7, 80.4, 68.8)),
                "slow": ((98.0, 40.0, 38.0), (106.0, 68.0, 54.0)),
                "fast": ((117.0, 71.0, 38.0), (119.0, 97.0, 75.0))}


def write_edges_run(root, figures=EDGE_FIGURES):
    for corner, (under, over) in figures.items():
        folder = root / "spec" / "edges" / corner
        folder.mkdir(parents=True)
        lines = []
        for name, low, high in zip(("100n", "1u", "10u"), under, over):
            lines += [f"undershoot_{name}_mv = {low}", f"overshoot_{name}_mv = {high}",
                      f"settled_{name}_mv = 1.86"]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return root


def test_the_edge_figures_are_read_in_edge_order(tmp_path):
    table = plots.edge_figures(write_edges_run(tmp_path / "edges"))
    assert table["tt"]["undershoot"] == [115.3, 52.0, 42.9]
    assert table["fast"]["overshoot"] == [119.0, 97.0, 75.0]
    assert table["slow"]["undershoot"][0] == pytest.approx(98.0)


def test_the_edge_plot_is_written_small(tmp_path):
    run = write_edges_run(tmp_path / "edges")
    png = tmp_path / "img" / "sheet_edges.png"
    assert plots.main(["edges", str(run), "--out", str(png), "--run", LABEL]) == 0
    assert png_size(png) == (800, 500)
    assert png.stat().st_size < 100_000


def test_a_missing_corner_of_the_edges_run_fails(tmp_path, capsys):
    run = write_edges_run(tmp_path / "edges", {"tt": EDGE_FIGURES["tt"]})
    png = tmp_path / "sheet_edges.png"
    assert plots.main(["edges", str(run), "--out", str(png), "--run", LABEL]) == 1
    assert "slow" in capsys.readouterr().err
    assert not png.exists()


def test_a_measure_error_in_the_edges_run_fails(tmp_path):
    run = write_edges_run(tmp_path / "edges")
    log = run / "spec" / "edges" / "fast" / "post.log"
    log.write_text(log.read_text() + "measure error: 10u edge: not settled\n")
    with pytest.raises(plots.PlotError, match="not settled"):
        plots.edge_figures(run)


def test_a_missing_edge_figure_fails(tmp_path):
    run = write_edges_run(tmp_path / "edges")
    log = run / "spec" / "edges" / "slow" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("overshoot_1u")) + "\n")
    with pytest.raises(plots.PlotError, match="overshoot_1u_mv"):
        plots.edge_figures(run)


def test_a_garbled_number_fails(tmp_path):
    run = write_edges_run(tmp_path / "edges")
    log = run / "spec" / "edges" / "tt" / "post.log"
    log.write_text(log.read_text().replace("= 115.3", "= 115.3.1"))
    with pytest.raises(plots.PlotError, match="line 1"):
        plots.edge_figures(run)


# one tran raw file

def test_a_tran_file_is_plotted(tmp_path):
    raw = write_case(tmp_path / "tran.raw", load_case("step"))
    png = tmp_path / "tran_tt.png"
    assert plots.main(["tran", str(raw), str(png)]) == 0
    assert png_size(png) == (560, 440)
    steps = tmp_path / "steps.png"
    assert plots.main(["tran", str(raw), str(steps), "--steps", "--compare", str(raw)]) == 0
    assert png_size(steps) == (640, 256)


def test_a_tran_file_without_ready_fails(tmp_path, capsys):
    case = load_case("step")
    time = np.linspace(0, case["stop_us"] * 1e-6, 101)
    raw = write_raw(tmp_path / "tran.raw", ["time", "v(vout)", "v(en)"], [time, 1.2 + 0 * time, 0 * time])
    assert plots.main(["tran", str(raw), str(tmp_path / "tran.png")]) == 1
    assert "v(ready)" in capsys.readouterr().err
