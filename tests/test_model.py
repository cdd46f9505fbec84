# ==============================================================================
# test_model.py : known answers for the model and its bench readings
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_blocks  # noqa: E402
import model_linearity  # noqa: E402
import model_mismatch  # noqa: E402
import model_run  # noqa: E402

CASES = ROOT / "tests/cases"
LSB_SECONDS = 100e-9 / 512


def ideal_figures(**changes):
    figures = {"current": 0.45e-6, "capacitance": 0.45e-6 * 100e-9 / 1.41e-3, "leakage": 0.0,
               "threshold": 0.0, "delay": 0.0, "shrink_far": 0.0}
    figures.update(changes)
    return figures


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def test_charge_figures_known_answer():
    figures, widths, gaps, far = model_blocks.charge_figures((CASES / "model_charge_log.txt").read_text())
    assert figures == {"current": 4.5e-7, "capacitance": 3.4e-11, "leakage": -5e-14}
    assert widths[0] == pytest.approx((0.1e-9, 1e-10))
    assert widths[-1] == pytest.approx((25e-9, -3.6e-11))
    assert [at for at, _ in gaps] == pytest.approx([0.1e-9, 0.3e-9, 5e-9, 25e-9])
    assert far == pytest.approx(-3.6e-11)


def test_charge_figures_failed_or_missing_input_fails():
    with pytest.raises(ValueError, match="measure failed"):
        model_blocks.charge_figures((CASES / "model_charge_failed_log.txt").read_text())
    text = (CASES / "model_charge_log.txt").read_text()
    with pytest.raises(ValueError, match="capacitance was not measured"):
        model_blocks.charge_figures(text.replace("capacitance = 3.40000E-11", "capacitance = "))
    with pytest.raises(ValueError, match="long-pulse"):
        model_blocks.charge_figures(text.replace("width 25n", "width 4n"))
    with pytest.raises(ValueError, match="not a number"):
        model_blocks.charge_figures(text.replace("current = 4.50000E-07", "current = fast"))


def test_mismatch_points_sign_and_scale():
    # 0.512 LSB over 512 pulses is 0.1 ns of current a pulse; extra charge shrinks negatively.
    widths, gaps, far = model_blocks.mismatch_points({"error_6_lsb": 0.512, "error_50_lsb": -1.024, "error_94_lsb": 0.0})
    assert [value for point in widths for value in point] == pytest.approx([3.125e-9, -0.1e-9, 25e-9, 0.2e-9])
    assert [value for point in gaps for value in point] == pytest.approx([3.125e-9, 0.0, 25e-9, 0.2e-9])
    assert far == pytest.approx(0.2e-9)


def test_conversions_known_answer():
    records = model_run.conversions((CASES / "model_log.txt").read_text(), [0.0625, 0.5, 0.9375])
    assert records[1] == (0.5, 129, 0, 0.62, 0.65)
    assert [record[1] for record in records] == [16, 129, 239]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("done 3", "done 4"), "ran 3 of 3"),
    (lambda text: text.replace("done 3 conversions\n", ""), "ran 3 of 3"),
    (lambda text: text.replace("code 129", "code x"), "garbled"),
    (lambda text: text.replace("plate_error_lsb 0.620000", "plate_error_lsb nan"), "garbled"),
    (lambda text: text.replace("duty 0.500000000", "duty 0.250000000"), "where 0.5 was listed"),
])
def test_conversions_missing_or_garbled_fail(change, message):
    with pytest.raises(ValueError, match=message):
        model_run.conversions(change((CASES / "model_log.txt").read_text()), [0.0625, 0.5, 0.9375])


def test_parameter_text_needs_every_figure():
    figures = ideal_figures()
    del figures["delay"]
    with pytest.raises(ValueError, match="delay is missing"):
        model_run.parameter_text(figures, [(1e-9, 0.0)], [(1e-9, 0.0)])
    with pytest.raises(ValueError, match="no gap points"):
        model_run.parameter_text(ideal_figures(), [(1e-9, 0.0)], [])


# ------------------------------------------------------------------------------
# Transitions, DNL and worst picks
# ------------------------------------------------------------------------------
def ideal_code(duty, skip=None):
    code = min(255, int(256 * duty + 0.5))
    if skip is not None and code == skip:
        code = skip + 1
    return code


