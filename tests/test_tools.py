# ==============================================================================
# test_tools.py : known answers for the project's measurement code
# ==============================================================================
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import settle  # noqa: E402

CASES = ROOT / "tests/cases"


# settling time
def exponential(tau, step, start, end, rising=True):
    times = [index * 1e-9 for index in range(int(end / 1e-9) + 1)]
    values = []
    for time in times:
        left = step * math.exp(-(time - start) / tau) if time >= start else step
        values.append(0.6 - left if rising else 0.6 + left)
    return times, values


@pytest.mark.parametrize("rising", [True, False])
def test_settle_known_answer(rising):
    times, values = exponential(0.2e-6, 0.5, 1e-6, 4e-6, rising)
    seconds, final = settle.settling_time(times, values, 1e-6, 1e-3, 0.2e-6)
    assert seconds == pytest.approx(0.2e-6 * math.log(0.5 / 1e-3), rel=0.01)
    assert final == pytest.approx(0.6, abs=1e-4)


def test_settle_tighter_tolerance_takes_longer():
    times, values = exponential(0.2e-6, 0.5, 1e-6, 4e-6)
    loose, _ = settle.settling_time(times, values, 1e-6, 2e-3, 0.2e-6)
    tight, _ = settle.settling_time(times, values, 1e-6, 1e-3, 0.2e-6)
    assert tight - loose == pytest.approx(0.2e-6 * math.log(2), rel=0.02)


def test_settle_unsettled_end_fails():
    times, values = exponential(2e-6, 0.5, 1e-6, 4e-6)
    with pytest.raises(ValueError, match="not settled"):
        settle.settling_time(times, values, 1e-6, 1e-3, 0.2e-6)


def test_window_mean_weights_time_not_samples():
    # 0 V for 1 us in one step, then 1 V sampled densely for 1 us: the mean is 0.5, not near 1
    times = [0.0, 1e-6] + [1e-6 + index * 1e-8 for index in range(1, 101)]
    values = [0.0, 0.0] + [1.0] * 100
    times[2], values[2] = 1e-6 + 1e-12, 1.0
    assert settle.window_mean(times, values, 0.0, 2e-6) == pytest.approx(0.5, abs=1e-5)
    assert settle.window_mean(times, values, 0.5e-6, 1e-6) == pytest.approx(0.0, abs=1e-12)


def test_settle_level_still_moving_is_not_final():
    # tau 1 us from 1 us: ended at 10 us the last two 0.5 us means differ by about 0.05 mV,
    # under 0.1 mV; ended at 5 us they differ by about 1 mV
    times, values = exponential(1e-6, 0.5, 1e-6, 10e-6)
    seconds, _ = settle.settling_time(times, values, 1e-6, 1e-3, 0.5e-6, drift=1e-4)
    assert seconds == pytest.approx(1e-6 * math.log(0.5 / 1e-3), rel=0.02)
    short_times, short_values = exponential(1e-6, 0.5, 1e-6, 5e-6)
    with pytest.raises(ValueError, match="not final"):
        settle.settling_time(short_times, short_values, 1e-6, 1e-2, 0.5e-6, drift=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_drift_either_sign(rising):
    times, values = exponential(1e-6, 0.5, 1e-6, 5e-6, rising)
    with pytest.raises(ValueError, match="not final"):
        settle.settling_time(times, values, 1e-6, 1e-2, 0.5e-6, drift=1e-4)


def test_settle_missing_and_garbled_input(tmp_path):
    assert settle.main([str(tmp_path / "absent.txt"), "--start", "0", "--tolerance", "1e-3"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 zero\n2e-9 0.1\n")
    assert settle.main([str(garbled), "--start", "0", "--tolerance", "1e-3"]) == 1


# code reading in the benches
def ngspice(deck):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=environment, timeout=120)
    return done.stdout + done.stderr


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return words[2]
    raise AssertionError(f"{name} not printed")


def test_code_reading_known_answer():
    log = ngspice(CASES / "code_reading.sp")
    assert float(measured(log, "code")) == 75
    assert float(measured(log, "code_error_lsb")) == 0


def test_code_reading_without_valid_fails():
    log = ngspice(CASES / "code_reading_no_valid.sp")
    assert measured(log, "code") == "failed"
    assert measured(log, "code_error_lsb") == "failed"


# power reading in the chip bench
def test_power_reading_known_answer():
    log = ngspice(CASES / "power_reading.sp")
    assert float(measured(log, "power_uw")) == pytest.approx(180, rel=1e-3)


def test_power_reading_without_valid_fails():
    log = ngspice(CASES / "power_reading_no_valid.sp")
    with pytest.raises((AssertionError, ValueError)):
        float(measured(log, "power_uw"))


# deck runner
def test_run_gives_each_run_its_own_cpu(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import chip_run

    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n")
    usage = {}
    text = chip_run.run(deck, tmp_path / "run", usage=usage)
    assert float(text.split("v(b) =")[1].split()[0]) == pytest.approx(0.25)
    assert 0 <= usage["cpu_s"] < 60
    deck.write_text("* broken\nv1 a 0 1\nr1 a b nothing\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        chip_run.run(deck, tmp_path / "broken", usage={})
