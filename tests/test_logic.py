# ==============================================================================
# test_logic.py : logic bench and reset test readers
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402
import reset_test  # noqa: E402

CASES = ROOT / "tests/cases"


# logic bench output
def test_cases_known_answer():
    cases, failures = logic_bench.read_cases((CASES / "logic_bench_run.txt").read_text())
    assert failures == 1
    assert [name for name, _ in cases] == ["rst_release_after_ramp", "conversion_code_1", "pulse_stuck_low"]
    assert cases[1][1].startswith("cycle 259 high half: WINDOW 0")
    assert cases[0][1] is None and cases[2][1] is None


def test_cases_cut_short_fails():
    with pytest.raises(ValueError, match="no cases count"):
        logic_bench.read_cases((CASES / "logic_bench_cut_short.txt").read_text())


def test_cases_miscounted_fails():
    with pytest.raises(ValueError, match="1 failures|its lines 2 and 1"):
        logic_bench.read_cases((CASES / "logic_bench_miscounted.txt").read_text())


def test_cases_empty_and_garbled_fail():
    with pytest.raises(ValueError):
        logic_bench.read_cases("")
    with pytest.raises(ValueError):
        logic_bench.read_cases("cases = 0\nfailures = 0\n")
    with pytest.raises(ValueError):
        logic_bench.read_cases("case a: pass\ncases = one\nfailures = 0\n")


def test_bench_with_garbled_stand_in_fails(tmp_path):
    garbled = tmp_path / "standin.sv"
    garbled.write_text("module pwdc_analog_standin (input logic window\n")
    assert logic_bench.main([str(tmp_path / "run"), "--analog", str(garbled)]) == 1


def test_bench_with_missing_source_fails(tmp_path):
    assert logic_bench.main([str(tmp_path / "run"), "--analog", str(tmp_path / "absent.sv")]) == 1


# reset test
def test_unknown_count_known_answer():
    assert reset_test.unknown_count("x\nunknown_outputs = 3\nend\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = x\n"])
def test_unknown_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        reset_test.unknown_count(text)


def test_storage_cells_known_answer():
    cells = reset_test.storage_cells((CASES / "logic_netlist.v").read_text(), "dut.u_sequencer")
    assert cells == [("latch", "dut.u_sequencer.u_clock_gate"), ("flop", "dut.u_sequencer._10_"),
                     ("flop", "dut.u_sequencer._12_")]


def test_storage_cells_unknown_sequential_cell_fails():
    text = (CASES / "logic_netlist.v").read_text().replace("sg13g2_inv_1 _11_", "sg13g2_dlhq_1 _11_")
    with pytest.raises(ValueError, match="no seeding for sg13g2_dlhq_1"):
        reset_test.storage_cells(text, "dut")


def test_seed_task_forces_every_cell():
    task = reset_test.seed_task([("latch", "dut.g"), ("flop", "dut.f0"), ("flop", "dut.f1")])
    assert "force dut.f1.delayed_D = seed_bits[2];" in task
    assert "force dut.g.delayed_GATE = seed_bits[0];" in task
    assert task.count("release dut.f0.") == 3 and task.count("release dut.g.") == 2
    assert "logic [2:0] seed_bits;" in task