def records_of(codes):
    return [(duty, code, 0, 0.0, 0.0) for duty, code in codes]


def test_dnl_of_ideal_converter_is_zero():
    duties = [step / 1024 for step in range(1025)]
    bounds = model_linearity.brackets(records_of((duty, ideal_code(duty)) for duty in duties))
    points = model_linearity.transitions(bounds)
    assert points[1] == pytest.approx(0.5 - 0.125)
    assert points[128] == pytest.approx(127.5 - 0.125)
    values = model_linearity.dnl(points)
    assert max(abs(value) for value in values.values()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("skip", [1, 254])
def test_missing_code_reads_minus_one(skip):
    duties = [step / 1024 for step in range(1025)]
    points = model_linearity.transitions(
        model_linearity.brackets(records_of((duty, ideal_code(duty, skip)) for duty in duties)))
    largest, codes = model_linearity.worst(model_linearity.dnl(points))
    assert largest == pytest.approx(1.0)
    assert skip in codes


def test_missing_code_255_widens_code_254():
    duties = [step / 1024 for step in range(1025)]
    points = model_linearity.transitions(
        model_linearity.brackets(records_of((duty, min(254, ideal_code(duty))) for duty in duties)))
    assert points[255] == 256.0
    largest, codes = model_linearity.worst(model_linearity.dnl(points))
    assert codes == [254]
    assert largest == pytest.approx(256 - 253.375 - 1)


def test_worst_picks_largest_magnitude_in_both_orders():
    assert model_linearity.worst({1: 0.2, 2: -0.4}) == (0.4, [2])
    assert model_linearity.worst({1: -0.4, 2: 0.2}) == (0.4, [1])


def test_dnl_needs_every_transition():
    with pytest.raises(ValueError, match="cover codes"):
        model_linearity.dnl({code: float(code) for code in range(1, 200)})


def test_sweep_starting_above_zero_fails():
    with pytest.raises(ValueError, match="starts at code 3"):
        model_linearity.brackets(records_of([(0.0, 3), (0.5, 128)]))


def test_code_error_picks_worst_in_both_orders():
    assert model_mismatch.code_error(records_of([(0.0625, 17), (0.5, 126)])) == (2.0, 0.5)
    assert model_mismatch.code_error(records_of([(0.0625, 14), (0.5, 129)])) == (2.0, 0.0625)
    with pytest.raises(ValueError):
        model_mismatch.code_error([])


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    return model_run.compile_model(folder), folder


def codes(model, figures, widths=((1e-9, 0.0),), gaps=((1e-9, 0.0),), duties=(0.0625, 0.5, 0.9375)):
    vvp, folder = model
    text = model_run.parameter_text(figures, list(widths), list(gaps))
    return model_run.run_model(vvp, folder, text, list(duties))


def test_model_ideal_codes(model):
    records = codes(model, ideal_figures())
    assert [record[1] for record in records] == [16, 128, 240]
    assert [record[3] for record in records] == pytest.approx([0.0, 0.0, 0.0], abs=1e-6)


def test_model_shrink_moves_the_code(model):
    # A pulse 120 ps long in charge adds 0.61 LSB over 512 pulses.
    shrink = -120e-12
    records = codes(model, ideal_figures(shrink_far=shrink), [(1e-9, shrink)], [(1e-9, shrink)], [0.5])
    assert records[0][1] == 129
    assert records[0][3] == pytest.approx(-512 * shrink / 100e-9, abs=1e-3)


def test_model_threshold_and_delay_signs(model):
    lsb_volts = 1.41e-3
    assert codes(model, ideal_figures(threshold=lsb_volts), duties=[0.5])[0][1] == 127
    assert codes(model, ideal_figures(threshold=-lsb_volts), duties=[0.5])[0][1] == 129
    assert codes(model, ideal_figures(delay=60e-9), duties=[0.5])[0][1] == 129


def test_model_garbled_parameters_fail(model):
    vvp, folder = model
    text = model_run.parameter_text(ideal_figures(), [(1e-9, 0.0)], [(1e-9, 0.0)])
    with pytest.raises(RuntimeError, match="model run failed"):
        model_run.run_model(vvp, folder, text.replace("current 4.5", "current x4.5"), [0.5])
    with pytest.raises(RuntimeError, match="model run failed"):
        model_run.run_model(vvp, folder, "\n".join(text.splitlines()[1:]), [0.5])
