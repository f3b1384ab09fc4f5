import numpy as np
import pytest

from analysis.measure import MeasureError
from analysis.post import SETTLING_END_S, STEP_DOWN_S, STEP_UP_S, loop_response, settling, step_excursions, trim_response
from model import trim

LOW, HIGH = 0.0375, 0.598


def two_steps(peak=0.0, dip=0.0, end=SETTLING_END_S):
    """Code 16 to 255 and back on fast exponential edges, with a bump of peak after the rise and -dip after the fall."""
    time = np.linspace(0, end, 20001)
    vout = np.full_like(time, LOW)
    rising = (time >= STEP_UP_S) & (time < STEP_DOWN_S)
    vout[rising] = HIGH - (HIGH - LOW) * np.exp(-(time[rising] - STEP_UP_S) / 20e-9)
    vout[rising] += peak * np.exp(-(((time[rising] - STEP_UP_S - 300e-9) / 50e-9) ** 2))
    falling = time >= STEP_DOWN_S
    vout[falling] = LOW + (HIGH - LOW) * np.exp(-(time[falling] - STEP_DOWN_S) / 20e-9)
    vout[falling] -= dip * np.exp(-(((time[falling] - STEP_DOWN_S - 300e-9) / 50e-9) ** 2))
    return time, vout


def test_known_overshoot_and_undershoot():
    found = step_excursions(*two_steps(peak=20e-3, dip=5e-3))
    assert found["overshoot_mv"] == pytest.approx(20.0, abs=0.05)
    assert found["undershoot_mv"] == pytest.approx(5.0, abs=0.05)


def test_each_step_keeps_its_own_figure():
    found = step_excursions(*two_steps(peak=5e-3, dip=20e-3))
    assert found["overshoot_mv"] == pytest.approx(5.0, abs=0.05)
    assert found["undershoot_mv"] == pytest.approx(20.0, abs=0.05)


def test_a_bump_toward_the_start_is_not_an_overshoot():
    # a dip after the rise and a bump after the fall stay on the near side of the level
    found = step_excursions(*two_steps(peak=-10e-3, dip=-10e-3))
    assert found["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["undershoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_step_excursions_refuse_bad_input(tmp_path):
    time, vout = two_steps(peak=20e-3)
    between = (STEP_UP_S + STEP_DOWN_S) / 2
    with pytest.raises(MeasureError):
        step_excursions(*two_steps(end=between))
    with pytest.raises(MeasureError):
        step_excursions(time[time > between], vout[time > between])
    with pytest.raises(MeasureError):
        step_excursions(time, vout[:-1])
    with pytest.raises(MeasureError):
        step_excursions(time[::-1], vout)
    garbled = vout.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        step_excursions(time, garbled)
    with pytest.raises(MeasureError):
        settling(tmp_path)


def test_trim_response_reads_each_code_against_code_16(tmp_path):
    codes = np.arange(trim.CODES)
    levels = 0.3 * trim.scale(codes)
    levels[5] *= 1.002
    time = np.arange(2 * trim.CODES, dtype=float)
    step = np.repeat(codes, 2).astype(float)
    held = np.repeat(levels, 2)
    np.savetxt(tmp_path / "trim_steps.txt", np.column_stack([time, step, time, held]))
    found_codes, relative, error = trim_response(tmp_path)
    assert np.array_equal(found_codes, codes)
    assert relative[16] == pytest.approx(1.0)
    assert error[5] == pytest.approx(0.2 * trim.scale(5), rel=1e-6)
    assert np.max(np.abs(np.delete(error, 5))) < 1e-9


def test_loop_response_takes_the_probe_current_from_the_forward_side(tmp_path):
    # a returned voltage of -100 against 1 and a forward current of 1/101 give a loop gain of (100 * 100 - 1) / 202
    frequency = np.logspace(1, 6, 6)
    ones = np.ones_like(frequency)
    np.savetxt(tmp_path / "v.txt", np.column_stack([frequency, -100 * ones, 0 * ones, frequency, ones, 0 * ones]))
    np.savetxt(tmp_path / "i.txt", np.column_stack([frequency, -ones / 101, 0 * ones]))
    found, gain = loop_response(tmp_path / "v.txt", tmp_path / "i.txt")
    assert np.array_equal(found, frequency)
    assert np.allclose(gain, 49.5)
    with pytest.raises(MeasureError):
        loop_response(tmp_path / "v.txt", tmp_path / "absent.txt")
