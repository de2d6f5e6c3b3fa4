import math

import numpy as np
import pytest

from manrail import measure
from manrail.raw import RawError, read_plot
from synthetic import expected, load_case, write_case


def figures_of(tmp_path, case, **options):
    path = write_case(tmp_path / "tran.raw", case, **options)
    figures, errors = measure.Tran().figures(read_plot(path))
    return figures, errors


def assert_close(figures, wanted, relative=0.01, absolute=0.0):
    for name, value in wanted.items():
        assert name in figures, f"{name} missing"
        assert math.isclose(figures[name], value, rel_tol=relative, abs_tol=absolute), \
            f"{name}: measured {figures[name]:.5g}, expected {value:.5g}"


def test_synthetic_step_gives_known_figures(tmp_path):
    case = load_case()
    figures, errors = figures_of(tmp_path, case)
    assert errors == []
    assert_close(figures, expected(case), relative=0.01, absolute=0.02)


def test_ascii_raw_reads_like_binary(tmp_path):
    case = load_case()
    binary, _ = figures_of(tmp_path, case)
    path = write_case(tmp_path / "ascii.raw", case, binary=False)
    ascii_figures, errors = measure.Tran().figures(read_plot(path))
    assert errors == []
    for name in ("undershoot_mv", "overshoot_mv", "wake_us", "recovery_us"):
        assert ascii_figures[name] == pytest.approx(binary[name], rel=1e-9)


def test_swapped_polarity_is_not_an_undershoot(tmp_path):
    # the load step pushes VOUT up instead of down
    case = load_case(undershoot_mv=-100.0)
    figures, _ = figures_of(tmp_path, case)
    # only the settled drop from the light to the heavy level is left
    assert figures["undershoot_mv"] == pytest.approx((case["light_v"] - case["heavy_v"]) * 1e3, abs=0.5)


def test_swapped_current_sign_fails_the_step(tmp_path):
    case = load_case()
    figures, errors = figures_of(tmp_path, case, swap_current=True)
    assert figures.get("step_high_ma", -1) < 0 or errors


def test_undershoot_scales_with_the_spike(tmp_path):
    small, _ = figures_of(tmp_path, load_case(undershoot_mv=50.0))
    large, _ = figures_of(tmp_path, load_case(undershoot_mv=100.0))
    assert large["undershoot_mv"] / small["undershoot_mv"] == pytest.approx(2.0, rel=0.01)


def test_rise_and_fall_are_not_swapped(tmp_path):
    figures, _ = figures_of(tmp_path, load_case(rise_ns=20.0, fall_ns=40.0))
    assert figures["step_rise_ns"] == pytest.approx(16.0, rel=0.02)
    assert figures["step_fall_ns"] == pytest.approx(32.0, rel=0.02)


@pytest.mark.parametrize("tau_up, tau_down", [(0.5, 0.2), (0.2, 0.5)])
def test_recovery_takes_the_worse_step_in_either_order(tmp_path, tau_up, tau_down):
    case = load_case(tau_up_us=tau_up, tau_down_us=tau_down)
    figures, _ = figures_of(tmp_path, case)
    wanted = expected(case)
    assert figures["recovery_us"] == pytest.approx(max(wanted["recovery_up_us"], wanted["recovery_down_us"]), rel=0.01)


@pytest.mark.parametrize("light, release", [(1.185, 1.197), (1.197, 1.185)])
def test_settled_error_takes_the_worse_level_in_either_order(tmp_path, light, release):
    case = load_case(light_v=light, release_v=release)
    figures, _ = figures_of(tmp_path, case)
    assert figures["settled_error_mv"] == pytest.approx(15.0, rel=0.01)


def test_wake_up_counts_from_enable(tmp_path):
    early, _ = figures_of(tmp_path, load_case(enable_us=0.5))
    late, _ = figures_of(tmp_path, load_case(enable_us=1.0))
    assert early["wake_us"] - late["wake_us"] == pytest.approx(0.5, rel=0.01)


def test_ready_before_band_is_negative(tmp_path):
    figures, _ = figures_of(tmp_path, load_case(ready_us=2.0))
    assert figures["ready_margin_us"] < 0


def test_never_settling_output_fails(tmp_path):
    # still drifting by 5 mV/us when the run ends
    case = load_case(drift_mv_per_us=5.0)
    figures, errors = figures_of(tmp_path, case)
    assert "settled_error_mv" not in figures
    assert errors


def test_truncated_raw_fails(tmp_path):
    path = write_case(tmp_path / "tran.raw", load_case())
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) - 1000])
    with pytest.raises(RawError, match="truncated"):
        read_plot(path)
    assert measure.main(["tran", "--dir", str(tmp_path)]) == 1


