import numpy as np
import pytest

from manrail import model
from manrail.raw import RawError, read_plot
from rawfile import write_raw

THERMAL = 0.02585
PASS = {"kp": 12e-3, "vth": 0.48, "nfactor": 1.35, "lambda": 0.15, "vdsat_gain": 0.6, "vdsat_min": 0.04}
STATIC = {"vset": 1.2077, "isat": 0.9e-6, "width": 0.06, "ilow": 11e-6, "elow": 0.07, "wlow": 0.025,
          "ihigh": 7e-6, "ehigh": 0.08, "whigh": 0.03}

DECK = """title
.include ../spice/manrail.spice
Vin vin 0 {vdd}
* bias
Iref pref 0 pwl(0 0 0.3u 0 0.31u 1u)
Vhold hold_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
xcore vin 0 vout vout vs3 ifix iup idn ic2 coreen coreenn hold holdn start startn manrail_core
Cload vout 0 200p
XRstatic vout 0 sky130_fd_pr__res_generic_po w=1 l=235
Vsense vout step_top 0
XRstep step_top step_mid sky130_fd_pr__res_generic_po w=5 l=20
XMstep step_mid step_gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
Vstep step_source 0 pwl(0 0 13u 0 13.1u {vdd})
Rstep step_source step_gate 1k
.control
tran 2n 15u
.endc
.end
"""


def test_bench_parts_settle_every_pwl_and_find_the_step():
    parts = model.bench_parts(DECK)
    assert parts["fixture"] == ["Vin vin 0 {vdd}", "Iref pref 0 1u", "Vhold hold_s 0 0"]
    assert model.sense_core(parts["core"]).split()[3:5] == ["vout", "vsns"]
    assert len(parts["load"]) == 7
    assert parts["step"] == pytest.approx(13e-6)
    assert parts["stop"] == pytest.approx(15e-6)
    assert parts["tran"] == "2n 15u"


def test_bench_without_its_load_leg_is_refused():
    with pytest.raises(model.ModelError):
        model.bench_parts(DECK.replace("Vsense vout step_top 0\n", ""))


def test_pass_fit_recovers_the_device():
    vsg, vsd = np.meshgrid(np.linspace(0.3, 1.0, 141), [0.2, 0.4, 0.6, 0.8])
    current = model.pass_current(vsg, vsd, *PASS.values(), THERMAL)
    fitted, error = model.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), THERMAL)
    assert error < 1e-3
    assert fitted["kp"] == pytest.approx(PASS["kp"], rel=0.02)
    assert fitted["vth"] == pytest.approx(PASS["vth"], abs=2e-3)


def test_pass_fit_sees_twice_the_current():
    vsg, vsd = np.meshgrid(np.linspace(0.3, 1.0, 141), [0.2, 0.4, 0.6, 0.8])
    current = model.pass_current(vsg, vsd, *PASS.values(), THERMAL)
    single, _ = model.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), THERMAL)
    double, _ = model.fit_pass(vsg.ravel(), vsd.ravel(), 2 * current.ravel(), THERMAL)
    high = model.pass_current(0.8, 0.6, *double.values(), THERMAL)
    low = model.pass_current(0.8, 0.6, *single.values(), THERMAL)
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_static_fit_recovers_offset_and_gm():
    vsns = np.arange(0.9, 1.5, 0.002)
    current = model.static_drive(vsns, *STATIC.values())
    fitted, error = model.fit_static(vsns, current)
    assert error < 20e-9
    assert fitted["vset"] == pytest.approx(STATIC["vset"], abs=1e-3)
    assert fitted["isat"] / fitted["width"] == pytest.approx(15e-6, rel=0.05)
    assert fitted["ilow"] == pytest.approx(STATIC["ilow"], rel=0.05)


def test_static_fit_refuses_an_inverted_loop():
    vsns = np.arange(0.9, 1.5, 0.002)
    current = -model.static_drive(vsns, *STATIC.values())
    with pytest.raises(model.ModelError):
        model.fit_static(vsns, current)


def test_boost_fit_recovers_lag_and_drive():
    points = model.ramp_waveform(1.2)
    time = np.arange(0, points[-1][0], 0.25e-9)
    vsns = np.interp(time, *zip(*points))
    truth = {"tau": 6e-9, "idn": 400e-6, "sdn": 8.0, "pdn": 2.2, "iup": 150e-6, "sup": 12.0, "pup": 1.8}
    slope = model.slope_response(time, vsns, truth["tau"])
    current = model.boost_current(slope, *list(truth.values())[1:])
    fitted, error = model.fit_boost(time, vsns, current, lambda values: 0 * values)
    assert error < 2e-6
    assert fitted["tau"] == pytest.approx(truth["tau"], rel=0.1)
    assert fitted["idn"] == pytest.approx(truth["idn"], rel=0.1)
    assert fitted["iup"] == pytest.approx(truth["iup"], rel=0.1)


def step_raw(tmp_path, undershoot_v=0.1, level=1.2077, current=5.5e-3, stop=15e-6, binary=True):
    time = np.linspace(0, stop, 7501)
    vout = np.full_like(time, level)
    after = time > 13e-6
    vout[after] -= undershoot_v * np.exp(-((time[after] - 13.04e-6) / 20e-9) ** 2)
    load = np.where(after, current, 0.0)
    return write_raw(tmp_path / "step.raw", ["time", "v(vout)", "i(vsense)"], [time, vout, load],
                     binary=binary)


def test_step_figures_give_the_undershoot(tmp_path):
    figures = model.step_figures(read_plot(step_raw(tmp_path)), 13e-6, 15e-6)
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["vout_v"] == pytest.approx(1.2077, abs=1e-6)


def test_step_figures_scale_with_the_dip(tmp_path):
    small = model.step_figures(read_plot(step_raw(tmp_path, 0.05)), 13e-6, 15e-6)
    large = model.step_figures(read_plot(step_raw(tmp_path, 0.1)), 13e-6, 15e-6)
    assert large["undershoot_mv"] / small["undershoot_mv"] == pytest.approx(2.0, rel=0.02)


def test_step_figures_refuse_a_short_leg_or_a_core_out_of_band(tmp_path):
    with pytest.raises(model.ModelError):
        model.step_figures(read_plot(step_raw(tmp_path, current=2e-3)), 13e-6, 15e-6)
    with pytest.raises(model.ModelError):
        model.step_figures(read_plot(step_raw(tmp_path, level=1.1)), 13e-6, 15e-6)
    with pytest.raises(model.ModelError):
        model.step_figures(read_plot(step_raw(tmp_path, stop=14e-6)), 13e-6, 15e-6)


def test_truncated_step_raw_fails(tmp_path):
    path = step_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(RawError):
        read_plot(path)


def test_template_with_an_unfilled_field_is_refused():
    with pytest.raises(model.ModelError):
        model.render("model_step", header="h.spice")
