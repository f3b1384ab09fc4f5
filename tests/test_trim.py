import numpy as np
import pytest

from analysis.measure import MeasureError
from model.trim import SOURCE_UNITS, output_slope, scale, tap_resistance, trim_code, unit_current

VREF = 0.6
TARGET = VREF / 256
NOMINAL_TAP = 192e3


def readings(error, read_code, switch=30.0):
    """Reference step and source currents of a die whose unit current is off by error at code 16."""
    tap = NOMINAL_TAP / scale(read_code)
    unit = VREF / (16 * NOMINAL_TAP) * (1 + error) * scale(read_code)
    low, high = VREF / (tap + switch), (VREF - 0.3) / (tap + switch)
    return low, high, [unit * units for units in SOURCE_UNITS]


def test_tap_resistance_subtracts_the_switch():
    low, high, _ = readings(0.0, 16, switch=30.0)
    assert tap_resistance(low, high, 0.3, 30.0) == pytest.approx(NOMINAL_TAP, rel=1e-9)
    assert tap_resistance(low, high, 0.3, 0.0) == pytest.approx(NOMINAL_TAP + 30, rel=1e-9)


def test_unit_current_weights_the_sources():
    currents = [16e-7] * 15 + [8e-7, 4e-7, 2e-7, 1e-7]
    assert unit_current(currents) == pytest.approx(1e-7, rel=1e-12)


@pytest.mark.parametrize("error, expected", [(0.0, 16), (-0.02, 20), (0.02, 12), (-0.06, 29), (0.06, 5), (0.011, 14)])
def test_trim_code_for_a_known_die(error, expected):
    low, high, sources = readings(error, 16)
    code, clipped = trim_code(tap_resistance(low, high, 0.3, 30.0), unit_current(sources), 16, TARGET)
    assert (code, clipped) == (expected, False)


@pytest.mark.parametrize("read_code", [0, 7, 16, 31])
def test_readings_at_any_trim_code_give_one_answer(read_code):
    # a die 2 % low needs code 20 whichever code it was read at
    low, high, sources = readings(-0.02, read_code)
    tap, unit = tap_resistance(low, high, 0.3, 30.0), unit_current(sources)
    assert trim_code(tap, unit, read_code, TARGET) == (20, False)
    assert output_slope(tap, unit, read_code, 20) == pytest.approx(TARGET * 0.98 * 1.02, rel=1e-9)


def test_reading_at_code_zero_is_not_taken_as_nominal():
    # the formula without the code's scale would call this die perfect
    low, high, sources = readings(0.0, 0)
    tap, unit = tap_resistance(low, high, 0.3, 30.0), unit_current(sources)
    assert output_slope(tap, unit, 0) == pytest.approx(TARGET * 0.92, rel=1e-9)
    assert trim_code(tap, unit, 0, TARGET) == (16, False)


def test_trim_code_clips_at_the_range():
    low, high, sources = readings(-0.15, 16)
    assert trim_code(tap_resistance(low, high, 0.3, 30.0), unit_current(sources), 16, TARGET) == (31, True)
    low, high, sources = readings(0.15, 16)
    assert trim_code(tap_resistance(low, high, 0.3, 30.0), unit_current(sources), 16, TARGET) == (0, True)


def test_trim_refuses_bad_readings():
    low, high, sources = readings(0.0, 16)
    with pytest.raises(MeasureError):
        tap_resistance(high, low, 0.3, 30.0)
    with pytest.raises(MeasureError):
        tap_resistance(low, np.nan, 0.3, 30.0)
    with pytest.raises(MeasureError):
        unit_current(sources[:-1])
    with pytest.raises(MeasureError):
        unit_current(sources[:-1] + [-1e-9])
    with pytest.raises(MeasureError):
        trim_code(-1.0, 1e-7, 16, TARGET)
    with pytest.raises(MeasureError):
        trim_code(192e3, 1e-7, 40, TARGET)
