# ==============================================================================
# test_conversion.py : readings of the conversion bench
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import conversion  # noqa: E402

CASES = ROOT / "tests/cases"


def log_text():
    return (CASES / "conversion_log.txt").read_text()


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def test_delta_both_orders():
    assert conversion.delta(128, 130) == 2
    assert conversion.delta(130, 128) == 2
    assert conversion.delta(129, 129) == 0


# ------------------------------------------------------------------------------
# Conversion log
# ------------------------------------------------------------------------------
def test_printed_known_answer():
    values = conversion.printed(log_text())
    assert float(values["code"]) == 128
    assert float(values["plate_error_lsb"]) == pytest.approx(0.1623)
    assert float(values["comparator_error_lsb"]) == pytest.approx(0.1752)
    assert float(values["t_deint"]) == pytest.approx(3.065112e-05)
    assert list(values)[:2] == ["t_valid", "bit0"]
    assert "no" not in values and len(values) == 18


def test_printed_takes_the_last_value():
    values = conversion.printed(log_text() + "code = 129\n")
    assert float(values["code"]) == 129


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("plate_error_lsb = 0.1623\n", ""), "plate_error_lsb was not measured"),
    (lambda text: text.replace("code                =  1.280000e+02", "code = nan"), "code reads nan"),
    (lambda text: text + "meas tran t_gate when gate=0.000165 cross=1 failed!\n", "t_gate failed"),
    (lambda text: text + "Error: measure  t_plate  :\n", "t_plate failed"),
    (lambda text: "", "code was not measured"),
])
def test_printed_missing_failed_or_garbled_fails(change, message):
    with pytest.raises(ValueError, match=message):
        conversion.printed(change(log_text()))


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def test_duty_and_edge_from_signoff():
    assert conversion.duty_of({"SIGNOFF_DUTY": "0.0625"}) == 0.0625
    assert conversion.edge_of({"SIGNOFF_EDGE": "0.1n"}) == "0.1n"
    assert conversion.edge_of({}) is None


@pytest.mark.parametrize("environment, message", [
    ({}, "not set"),
    ({"SIGNOFF_DUTY": "half"}, "not a number"),
    ({"SIGNOFF_DUTY": "1.5"}, "outside"),
    ({"SIGNOFF_DUTY": "0"}, "outside"),
])
def test_duty_missing_or_garbled_fails(environment, message):
    with pytest.raises(ValueError, match=message):
        conversion.duty_of(environment)


def test_held_level_known_answer():
    assert conversion.held_of({}) is None
    assert conversion.held_of({"SIGNOFF_HELD": "0.05"}) == 0.05
    assert conversion.held_cards(None) == []
    card, = conversion.held_cards(0.05)
    assert card.startswith(".ic ")
    assert card.split()[1:] == [f"v(xcore.xcmp.{node})=0.05" for node in ["gp", "gn", "g2p", "g2n", "kp", "kn"]]


@pytest.mark.parametrize("text, message", [("low", "not a number"), ("5", "outside"), ("-1", "outside")])
def test_held_level_garbled_or_out_of_range_fails(text, message):
    with pytest.raises(ValueError, match=message):
        conversion.held_of({"SIGNOFF_HELD": text})


def held_readings(**changes):
    values = {"held_gp_mv": "1.5", "held_gn_mv": "1.4", "held_g2p_mv": "-0.2", "held_g2n_mv": "-0.3",
              "held_kp_mv": "-12.5", "held_kn_mv": "-12.0"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_held_offset_known_answer():
    assert conversion.held_offset(held_readings()) == (-12.5, "kp")


def test_held_offset_picks_the_largest_either_sign_and_order():
    assert conversion.held_offset(held_readings(held_gp_mv="20", held_kp_mv="-19")) == (20.0, "gp")
    assert conversion.held_offset(held_readings(held_gp_mv="19", held_kp_mv="-20")) == (-20.0, "kp")


@pytest.mark.parametrize("changes, message", [({"held_g2n_mv": None}, "held_g2n_mv was not measured"),
                                              ({"held_kn_mv": "x1"}, "held_kn_mv reads"),
                                              ({"held_gp_mv": "nan"}, "held_gp_mv reads")])
def test_held_offset_missing_or_garbled_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        conversion.held_offset(held_readings(**changes))


def test_edge_garbled_fails():
    with pytest.raises(ValueError, match="not a time"):
        conversion.edge_of({"SIGNOFF_EDGE": "0.1n; .end"})


# ------------------------------------------------------------------------------
# Block runs of the model
# ------------------------------------------------------------------------------
def blocks_folder(tmp_path, log, parameters=True):
    shutil.copy(CASES / log, tmp_path / "command.log")
    if parameters:
        (tmp_path / "model_parameters_0p1ns.txt").write_text("current 4.5e-07\n")
    return tmp_path


def test_model_parameters_known_answer(tmp_path):
    text, seconds = conversion.model_parameters(blocks_folder(tmp_path, "model_blocks_log.txt"))
    assert text == "current 4.5e-07\n"
    assert seconds == {"charge_cpu_s": 412, "comparator_cpu_s": 95}


def test_model_parameters_failed_or_missing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="timestep too small"):
        conversion.model_parameters(blocks_folder(tmp_path, "model_blocks_failed_log.txt"))
    (tmp_path / "model_parameters_0p1ns.txt").unlink()
    with pytest.raises(OSError):
        conversion.model_parameters(blocks_folder(tmp_path, "model_blocks_log.txt", parameters=False))


def test_missing_cosim_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(conversion, "COSIM", tmp_path / "absent.vvp")
    monkeypatch.setenv("SIGNOFF_DUTY", "0.0625")
    monkeypatch.delenv("SIGNOFF_EDGE", raising=False)
    assert conversion.main([str(tmp_path / "run")]) == 1
    assert "absent.vvp" in capsys.readouterr().out
