import pytest

from manrail import runfigures as records

POST = """undershoot_mv = 124.2
overshoot_mv = 131.7
crossings_up = 1
crossings_down = 3
wake_us = 4.21
ready_margin_us = -0.35
"""

ECHOES = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
v_settled           =  1.202039e+00 from=  1.250000e-05 to=  1.295025e-05
vin                                        1.5
undershoot_mv = 120.543
vout_v = 1.20204
i_step_ma = 5.57415
"""


def run_folder(root, post=POST, echoes=ECHOES):
    tran = root / "spec" / "tran" / "slow_temp_85.0"
    tran.mkdir(parents=True)
    (tran / "post.log").write_text(post)
    core = root / "spec" / "core_step" / "slow_temp_85.0"
    core.mkdir(parents=True)
    (core / "run.log").write_text(echoes)
    return root


def test_figures_keep_their_sign_and_scale(tmp_path):
    table = records.collect(run_folder(tmp_path / "x_slow_hot"))
    figures, errors = table["tran", "slow_temp_85.0"]
    assert not errors
    assert figures["undershoot_mv"] == pytest.approx(124.2)
    assert figures["overshoot_mv"] == pytest.approx(131.7)
    assert figures["ready_margin_us"] == pytest.approx(-0.35)
    assert figures["crossings_down"] == 3
    figures, errors = table["core_step", "slow_temp_85.0"]
    assert figures == {"undershoot_mv": 120.543, "vout_v": 1.20204, "i_step_ma": 5.57415}


def test_the_table_names_the_run_and_missing_figures(tmp_path, capsys):
    run = run_folder(tmp_path / "x_slow_hot")
    assert records.main([str(run)]) == 1
    out = capsys.readouterr().out
    assert "x_slow_hot tran slow_temp_85.0: undershoot_mv=124.2, overshoot_mv=131.7" in out
    assert "dip_mv=none" in out
    assert "core_step slow_temp_85.0: undershoot_mv=120.5, vout_v=1.202, i_step_ma=5.574" in out


def test_a_measure_error_is_kept(tmp_path):
    run = run_folder(tmp_path / "run", post=POST + "measure error: recovery down: not within 12.0 mV\n")
    _, errors = records.collect(run)["tran", "slow_temp_85.0"]
    assert errors == ["recovery down: not within 12.0 mV"]


def test_a_garbled_post_line_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST.replace("wake_us = 4.21", "wake_us = 4.2.1"))
    with pytest.raises(records.RecordError, match="line 5"):
        records.post_figures(path)


def test_a_deck_that_never_echoed_fails(tmp_path):
    run = run_folder(tmp_path / "run", echoes=ECHOES.replace("undershoot_mv = 120.543\n", ""))
    figures, errors = records.collect(run)["core_step", "slow_temp_85.0"]
    assert figures == {}
    assert "undershoot_mv" in errors[0]


def test_a_crashed_case_is_an_error_not_a_zero(tmp_path, capsys):
    run = run_folder(tmp_path / "run")
    (run / "spec" / "tran" / "slow_temp_85.0" / "post.log").unlink()
    assert records.main([str(run)]) == 1
    out = capsys.readouterr().out
    assert "undershoot_mv=none" in out and "no " in out


def test_a_folder_that_is_not_a_run_fails(tmp_path, capsys):
    assert records.main([str(tmp_path)]) == 1
    assert "not a signoff sim run folder" in capsys.readouterr().err


def test_a_deck_that_stopped_gives_its_reason(tmp_path):
    echoes = "ERROR: the switched leg draws less than 4.9 mA\n"
    run = run_folder(tmp_path / "run", echoes=echoes)
    _, errors = records.collect(run)["core_step", "slow_temp_85.0"]
    assert "less than 4.9 mA" in errors[0]