def test_truncated_ascii_raw_fails(tmp_path):
    path = write_case(tmp_path / "tran.raw", load_case(), binary=False)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:len(text) - 7]) + "\n")
    with pytest.raises(RawError):
        read_plot(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: two\n\x00\x13garbage\n")
    with pytest.raises(RawError):
        read_plot(path)
    assert measure.main(["tran", "--dir", str(tmp_path)]) == 1


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError, match="no raw file"):
        read_plot(tmp_path / "absent.raw")
    assert measure.main(["tran", "--dir", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    case = load_case(stop_us=20.0, step_down_us=18.0)
    path = write_case(tmp_path / "tran.raw", case)
    with pytest.raises(measure.MeasureError, match="run ends"):
        measure.Tran().figures(read_plot(path))


def test_ground_current_subtracts_the_load(tmp_path, capsys):
    from rawfile import write_raw
    time = np.linspace(0, 24e-6, 2401)
    # 100 uA of load and 15 uA of ground current drawn from VIN
    write_raw(tmp_path / "iq.raw", ["time", "v(vout)", "i(vin)", "i(vload)"],
              [time, 1.2 + 0 * time, -(115e-6 + 0 * time), 100e-6 + 0 * time])
    assert measure.main(["iq", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ground_ua = 15\n" in printed
    assert "load_ua = 100\n" in printed


def test_ground_current_at_the_wrong_load_fails(tmp_path):
    from rawfile import write_raw
    time = np.linspace(0, 24e-6, 2401)
    write_raw(tmp_path / "iq.raw", ["time", "v(vout)", "i(vin)", "i(vload)"],
              [time, 1.2 + 0 * time, -(109e-6 + 0 * time), 94e-6 + 0 * time])
    assert measure.main(["iq", "--dir", str(tmp_path)]) == 1


def test_supply_average_over_whole_periods(tmp_path):
    from rawfile import write_raw
    time = np.linspace(0, 4e-6, 40001)
    # 10 uA of leakage plus 1 ns pulses of 1 mA every 100 ns (10 uA on average)
    current = 10e-6 + 1e-3 * ((time % 100e-9) < 1e-9)
    write_raw(tmp_path / "shutdown.raw", ["time", "i(vin)", "v(vout)"], [time, -current, 0 * time])
    plot = read_plot(tmp_path / "shutdown.raw")
    assert measure.supply_current(plot, 1e-6, 3e-6) == pytest.approx(20e-6, rel=0.02)


@pytest.mark.parametrize("level, signed", [(1.19, -10.0), (1.21, 10.0)])
def test_mismatch_error_is_a_magnitude(tmp_path, capsys, level, signed):
    from rawfile import write_raw
    time = np.linspace(0, 20e-6, 2001)
    write_raw(tmp_path / "dc.raw", ["time", "v(vout)", "v(en)"], [time, level + 0 * time, 0 * time])
    assert measure.main(["dc", "--dir", str(tmp_path), "--magnitude"]) == 0
    printed = capsys.readouterr().out
    assert "vout_error_mv = 10\n" in printed
    assert f"vout_signed_error_mv = {signed:g}\n" in printed


def test_rebound_after_the_undershoot(tmp_path):
    from rawfile import write_raw
    from synthetic import waveform
    case = load_case()
    time, vout, enable, ready, load = waveform(case)
    # a 60 mV bump 300 ns after the load step, above the light-load level
    bump = (time > 14.3e-6) & (time < 14.4e-6)
    vout[bump] = case["light_v"] + 0.06
    path = write_raw(tmp_path / "tran.raw", ["time", "v(vout)", "v(en)", "v(ready)", "i(vsense)"],
                     [time, vout, enable, ready, load])
    figures, _ = measure.Tran().figures(read_plot(path))
    assert figures["rebound_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures["undershoot_mv"] == pytest.approx(case["undershoot_mv"], abs=0.5)


def test_wake_up_extremes(tmp_path):
    from rawfile import write_raw
    from synthetic import waveform
    case = load_case()
    time, vout, enable, ready, load = waveform(case)
    # a 120 mV dip below ground as the ramp starts, and a 1.28 V peak after it
    vout[(time > 1.5e-6) & (time < 1.52e-6)] = -0.12
    vout[(time > 3.6e-6) & (time < 3.65e-6)] = 1.28
    path = write_raw(tmp_path / "tran.raw", ["time", "v(vout)", "v(en)", "v(ready)", "i(vsense)"],
                     [time, vout, enable, ready, load])
    figures, _ = measure.Tran().figures(read_plot(path))
    assert figures["wake_min_v"] == pytest.approx(-0.12, abs=1e-6)
    assert figures["wake_peak_v"] == pytest.approx(1.28, abs=1e-6)


def ringing(tmp_path, case, cycles, period_ns=200.0, amplitude_mv=40.0, after="up"):
    from rawfile import write_raw
    from synthetic import waveform
    time, vout, enable, ready, load = waveform(case)
    begin = (case["step_up_us"] if after == "up" else case["step_down_us"]) * 1e-6 + 0.5e-6
    final = case["heavy_v"] if after == "up" else case["release_v"]
    ring = (time >= begin) & (time < begin + cycles * period_ns * 1e-9)
    phase = (time[ring] - begin) / (period_ns * 1e-9)
    vout[ring] = final + amplitude_mv * 1e-3 * np.sin(2 * np.pi * phase)
    return write_raw(tmp_path / "tran.raw", ["time", "v(vout)", "v(en)", "v(ready)", "i(vsense)"],
                     [time, vout, enable, ready, load])


def test_a_step_settling_from_one_side_has_no_crossing(tmp_path):
    figures, errors = figures_of(tmp_path, load_case())
    assert errors == []
    assert figures["crossings_up"] == 0
    assert figures["crossings_down"] == 0


@pytest.mark.parametrize("cycles", [1, 3])
def test_ringing_counts_each_swing_through_the_band(tmp_path, cycles):
    # the undershoot sits below the band, then each sine cycle goes up and down once
    figures, _ = measure.Tran().figures(read_plot(ringing(tmp_path, load_case(), cycles)))
    assert figures["crossings_up"] == 2 * cycles
    assert figures["crossings_down"] == 0


def test_ringing_after_the_release_is_counted_there(tmp_path):
    # the overshoot sits above the band, so the first swing down is the first crossing
    path = ringing(tmp_path, load_case(), 2, after="down")
    figures, _ = measure.Tran().figures(read_plot(path))
    assert figures["crossings_down"] == 3
    assert figures["crossings_up"] == 0


def test_swings_inside_the_band_are_not_crossings(tmp_path):
    path = ringing(tmp_path, load_case(), 3, amplitude_mv=10.0)
    figures, _ = measure.Tran().figures(read_plot(path))
    assert figures["crossings_up"] == 0
