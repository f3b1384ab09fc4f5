import numpy as np
import pytest

from analysis.measure import (MeasureError, best_fit, crossing_level, double_injection, fit_deviation, largest_before, linearity,
                           overshoot_pct, phase_margin, settled_at, sequence_error, settling_time, step_error)

CODES = np.arange(256.0)


def test_best_fit_known_line():
    slope, intercept = best_fit(CODES, 2.5e-3 * CODES - 0.1)
    assert slope == pytest.approx(2.5e-3, rel=1e-9)
    assert intercept == pytest.approx(-0.1, abs=1e-12)


def test_linearity_of_a_straight_line_is_zero():
    found = linearity(CODES, 1e-3 * CODES + 0.02)
    assert found["inl_lsb"] < 1e-9 and found["dnl_lsb"] < 1e-9


def test_dnl_of_one_wide_step():
    # one step of 1.5 LSB at code 128 and every other step 1 LSB
    levels = CODES + 0.5 * (CODES >= 128)
    found = linearity(CODES, levels)
    assert found["dnl"][127] == pytest.approx(0.5 / found["slope"] + 1 / found["slope"] - 1, rel=1e-9)
    assert 0.45 < found["dnl_lsb"] < 0.55
    assert np.argmax(np.abs(found["dnl"])) == 127


def test_dnl_sign_follows_the_step():
    wide = linearity(CODES, CODES + 0.4 * (CODES >= 100))
    narrow = linearity(CODES, CODES - 0.4 * (CODES >= 100))
    assert wide["dnl"][99] > 0 > narrow["dnl"][99]


def test_inl_of_a_bow_is_known():
    # a parabola of 1 LSB peak against the chord sits 2/3 LSB from the least-squares line at both ends
    x = CODES / 255
    levels = CODES + 4 * x * (1 - x)
    found = linearity(CODES, levels)
    assert found["inl_lsb"] == pytest.approx(0.667, rel=0.02)


def test_inl_picks_the_worst_in_both_orders():
    low = np.zeros(256)
    low[10], low[245] = 0.3, -0.8
    high = np.zeros(256)
    high[10], high[245] = -0.8, 0.3
    assert linearity(CODES, CODES + low)["inl_lsb"] == pytest.approx(linearity(CODES, CODES + high)["inl_lsb"], rel=1e-3)
    assert linearity(CODES, CODES + low)["inl_lsb"] > 0.7


def test_linearity_refuses_bad_input():
    with pytest.raises(MeasureError):
        linearity(CODES, CODES[:-1])
    with pytest.raises(MeasureError):
        linearity(CODES, np.where(CODES == 5, np.nan, CODES))
    with pytest.raises(MeasureError):
        linearity(CODES[::2], CODES[::2])
    with pytest.raises(MeasureError):
        linearity([], [])
    with pytest.raises(MeasureError):
        linearity(CODES, np.zeros(256))


def test_fit_deviation_finds_a_raised_end():
    codes = np.arange(16.0, 256.0)
    levels = 2.34e-3 * codes
    levels[:3] += [4e-3, 2e-3, 1e-3]
    assert 2.5e-3 < fit_deviation(codes, levels) < 4.1e-3
    assert fit_deviation(codes, 2.34e-3 * codes) < 1e-12


def test_sequence_error_removes_the_mean_and_keeps_the_slope():
    codes = np.array([0, 16, 48, 255, 128, 17], dtype=float)
    lsb = 2.34375e-3
    assert sequence_error(codes, lsb * codes + 0.05, lsb) < 1e-9
    # a gain error of 1 % shows as the slope's distance at the ends
    found = sequence_error(codes, 1.01 * lsb * codes, lsb)
    spread = 0.01 * np.max(np.abs(codes - codes.mean()))
    assert found == pytest.approx(spread, rel=1e-6)


def test_sequence_error_both_orders_and_bad_input():
    lsb = 1e-3
    codes = np.array([0.0, 100.0, 200.0])
    one = sequence_error(codes, lsb * codes + [0, 3e-3, 0], lsb)
    other = sequence_error(codes[::-1], (lsb * codes + [0, 3e-3, 0])[::-1], lsb)
    assert one == pytest.approx(other) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        sequence_error(codes, codes, 0)
    with pytest.raises(MeasureError):
        sequence_error(codes, [1.0, 2.0], lsb)


