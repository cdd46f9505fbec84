# ==============================================================================
# test_fraction.py : known answers for the fractional conversion error
# ==============================================================================
import pytest

from test_tools import CASES, measured, ngspice


def test_fraction_known_answer():
    log = ngspice(CASES / "fraction_reading.sp")
    assert float(measured(log, "plate_error_lsb")) == pytest.approx(0.3, abs=0.01)
    assert float(measured(log, "comparator_error_lsb")) == pytest.approx(-0.2, abs=0.01)


def test_fraction_without_deint_fails():
    log = ngspice(CASES / "fraction_reading_no_deint.sp")
    for name in ("plate_error_lsb", "comparator_error_lsb"):
        with pytest.raises((AssertionError, ValueError)):
            float(measured(log, name))
