import pytest

from manrail import measure
from manrail.raw import RawError, read_plot
from synthetic import edges_waveform, line_expected, load_case, write_edges, write_line


def line_figures(tmp_path, case):
    path = write_line(tmp_path / "line.raw", case)
    return measure.Line().figures(read_plot(path))


def edges_figures(tmp_path, case):
    path = write_edges(tmp_path / "edges.raw", case)
    return measure.Edges().figures(read_plot(path))


# line step

def test_line_step_gives_known_figures(tmp_path):
    case = load_case("line")
    figures, errors = line_figures(tmp_path, case)
    assert errors == []
    for name, value in line_expected(case).items():
        assert figures[name] == pytest.approx(value, rel=0.01, abs=0.01), name


def test_line_peak_doubles_with_the_spike(tmp_path):
    small, _ = line_figures(tmp_path, load_case("line", peak_mv=60.0))
    large, _ = line_figures(tmp_path, load_case("line", peak_mv=120.0))
    assert large["line_up_peak_mv"] / small["line_up_peak_mv"] == pytest.approx(2.0, rel=0.02)


def test_line_dip_on_the_way_up_is_no_peak(tmp_path):
    # VOUT falls on the rising step: only the settled rise of 5 mV is left as a peak
    figures, _ = line_figures(tmp_path, load_case("line", peak_mv=-80.0))
    assert figures["line_up_peak_mv"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("peak, dip", [(130.0, 60.0), (60.0, 130.0)])
def test_line_worst_in_either_order(tmp_path, peak, dip):
    figures, _ = line_figures(tmp_path, load_case("line", peak_mv=peak, dip_mv=dip))
    assert figures["line_worst_mv"] == pytest.approx(130.0, abs=0.2)


@pytest.mark.parametrize("tau_up, tau_down", [(0.8, 0.2), (0.2, 0.8)])
def test_line_settling_takes_the_slower_step(tmp_path, tau_up, tau_down):
    case = load_case("line", tau_up_us=tau_up, tau_down_us=tau_down)
    figures, _ = line_figures(tmp_path, case)
    wanted = line_expected(case)
    assert figures["line_settle_us"] == pytest.approx(max(wanted["line_up_settle_us"],
                                                          wanted["line_down_settle_us"]), rel=0.01)
    assert (figures["line_up_settle_us"] > figures["line_down_settle_us"]) == (tau_up > tau_down)


def test_line_within_band_throughout_settles_at_once(tmp_path):
    figures, _ = line_figures(tmp_path, load_case("line", peak_mv=10.0, dip_mv=10.0))
    assert figures["line_up_settle_us"] == 0.0
    assert figures["line_down_settle_us"] == 0.0


def test_line_without_the_supply_step_fails(tmp_path):
    path = write_line(tmp_path / "line.raw", load_case("line", vin_v=[1.5, 1.5]))
    with pytest.raises(measure.MeasureError, match="VIN"):
        measure.Line().figures(read_plot(path))
    assert measure.main(["line", "--dir", str(tmp_path)]) == 1


def test_line_truncated_raw_fails(tmp_path):
    path = write_line(tmp_path / "line.raw", load_case("line"))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 4000])
    with pytest.raises(RawError):
        read_plot(path)
    assert measure.main(["line", "--dir", str(tmp_path)]) == 1


def test_line_garbled_raw_fails(tmp_path):
    path = write_line(tmp_path / "line.raw", load_case("line"), binary=False)
    text = path.read_text().replace("e-0", "e-#", 50)
    path.write_text(text)
    with pytest.raises(RawError):
        read_plot(path)
    assert measure.main(["line", "--dir", str(tmp_path)]) == 1


def test_line_short_run_fails(tmp_path):
    path = write_line(tmp_path / "line.raw", load_case("line", stop_us=20.0))
    with pytest.raises(measure.MeasureError, match="run ends"):
        measure.Line().figures(read_plot(path))


def test_line_printed_through_main(tmp_path, capsys):
    write_line(tmp_path / "line.raw", load_case("line"))
    assert measure.main(["line", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "line_up_peak_mv = 120" in printed
    assert "line_down_dip_mv = 90" in printed


# load edges

def test_edges_give_known_figures(tmp_path):
    case = load_case("edges")
    figures, errors = edges_figures(tmp_path, case)
    assert errors == []
    for step in case["steps"]:
        assert figures[f"undershoot_{step['name']}_mv"] == pytest.approx(step["undershoot_mv"], abs=0.2)
        assert figures[f"overshoot_{step['name']}_mv"] == pytest.approx(step["overshoot_mv"], abs=0.2)


@pytest.mark.parametrize("order", [(110.0, 70.0, 30.0), (30.0, 70.0, 110.0)])
def test_edges_worst_in_either_order(tmp_path, order):
    case = load_case("edges")
    for step, undershoot in zip(case["steps"], order):
        step["undershoot_mv"] = undershoot
        step["overshoot_mv"] = undershoot / 2
    figures, _ = edges_figures(tmp_path, case)
    assert figures["undershoot_worst_mv"] == pytest.approx(110.0, abs=0.2)
    assert figures["overshoot_worst_mv"] == pytest.approx(55.0, abs=0.2)


def test_edges_swapped_sign_is_no_undershoot(tmp_path):
    case = load_case("edges")
    case["steps"][0]["undershoot_mv"] = -50.0
    figures, _ = edges_figures(tmp_path, case)
    # VOUT only rises on this step, so its undershoot is the settled drop of 6 mV
    assert figures["undershoot_100n_mv"] == pytest.approx(6.0, abs=0.1)


def test_edges_unsettled_step_is_missing(tmp_path):
    case = load_case("edges", tau_us=3.0)
    figures, errors = edges_figures(tmp_path, case)
    assert errors
    assert "undershoot_worst_mv" not in figures
    assert measure.main(["edges", "--dir", str(tmp_path)]) == 1


def test_edges_truncated_raw_fails(tmp_path):
    path = write_edges(tmp_path / "edges.raw", load_case("edges"))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    assert measure.main(["edges", "--dir", str(tmp_path)]) == 1