def test_step_error_sees_swapped_binary_sources():
    lsb = 2.34375e-3
    codes = np.array([255, 31, 17, 18, 20, 24], dtype=float)
    assert step_error(codes, lsb * codes + 0.01, lsb) < 1e-9
    # bits 1 and 2 swapped: code 18 reads as 20 and 20 as 18
    swapped = np.array([255, 31, 17, 20, 18, 24], dtype=float)
    assert step_error(codes, lsb * swapped, lsb) == pytest.approx(4.0, rel=1e-9)
    # the large step from 255 is left out, so a 1 % gain error stays small
    assert step_error(codes, 1.01 * lsb * codes, lsb) == pytest.approx(0.14, rel=1e-6)


def test_step_error_both_orders_and_bad_input():
    lsb = 1e-3
    codes = np.array([16.0, 17.0, 18.0])
    levels = lsb * codes + [0, 0.5e-3, -1e-3]
    one = step_error(codes, levels, lsb)
    other = step_error(codes[::-1], levels[::-1], lsb)
    assert one == pytest.approx(other) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        step_error(codes, levels, 0)
    with pytest.raises(MeasureError):
        step_error(codes, levels[:2], lsb)
    with pytest.raises(MeasureError):
        step_error(np.array([0.0, 100.0, 200.0]), levels, lsb)


def exponential(rising=True, tau=100e-9):
    time = np.linspace(0, 4e-6, 40001)
    step = 1e-6
    start, end = (0.0375, 0.6) if rising else (0.6, 0.0375)
    signal = np.where(time < step, start, end + (start - end) * np.exp(-(time - step) / tau))
    return time, signal, step, abs(end - start)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential(rising):
    time, signal, step, height = exponential(rising)
    found = settling_time(time, signal, step, 1.17e-3)
    assert found == pytest.approx(100e-9 * np.log(height / 1.17e-3), rel=1e-3)


def test_settling_counts_from_the_step_not_from_zero():
    time, signal, step, height = exponential(tau=50e-9)
    assert settling_time(time, signal, step, 1e-3) < 0.5e-6


def test_settling_sees_a_late_excursion():
    time, signal, step, _ = exponential()
    signal = signal.copy()
    signal[(time > 2.5e-6) & (time < 2.6e-6)] += 5e-3
    assert settling_time(time, signal, step, 1.17e-3) == pytest.approx(1.6e-6, abs=1e-8)


def test_settling_refuses_bad_input():
    time, signal, step, _ = exponential()
    with pytest.raises(MeasureError):
        settling_time(time, signal, 5e-6, 1e-3)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], signal, step, 1e-3)
    with pytest.raises(MeasureError):
        settling_time(time, signal, step, 0)
    with pytest.raises(MeasureError):
        settling_time(time, signal[:-3], step, 1e-3)
    ramp = np.linspace(0, 1, len(time))
    with pytest.raises(MeasureError):
        settling_time(time, ramp, step, 1e-3, final=2.0)


def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 901)
    margin, crossover = phase_margin(frequency, two_pole(frequency))
    # crossover near sqrt(dc * first * second) shaded by the second pole
    exact = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e6))
    assert margin == pytest.approx(exact, abs=0.3)
    assert 45 < margin < 60
    assert 5e5 < crossover < 1e6


def test_phase_margin_of_one_pole_is_ninety():
    frequency = np.logspace(0, 8, 801)
    margin, crossover = phase_margin(frequency, 100 / (1 + 1j * frequency / 1e3))
    assert margin == pytest.approx(90.6, abs=0.2)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_phase_margin_sees_a_later_pole():
    frequency = np.logspace(0, 9, 901)
    near = phase_margin(frequency, two_pole(frequency, second=3e5))[0]
    far = phase_margin(frequency, two_pole(frequency, second=3e6))[0]
    assert near < far


def test_phase_margin_refuses_bad_input():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency))
    with pytest.raises(MeasureError):
        phase_margin(frequency, 1e9 * np.ones(61))
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], two_pole(frequency))
    with pytest.raises(MeasureError):
        phase_margin(frequency[:-1], two_pole(frequency))


def test_double_injection_recovers_the_loaded_gain():
    # a side: Thevenin source -T v_b behind z_a; b side: z_b to ground
    frequency = np.logspace(0, 8, 81)
    forward = two_pole(frequency)
    z_a, z_b = 2e3, 10e3
    # 1 V in series: v_b - v_a = 1, and the current out of a equals v_b / z_b
    v_b = 1 / (1 + z_a / z_b + forward)
    v_a = v_b - 1
    # 1 A into the junction: v (1 + T) / z_a + v / z_b = 1
    v = 1 / ((1 + forward) / z_a + 1 / z_b)
    i_b = v / z_b
    found = double_injection(v_a, v_b, i_b)
    assert np.allclose(found, forward * z_b / (z_a + z_b), rtol=1e-9)


