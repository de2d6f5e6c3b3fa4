import numpy as np
import pytest

from manrail import model
from manrail.raw import RawError, read_plot
from rawfile import write_raw

THERMAL = 0.02585
PASS = {"kp": 0.08, "vth": 0.95, "nfactor": 1.3, "sigma": 0.05, "alpha": 1.1, "lambda": 0.05, "vdsat_gain": 0.7, "vdsat_min": 0.01}
STATIC = {"vset": 1.2077, "isat": 0.9e-6, "width": 0.06, "ilow": 5e-6, "elow": 0.05, "wlow": 0.01,
          "ideep": 9e-6, "edeep": 0.09, "wdeep": 0.02, "ihigh": 4e-6, "ehigh": 0.085, "whigh": 0.025}

# a DN stage that fires near 100 mV of drop and an UP stage with a linear sense node
BOOST = {"tdn": 150e-9, "ndn": 0.04, "ldn": 2e-9, "idn": 500e-6, "ddn": 0.03, "sdn": 0.06, "pdn": 1.5,
         "mdn": 500e-9, "ydn": 0.2e-6, "tup": 60e-9, "nup": 1.0, "lup": 4e-9, "iup": 250e-6, "dup": 0.02,
         "sup": 0.06, "pup": 2.0, "mup": 500e-9, "yup": 0.2e-6}

# four of the bench's ramp rates, which keep each boost-fit case under 15 s
RATES = (-10.0, -3.0, 3.0, 10.0)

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
    vsg, vsd = np.meshgrid(np.linspace(0.4, 1.4, 201), [0.2, 0.4, 0.6, 0.8])
    current = model.pass_current(vsg, vsd, *PASS.values(), THERMAL)
    fitted, error = model.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), THERMAL)
    assert error < 0.02
    for gate, drain in ((0.75, 0.6), (1.0, 0.6), (1.1, 0.3)):
        assert model.pass_current(gate, drain, *fitted.values(), THERMAL) == pytest.approx(
            model.pass_current(gate, drain, *PASS.values(), THERMAL), rel=0.03)


def test_pass_fit_sees_twice_the_current():
    vsg, vsd = np.meshgrid(np.linspace(0.4, 1.4, 201), [0.2, 0.4, 0.6, 0.8])
    current = model.pass_current(vsg, vsd, *PASS.values(), THERMAL)
    single, _ = model.fit_pass(vsg.ravel(), vsd.ravel(), current.ravel(), THERMAL)
    double, _ = model.fit_pass(vsg.ravel(), vsd.ravel(), 2 * current.ravel(), THERMAL)
    high = model.pass_current(0.8, 0.6, *double.values(), THERMAL)
    low = model.pass_current(0.8, 0.6, *single.values(), THERMAL)
    assert high / low == pytest.approx(2.0, rel=0.03)


def test_static_fit_recovers_offset_and_gm():
    vsns = np.arange(0.9, 1.5, 0.002)
    current = model.static_drive(vsns, *STATIC.values())
    fitted, error = model.fit_static(vsns, current)
    assert error < 0.2e-6
    assert fitted["vset"] == pytest.approx(STATIC["vset"], abs=2e-3)
    around = STATIC["vset"] + np.array([-0.005, 0.005])
    slope = np.diff(model.static_drive(around, *fitted.values()))[0] / 0.01
    assert slope == pytest.approx(np.diff(model.static_drive(around, *STATIC.values()))[0] / 0.01, rel=0.15)
    low = model.static_drive(np.array([STATIC["vset"] - 0.15]), *fitted.values())[0]
    assert low == pytest.approx(-STATIC["ilow"] - STATIC["ideep"] - 0.9e-6 * np.tanh(2.5), rel=0.1)


def test_static_fit_refuses_an_inverted_loop():
    vsns = np.arange(0.9, 1.5, 0.002)
    current = -model.static_drive(vsns, *STATIC.values())
    with pytest.raises(model.ModelError):
        model.fit_static(vsns, current)


def test_boost_fit_recovers_lag_and_drive():
    points = model.ramp_waveform(1.2, RATES)
    time = np.arange(0, points[-1][0], model.SAMPLE_S)
    vsns = np.interp(time, *zip(*points))
    truth = dict(BOOST)
    current = model.boost_response(time, vsns, *truth.values())
    fitted, error, onset_error = model.fit_boost(time, vsns, current, lambda values: 0 * values)
    assert error < 5e-6
    assert onset_error < 10e-6
    assert fitted["tdn"] == pytest.approx(truth["tdn"], rel=0.15)
    assert fitted["ldn"] == pytest.approx(truth["ldn"], rel=0.15)
    peak = model.boost_response(time, vsns, *fitted.values()).min()
    assert peak == pytest.approx(current.min(), rel=0.05)


def test_boost_fit_sees_a_weaker_stage():
    points = model.ramp_waveform(1.2, RATES)
    time = np.arange(0, points[-1][0], model.SAMPLE_S)
    vsns = np.interp(time, *zip(*points))
    truth = dict(BOOST)
    strong = model.boost_response(time, vsns, *truth.values())
    weak = model.boost_response(time, vsns, *{**truth, "idn": 250e-6}.values())
    fitted, _, _ = model.fit_boost(time, vsns, weak, lambda values: 0 * values)
    peak = model.boost_response(time, vsns, *fitted.values()).min()
    assert peak / strong.min() == pytest.approx(0.5, rel=0.1)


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
