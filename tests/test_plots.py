# ==============================================================================
# test_plots.py : readers of the datasheet plot script
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_transitions_known_answer():
    codes, points, dnl = plots.read_transitions(CASES / "plots_transitions.txt")
    assert codes[0] == 1 and codes[-1] == 255
    assert points[0] == pytest.approx(0.5) and points[127] == pytest.approx(127.5)
    assert set(dnl) == {0.0}


def test_transitions_garbled_or_short(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("code transition_lsb dnl_lsb\n1 0.5\n")
    with pytest.raises(ValueError):
        plots.read_transitions(garbled)
    short = tmp_path / "short.txt"
    short.write_text("code transition_lsb dnl_lsb\n1 0.5 0.0\n")
    with pytest.raises(ValueError):
        plots.read_transitions(short)
    with pytest.raises(OSError):
        plots.read_transitions(tmp_path / "absent.txt")


def test_figure_reads_its_own_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code_error_lsb      =  1.00000e+00\ncode                =  1.60000e+01\n")
    assert plots.read_figure(log, "code") == 16
    assert plots.read_figure(log, "code_error_lsb") == 1
    with pytest.raises(ValueError):
        plots.read_figure(log, "threshold_lsb")


def conversion_folder(spec, name, text):
    folder = spec / "conversion" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path), "--run", "none"]) == 1


def test_powerdown_columns_known_answer():
    times, current, pd, output = plots.read_columns(CASES / "plots_powerdown_entry.txt", ["idda_ua", "pd_v", "out_v"])
    t_pd = plots.last_rise(times, pd, max(pd) / 2)
    assert t_pd == pytest.approx(1.0e-6, abs=1e-12)
    starts, averages = plots.window_averages(times, current, 50e-9, t_pd)
    before = [average for start, average in zip(starts, averages) if start + 50e-9 <= t_pd + 1e-15]
    after = [average for start, average in zip(starts, averages) if start >= t_pd - 1e-15]
    assert len(before) == 20 and len(after) == 10
    assert before == pytest.approx([100.0] * 20, abs=0.01)
    assert after == pytest.approx([1.0] * 10, abs=0.01)
    assert output[0] == pytest.approx(0.6) and output[-1] == pytest.approx(0.5)


def test_window_averages_take_the_shape_into_account():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert plots.window_averages(times, [0.0, 2.0, 0.0, 2.0, 0.0], 2.0, 0.0)[1] == pytest.approx([1.0, 1.0])
    assert plots.window_averages(times, [0.0, 0.0, 4.0, 4.0, 4.0], 2.0, 1.0) == ([1.0], pytest.approx([3.0]))
    with pytest.raises(ValueError):
        plots.window_averages(times, [0.0] * 5, 5.0, 0.0)