def test_double_injection_refuses_a_zero_reading():
    with pytest.raises(MeasureError):
        double_injection([1.0], [0.0], [0.5])


def ramps(first_falls_at, second_rises_at):
    time = np.linspace(0, 10e-9, 1001)
    first = np.clip(1.8 - (time - first_falls_at) / 0.1e-9 * 1.8, 0, 1.8)
    second = np.clip((time - second_rises_at) / 1e-9 * 1.8, 0, 1.8)
    return time, first, second


def test_crossing_level_low_for_make_before_break():
    # the falling gate is fast and early, the rising gate slow: they cross near 0 V
    time, falling, rising = ramps(2e-9, 2e-9)
    assert crossing_level(time, falling, rising, 0, 10e-9) == pytest.approx(0.16, abs=0.02)


def test_crossing_level_high_for_break_before_make():
    time = np.linspace(0, 10e-9, 1001)
    rising = np.clip((time - 2e-9) / 0.1e-9 * 1.8, 0, 1.8)
    falling = np.clip(1.8 - (time - 2e-9) / 1e-9 * 1.8, 0, 1.8)
    assert crossing_level(time, falling, rising, 0, 10e-9) == pytest.approx(1.64, abs=0.02)


def test_crossing_level_refuses_waveforms_that_never_cross():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        crossing_level(time, np.full(101, 1.8), np.zeros(101), 0, 10e-9)


def ringing_ladder(final=0.65, settle=4e-6, end=20e-6, kick_at=None):
    """A ladder that overshoots, rings into its band by settle and, if asked, takes a kick later."""
    time = np.linspace(0, end, 20001)
    # rings 10 % about its final value, passing through the band twice a period, until settle
    signal = final * (1 + 0.1 * np.cos(2 * np.pi * time / 2e-6))
    signal[time >= settle] = final * (1 + 0.005 * np.exp(-(time[time >= settle] - settle) / 1e-6))
    if kick_at is not None:
        signal[(time >= kick_at) & (time < kick_at + 0.3e-6)] *= 1.03
    return time, signal


def test_settled_at_finds_the_entry_into_the_band():
    time, signal = ringing_ladder()
    assert settled_at(time, signal, 0.0065, 2e-6) == pytest.approx(4e-6, abs=2e-9)


def test_settled_at_ignores_a_late_kick_but_not_an_early_one():
    time, signal = ringing_ladder(kick_at=10e-6)
    assert settled_at(time, signal, 0.0065, 2e-6) == pytest.approx(4e-6, abs=2e-9)
    time, signal = ringing_ladder(kick_at=5e-6)
    assert settled_at(time, signal, 0.0065, 2e-6) == pytest.approx(5.3e-6, abs=2e-9)


def test_settled_at_refuses_bad_input():
    time, signal = ringing_ladder()
    with pytest.raises(MeasureError):
        settled_at(time, signal, 0.0065, 30e-6)
    with pytest.raises(MeasureError):
        settled_at(time, signal, 0, 2e-6)
    with pytest.raises(MeasureError):
        settled_at(time[::-1], signal, 0.0065, 2e-6)
    with pytest.raises(MeasureError):
        settled_at(time, np.where(time > 1e-5, np.nan, signal), 0.0065, 2e-6)


def test_largest_before_takes_magnitudes_in_both_orders():
    time = np.linspace(0, 10e-6, 1001)
    first = np.where(np.abs(time - 2e-6) < 1e-8, 1.5e-3, 0.0) + np.where(np.abs(time - 3e-6) < 1e-8, -2.5e-3, 0.0)
    second = -first
    for signal in (first, second):
        assert largest_before(time, signal, 4e-6) == pytest.approx(2.5e-3, rel=1e-9)
    assert largest_before(time, first, 2.5e-6) == pytest.approx(1.5e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        largest_before(time, first, 11e-6)


def test_overshoot_pct_of_a_known_peak():
    signal = np.array([0.0, 0.1, 0.306, 0.302, 0.3])
    assert overshoot_pct(signal) == pytest.approx(2.0, rel=1e-9)
    assert overshoot_pct(signal[::-1][1:].tolist() + [0.3]) == pytest.approx(2.0, rel=1e-9)
    assert overshoot_pct(np.array([0.0, 0.2, 0.29, 0.3])) == 0.0
    with pytest.raises(MeasureError):
        overshoot_pct(np.array([0.3, 0.1, 0.0]))
    with pytest.raises(MeasureError):
        overshoot_pct(np.array([0.3]))
