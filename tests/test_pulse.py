# ==============================================================================
# test_pulse.py : known answers for the tail excursion of pulse_charge
# ==============================================================================
import pytest

from test_tools import CASES, measured, ngspice


@pytest.mark.parametrize("case, answer", [("tail_excursion.sp", 50.0), ("tail_excursion_dip_last.sp", 45.0)])
def test_tail_excursion_picks_larger_departure(case, answer):
    log = ngspice(CASES / case)
    assert float(measured(log, "tail_excursion_mv")) == pytest.approx(answer, abs=0.5)


def test_tail_excursion_without_tail_fails():
    log = ngspice(CASES / "tail_excursion_no_tail.sp")
    assert measured(log, "tail_excursion_mv") == "failed"
