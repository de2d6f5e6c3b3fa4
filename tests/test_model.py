import json
from pathlib import Path

import numpy as np
import pytest

from manrail import model
from manrail.raw import RawError, read_plot
from rawfile import write_raw

THERMAL = 0.02585
PASS = {"kp": 0.08, "vth": 0.95, "nfactor": 1.3, "sigma": 0.05, "alpha": 1.1, "lambda": 0.05, "vdsat_gain": 0.7, "vdsat_min": 0.01}
STATIC = {"vset": 1.2077, "isat": 0.9e-6, "width": 0.06, "ilow": 5e-6, "elow": 0.05, "wlow": 0.01,
          "ideep": 9e-6, "edeep": 0.09, "wdeep": 0.02, "ihigh": 4e-6, "ehigh": 0.085, "whigh": 0.025}

CASE = json.loads((Path(__file__).parent / "cases" / "stages.json").read_text())
NODES = {name: (entry["tau_ns"] * 1e-9, entry["scale_mv"] * 1e-3) for name, entry in CASE["nodes"].items()}
STAGES = CASE["stages"]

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


def ramps(rates=RATES):
    points = model.ramp_waveform(1.2, rates)
    time = np.arange(0, points[-1][0], model.SAMPLE_S)
    return time, np.interp(time, *zip(*points))


def synthetic_boost(nodes=NODES, stages=STAGES, rates=RATES):
    """VSNS, the coupled nodes' levels and the stages' current of a known core."""
    time, vsns = ramps(rates)
    rate = model.slope_rates(time, vsns)
    levels = {name: 0.5 + sign * model.coupled_node(sign * rate, model.SAMPLE_S, *nodes[name])
              for name, sign in model.NODES}
    current = model.boost_response(time, vsns, nodes, [stages[name] for name in model.STAGE_NAMES])
    return time, vsns, levels, current


def no_static(values):
    return 0 * values


@pytest.mark.parametrize("held", CASE["held_ramps"], ids=lambda held: f"{held['node']}_{held['vsns_v_per_us']}")
def test_coupled_node_settles_where_its_ramp_and_pull_back_balance(held):
    sign = dict(model.NODES)[held["node"]]
    time = np.arange(0, 3e-6, model.SAMPLE_S)
    rate = np.full_like(time, sign * held["vsns_v_per_us"] * 1e6)
    level = model.coupled_node(rate, model.SAMPLE_S, *NODES[held["node"]])
    assert level[-1] * 1e3 == pytest.approx(held["level_mv"], abs=0.05)


@pytest.mark.parametrize("held", CASE["held_levels"], ids=("falling", "rising"))
def test_stage_currents_at_held_node_levels(held):
    count = int(20e-6 / model.SAMPLE_S)
    nodes = [np.full(count, held[f"{name}_mv"] * 1e-3) for name, _ in model.NODES]
    down, up = model.stage_currents(model.SAMPLE_S, nodes, NODES["sgd"][1],
                                    [STAGES[name] for name in model.STAGE_NAMES])
    assert down[-1] * 1e6 == pytest.approx(held["down_ua"], abs=0.01)
    assert up[-1] * 1e6 == pytest.approx(held["up_ua"], abs=0.01)


def test_boost_sinks_from_the_gate_on_a_fall_and_sources_on_a_rise():
    time, vsns, _, current = synthetic_boost()
    slope = model.slope_rates(time, vsns)
    assert current[slope < -5e6].min() < -300e-6
    assert current[slope > 5e6].max() > 30e-6
    assert current[slope < -5e6].max() < 5e-6


def test_boost_fit_recovers_nodes_and_stages():
    time, vsns, levels, current = synthetic_boost()
    nodes, stages, errors = model.fit_boost(time, vsns, current, levels, no_static)
    for name, _ in model.NODES:
        assert nodes[name][0] == pytest.approx(NODES[name][0], rel=0.02)
        assert nodes[name][1] == pytest.approx(NODES[name][1], rel=0.02)
        assert errors[name] < 0.5e-3
    assert errors["stages"] < 5e-6
    assert errors["onset"] < 10e-6
    fitted = model.boost_response(time, vsns, nodes, [stages[name] for name in model.STAGE_NAMES])
    assert fitted.min() == pytest.approx(current.min(), rel=0.05)
    assert fitted.max() == pytest.approx(current.max(), rel=0.05)


def test_boost_fit_sees_half_the_output():
    time, vsns, levels, current = synthetic_boost()
    nodes, stages, _ = model.fit_boost(time, vsns, 0.5 * current, levels, no_static)
    fitted = model.boost_response(time, vsns, nodes, [stages[name] for name in model.STAGE_NAMES])
    assert fitted.min() / current.min() == pytest.approx(0.5, rel=0.05)
    assert fitted.max() / current.max() == pytest.approx(0.5, rel=0.05)


def test_boost_fit_refuses_a_node_that_moves_against_vsns():
    time, vsns, levels, current = synthetic_boost()
    garbled = dict(levels, upx=1.0 - levels["upx"])
    with pytest.raises(model.ModelError):
        model.fit_boost(time, vsns, current, garbled, no_static)


def test_boost_fit_refuses_a_node_that_stands_still():
    time, vsns, levels, current = synthetic_boost()
    with pytest.raises(model.ModelError):
        model.fit_boost(time, vsns, current, dict(levels, sgd=np.full_like(time, 0.5)), no_static)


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
