# ==============================================================================
# test_chip.py : known answers for the chip bench readings
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import chip_bench  # noqa: E402
import chip_wake  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.2


# figures of the two runs
def test_figures_known_answer():
    log = (CASES / "chip_cosim_log.txt").read_text()
    values = chip_bench.figures(log, ["code", "code_error_lsb", "power_uw"])
    assert values == {"code": 16.0, "code_error_lsb": 0.0, "power_uw": 151.25}


def test_total_power_adds_both_runs():
    assert chip_bench.total_power({"power_uw": 150.0}, {"logic_power_uw": 30.0}) == pytest.approx(180.0)
    assert chip_bench.total_power({"power_uw": 30.0}, {"logic_power_uw": 150.0}) == pytest.approx(180.0)


@pytest.mark.parametrize("text, message", [
    ("code = 16\n", "power_uw was not measured"),
    ("code = 16\npower_uw = fast\n", "not a number"),
    ("code = 16\npower_uw = nan\n", "reads nan"),
    ("code = 16\npower_uw = 120\nmeas tran power_uw avg i(vdda) failed!\n", "power_uw was not measured"),
])
def test_figures_missing_or_garbled_fail(text, message):
    with pytest.raises(ValueError, match=message):
        chip_bench.figures(text, ["code", "power_uw"])


# starting states
def test_storage_ics_follow_each_rail():
    cards = chip_wake.storage_ics((CASES / "chip_wake_logic.sp").read_text(), 1.0, 0.5, VDD)
    assert cards == [
        ".ic v(xip.xlogic.xpwdc_sequencer.x0.net4)=0.6 v(xip.xlogic.xpwdc_sequencer.x0.net6)=0",
        ".ic v(xip.xlogic.xpwdc_sequencer.x0.net5)=0.6 v(xip.xlogic.xpwdc_sequencer.x0.net2)=0",
        ".ic v(xip.xlogic.xpwdc_sequencer.x2.int_gate)=0.6 v(xip.xlogic.xpwdc_sequencer.x2.net1)=0",
        ".ic v(xip.xlogic.xpwdc_always_on.x0.net4)=0 v(xip.xlogic.xpwdc_always_on.x0.net6)=1.2",
        ".ic v(xip.xlogic.xpwdc_always_on.x0.net5)=0 v(xip.xlogic.xpwdc_always_on.x0.net2)=1.2",
        ".ic v(xip.vddd_sw)=0.6",
    ]
    low = chip_wake.storage_ics((CASES / "chip_wake_logic.sp").read_text(), 0.0, 0.0, VDD)
    assert low[0] == ".ic v(xip.xlogic.xpwdc_sequencer.x0.net4)=0 v(xip.xlogic.xpwdc_sequencer.x0.net6)=0"
    assert low[3] == ".ic v(xip.xlogic.xpwdc_always_on.x0.net4)=0 v(xip.xlogic.xpwdc_always_on.x0.net6)=1.2"
    assert low[-1] == ".ic v(xip.vddd_sw)=0"


def test_storage_ics_without_flip_flops_fail():
    with pytest.raises(ValueError, match="no flip-flops"):
        chip_wake.storage_ics(".subckt pwdc_logic a VSS\n.ends pwdc_logic\n", 1.0, 0.5, VDD)


# wake-up readings
def wake_waveform(edges_before_busy=22, bump=0.0, dip=0.02):
    """A wake-up sampled every 5 ns: PD falls at 300 ns, CLK rises at 50 ns + k 100 ns."""
    names = list(dict.fromkeys(["time", "v(clk)", "v(pd)", "v(busy)", "v(xip.vddd_sw)", "v(xip.xlogic.run)",
                                *chip_wake.CONTROLS, *chip_wake.PINS]))
    columns = {name: [] for name in names}
    busy_at = 350e-9 + (edges_before_busy - 1) * 100e-9 + 1e-9
    run_at = 450e-9 + 1e-9
    for step in range(601):
        time = step * 5e-9
        phase = (time - 50e-9) % 100e-9
        clock = VDD if 1e-9 <= phase < 51e-9 and time > 50e-9 else 0.0
        rail = 0.0 if time < 300e-9 else min(VDD, VDD * (time - 300e-9) / 20e-9)
        if time > run_at and clock:
            rail -= dip
        row = {"time": time, "v(clk)": clock, "v(pd)": VDD if time < 300e-9 else 0.0,
               "v(busy)": VDD if time >= busy_at else 0.0, "v(xip.vddd_sw)": rail,
               "v(xip.xlogic.run)": VDD if time >= run_at else 0.0}
        for name, level in chip_wake.CONTROLS.items():
            row[name] = level * rail
        if 400e-9 <= time < 405e-9:
            row["v(xip.logic_phi_b)"] = bump
        for name in chip_wake.PINS:
            row.setdefault(name, 0.0)
        for name in names:
            columns[name].append(row[name])
    return columns


def test_wake_known_answer():
    edges, error, dip = chip_wake.analyse(wake_waveform(bump=0.05, dip=0.02), VDD)
    assert edges == 22
    assert error == pytest.approx(0.05, abs=1e-9)
    assert dip == pytest.approx(0.02, abs=1e-9)


def test_wake_counts_a_late_busy():
    edges, _, _ = chip_wake.analyse(wake_waveform(edges_before_busy=23), VDD)
    assert edges == 23


def test_wake_without_busy_fails():
    columns = wake_waveform()
    columns["v(busy)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError, match="BUSY never rises"):
        chip_wake.analyse(columns, VDD)


def test_wake_table_reading(tmp_path):
    table = chip_wake.read_table(CASES / "chip_wake_table.txt")
    assert table["v(pd)"] == [1.2, 1.2, 0.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(pd)\n0 1.2\n1e-9 high\n")
    with pytest.raises(ValueError, match="not a number"):
        chip_wake.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(pd)\n0 1.2\n1e-9\n")
    with pytest.raises(ValueError, match="1 values for 2 columns"):
        chip_wake.read_table(short)
    with pytest.raises(OSError):
        chip_wake.read_table(tmp_path / "absent.txt")


def test_unknown_signoff_state_fails(monkeypatch, tmp_path, capsys):
    for number in ["3", "-1", "1.5", "low"]:
        monkeypatch.setenv("SIGNOFF_STATE", number)
        assert chip_wake.main([str(tmp_path)]) == 1
        assert f"no starting state {number}" in capsys.readouterr().out
