# ==============================================================================
# test_plots.py : readers of the datasheet plot script
# ==============================================================================
import pathlib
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


def test_missing_run_folder_fails(tmp_path):
    assert plots.main([str(tmp_path), "--run", "none"]) == 1
