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
    figures = {"error_6_lsb": 0.512, "error_50_lsb": 0.0, "error_94_lsb": -1.024,
               "shrink_w0p1_ps": 30.0, "shrink_g0p1_ps": -20.0, "shrink_w25_ps": 5.0}
    widths, gaps, far = model_blocks.mismatch_points(figures)
    assert [value for point in widths for value in point] == pytest.approx(
        [0.1e-9, 30e-12, 3.125e-9, -0.1e-9, 25e-9, 5e-12])
    assert [value for point in gaps for value in point] == pytest.approx(
        [0.1e-9, -20e-12, 3.125e-9, 0.2e-9, 25e-9, 5e-12])
    assert far == pytest.approx(5e-12)


def test_mismatch_points_keep_width_and_gap_apart():
    figures = {"error_6_lsb": 0.0, "error_50_lsb": 0.0, "error_94_lsb": 0.0,
               "shrink_w0p1_ps": -20.0, "shrink_g0p1_ps": 30.0, "shrink_w25_ps": 0.0}
    widths, gaps, _ = model_blocks.mismatch_points(figures)
    assert widths[0][1] == pytest.approx(-20e-12)
    assert gaps[0][1] == pytest.approx(30e-12)


@pytest.mark.parametrize("name", ["shrink_w0p1_ps", "shrink_g0p1_ps", "shrink_w25_ps", "error_6_lsb"])
def test_mismatch_points_missing_or_garbled_fail(name):
    figures = {"error_6_lsb": 0.0, "error_50_lsb": 0.0, "error_94_lsb": 0.0,
               "shrink_w0p1_ps": 1.0, "shrink_g0p1_ps": 1.0, "shrink_w25_ps": 1.0}
    with pytest.raises(ValueError, match=name):
        model_blocks.mismatch_points({key: value for key, value in figures.items() if key != name})
    with pytest.raises(ValueError):
        model_blocks.mismatch_points(dict(figures, **{name: float("nan")}))


def test_sample_parameters_carry_both_ends():
    figures = {"error_6_lsb": 0.0, "error_50_lsb": 0.0, "error_94_lsb": 0.0,
               "shrink_w0p1_ps": 103.0, "shrink_g0p1_ps": -95.0, "shrink_w25_ps": -15.5}
    lines = model_mismatch.sample_parameters(figures, {"offset_mv": -0.2}, 3.2).splitlines()
    assert "width 1.000000000e-10 1.030000000e-10" in lines
    assert "gap 1.000000000e-10 -9.500000000e-11" in lines
    assert "width 2.500000000e-08 -1.550000000e-11" in lines
    assert "shrink_far -1.550000000e-11" in lines
    assert "threshold -2.000000000e-04" in lines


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


def test_worse_edge_in_both_orders():
    assert model_linearity.worse_edge({0.05e-9: (0.3, [1]), 0.1e-9: (0.6, [254])}) == 0.1e-9
    assert model_linearity.worse_edge({0.05e-9: (0.6, [1]), 0.1e-9: (0.3, [254])}) == 0.05e-9
    with pytest.raises(ValueError):
        model_linearity.worse_edge({})


def test_tables_known_answer(tmp_path):
    points = {code: code - 0.5 for code in range(1, 256)}
    points[2] = 1.8
    values = model_linearity.dnl(points)
    records = [(0.0, 0, 0, 0.1, 0.0), (0.5, 128, 0, -0.25, 0.0)]
    model_linearity.write_tables(tmp_path, "0p05ns", points, values, records)
    rows = (tmp_path / "transitions_0p05ns.txt").read_text().splitlines()
    assert rows[0] == "code transition_lsb dnl_lsb"
    assert rows[1:3] == ["1 0.5000 0.3000", "2 1.8000 -0.3000"]
    assert (tmp_path / "error_0p05ns.txt").read_text().splitlines() == [
        "duty code plate_error_lsb", "0.00000000 0 0.1000", "0.50000000 128 -0.2500"]


# ------------------------------------------------------------------------------
# Characterisation at both edges
# ------------------------------------------------------------------------------
def fake_runs(monkeypatch, printed_edges=None):
    """Stand-ins for the charge and comparator decks; each charge run prints
    its own edge (or the one given) and a runt shrink that follows it."""
    charge = (CASES / "model_charge_log.txt").read_text()
    calls = []

    def run_deck(deck, folder, params=()):
        calls.append((pathlib.Path(deck).name, pathlib.Path(folder).name, tuple(params)))
        if deck.endswith("comparator_hold.sp"):
            return "residual_mv = 0.2\ndelay_ns = 3.5\n", 2.0
        edge = float(params[0].split("=")[1])
        shown = printed_edges.get(edge, edge) if printed_edges else edge
        text = charge.replace("width 0.1n shrink 1.00000E-10", f"width 0.1n shrink {2 * edge:.5E}")
        return f"edge = {shown:.5E}\n" + text, 10.0 if edge < 0.075e-9 else 12.0

    monkeypatch.setattr(model_blocks, "run_deck", run_deck)
    return calls


def test_characterise_runs_each_edge(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    parameters, seconds = model_blocks.characterise(tmp_path, (0.05e-9, 0.1e-9))
    assert sorted(call[1:] for call in calls) == [("comparator_hold", ()), ("model_charge_0p05ns", ("edge=5e-11",)),
                                                  ("model_charge_0p1ns", ("edge=1e-10",))]
    assert "width 1.000000000e-10 1.000000000e-10" in parameters[0.05e-9]
    assert "width 1.000000000e-10 2.000000000e-10" in parameters[0.1e-9]
    assert "threshold 2.000000000e-04" in parameters[0.1e-9]
    assert seconds == {"charge_cpu_s": {0.05e-9: 10.0, 0.1e-9: 12.0}, "comparator_cpu_s": 2.0}
    assert (tmp_path / "model_parameters_0p05ns.txt").read_text() == parameters[0.05e-9]


def test_characterise_refuses_a_run_at_another_edge(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {0.05e-9: 0.1e-9})
    with pytest.raises(ValueError, match="edges where"):
        model_blocks.characterise(tmp_path, (0.05e-9, 0.1e-9))


def test_characterise_without_an_edge_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_blocks, "run_deck", lambda deck, folder, params=(): (
        "residual_mv = 0.2\ndelay_ns = 3.5\n" if "comparator" in deck
        else (CASES / "model_charge_log.txt").read_text(), 1.0))
    with pytest.raises(ValueError, match="edge was not measured"):
        model_blocks.characterise(tmp_path)


def test_edge_label():
    assert model_blocks.edge_label(0.05e-9) == "0p05ns"
    assert model_blocks.edge_label(0.1e-9) == "0p1ns"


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