def test_last_rise_takes_the_later_one():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert plots.last_rise(times, [0.0, 1.0, 0.0, 0.0, 1.0], 0.5) == pytest.approx(3.5)
    assert plots.last_rise(times, [1.0, 0.0, 1.0, 0.0, 0.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        plots.last_rise(times, [1.0, 1.0, 0.0, 0.0, 0.0], 0.5)


def test_powerdown_columns_garbled_or_missing(tmp_path):
    names = ["idda_ua", "pd_v", "out_v"]
    header = " time idda_ua pd_v out_v\n"
    cases = {
        "header.txt": " time v(pd) idda_ua out_v\n0 1 2 3\n1e-9 1 2 3\n",
        "short_row.txt": header + "0 1 2 3\n1e-9 1 2\n",
        "text.txt": header + "0 1 2 3\n1e-9 1 nan? 3\n",
        "backwards.txt": header + "0 1 2 3\n2e-9 1 2 3\n1e-9 1 2 3\n",
        "one_row.txt": header + "0 1 2 3\n",
        "empty.txt": "",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            plots.read_columns(path, names)
    with pytest.raises(OSError):
        plots.read_columns(tmp_path / "absent.txt", names)


def test_powerdown_plot_without_its_run_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "powerdown_entry" / "typical").mkdir(parents=True)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    with pytest.raises(OSError):
        plots.powerdown(spec, "none", tmp_path, pyplot)


# ------------------------------------------------------------------------------
# Transfer error
# ------------------------------------------------------------------------------
SPEC = CASES / "plots_spec"


def test_errors_known_answer():
    duties, errors = plots.read_errors(SPEC / "model_linearity/fast_hot/error_0p1ns.txt")
    assert duties == pytest.approx([0.0, 0.0625, 0.5, 0.9375, 1.0])
    assert errors == pytest.approx([-0.10, -0.58, -0.30, -0.20, -0.05])


def test_errors_garbled_or_missing(tmp_path):
    header = "duty code plate_error_lsb\n"
    cases = {
        "header.txt": "duty plate_error_lsb code\n0 0 0.1\n0.5 128 0.2\n",
        "short_row.txt": header + "0 0 0.1\n0.5 128\n",
        "text.txt": header + "0 0 0.1\n0.5 128 low\n",
        "nan.txt": header + "0 0 0.1\n0.5 128 nan\n",
        "backwards.txt": header + "0.5 128 0.1\n0.25 64 0.2\n",
        "one_row.txt": header + "0 0 0.1\n",
        "empty.txt": "",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            plots.read_errors(path)
    with pytest.raises(OSError):
        plots.read_errors(tmp_path / "absent.txt")


def test_conversion_errors_keep_sign_and_duty():
    assert plots.conversion_errors(SPEC, "typical") == [(0.0625, pytest.approx(0.31)), (0.5, pytest.approx(-0.42))]
    assert plots.conversion_errors(SPEC, "fast_hot") == [(0.0625, pytest.approx(-0.58))]


def test_conversion_errors_leave_out_the_held_start(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    conversion_folder(spec, "typical_duty_0.0625_held_0.05", "plate_error_lsb = 0.9\n")
    assert plots.conversion_errors(spec, "typical") == [(0.0625, pytest.approx(0.31)), (0.5, pytest.approx(-0.42))]
    conversion_folder(spec, "slow_hot_duty_0.5_held_0.05", "plate_error_lsb = 0.9\n")
    with pytest.raises(ValueError, match="no conversion at slow_hot"):
        plots.conversion_errors(spec, "slow_hot")
    conversion_folder(spec, "fast_hot_duty_half", "plate_error_lsb = 0.9\n")
    with pytest.raises(ValueError, match="no duty"):
        plots.conversion_errors(spec, "fast_hot")


def test_conversion_errors_missing_fail(tmp_path):
    with pytest.raises(ValueError, match="no conversion"):
        plots.conversion_errors(SPEC, "slow_hot")
    conversion_folder(tmp_path, "typical_duty_0.5", "code = 128\ncode_error_lsb = 0\n")
    with pytest.raises(ValueError, match="plate_error_lsb"):
        plots.conversion_errors(tmp_path, "typical")


def pyplot_agg():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def test_transfer_plot_from_cases(tmp_path):
    plots.transfer(SPEC, "test cases", tmp_path, pyplot_agg())
    assert (tmp_path / "transfer.png").stat().st_size > 10000


def test_transfer_plot_without_an_edge_fails(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(SPEC, spec)
    (spec / "model_linearity/slow_cold/error_0p05ns.txt").unlink()
    with pytest.raises(OSError):
        plots.transfer(spec, "test cases", tmp_path, pyplot_agg())
    assert not (tmp_path / "transfer.png").exists()


def test_dnl_plot_reads_both_edges(tmp_path):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        folder = spec / "model_linearity" / corner
        folder.mkdir(parents=True)
        for label in plots.EDGES:
            shutil.copy(CASES / "plots_transitions.txt", folder / f"transitions_{label}.txt")
    plots.dnl(spec, "test cases", tmp_path, pyplot_agg())
    assert (tmp_path / "dnl.png").exists()
    (spec / "model_linearity/fast_hot/transitions_0p05ns.txt").unlink()
    with pytest.raises(OSError):
        plots.dnl(spec, "test cases", tmp_path, pyplot_agg())
