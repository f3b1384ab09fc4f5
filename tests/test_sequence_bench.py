import numpy as np
import pytest

from benches import sequence
from analysis.measure import MeasureError
from model import trim

VDD, VREF = 1.8, 0.6
UNIT = 195e-9
TAP = 192e3
# s18 needs 1.2 us at the pin, a source of 16 units far less
SETTLE_NS = {1: 1200, 2: 1200, 4: 1200, 8: 1200, 16: 1000}
# latest index move after a tester edge: two synchroniser flops, the index and the tst flop
LATENCY_NS = 4 * 50


def good_readings(unit=UNIT):
    """Pin currents and en, tst and tref levels of a sequence that runs as planned."""
    steps = len(sequence.STEPS)
    currents = np.array([sequence.expected_units(step, VREF) * unit for step in range(steps)])
    levels = np.array([sequence.expected_states(step) * VDD for step in range(steps)])
    return currents, levels


def test_edges_stay_off_the_clock_grid():
    rises, _, _, _ = sequence.timing()
    phases = np.mod(rises, 50)
    assert np.all((phases > 0.5) & (phases < 49.5))
    # the phases spread over the whole period
    assert np.ptp(phases) > 45
    assert len(set(np.round(phases, 1))) == len(rises)


def test_pulses_span_the_interface():
    rises, widths, _, _ = sequence.timing()
    lows = [later - rise - width for rise, later, width in zip(rises[1:], rises[2:], widths)]
    assert min(widths) == sequence.SHORTEST_NS and min(lows) == pytest.approx(sequence.SHORTEST_NS)
    assert widths.count(sequence.SHORTEST_NS) >= 5
    assert max(widths) >= 2000


def test_each_source_settles_before_its_reading():
    rises, _, reads, end = sequence.timing()
    for step, units in enumerate(trim.SOURCE_UNITS):
        assert reads[step] - rises[step] - LATENCY_NS >= SETTLE_NS[units]
    # the reference loop gets 5 us after the ladder's bottom moves at either level
    assert reads[sequence.REFERENCE_STEP] - rises[sequence.REFERENCE_STEP] - LATENCY_NS >= 5000
    assert reads[sequence.PIN_LOW_FROM] - rises[sequence.PIN_LOW_FROM] >= 5000
    assert all(read < later for read, later in zip(reads, rises[1:])) and reads[-1] < end


def test_pwl_times_rise():
    rises, widths, _, _ = sequence.timing()
    times = [time for time, _ in sequence.pulses(rises, widths)]
    assert np.all(np.diff(times) > 0) and times[0] > 0


def test_expectations_follow_the_pulse_count():
    assert [sequence.expected_index(step) for step in (0, 18, 19, 20, 21)] == [0, 18, 19, 19, 19]
    assert sequence.expected_units(15, VREF) == 8
    assert sequence.expected_units(sequence.REFERENCE_STEP, VREF) == pytest.approx(8)
    assert sequence.expected_units(sequence.PIN_LOW_FROM, VREF) == pytest.approx(16)
    states = sequence.expected_states(3)
    assert states.sum() == 1 and sequence.STATES[np.argmax(states)] == "tst3"
    assert sequence.STATES[np.argmax(sequence.expected_states(21))] == "tref"


def test_deck_runs_the_whole_schedule(tmp_path):
    text = sequence.deck("header.spice", "cells.spice", tmp_path)
    _, _, _, end = sequence.timing()
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert f"tran 5n {end:.6g}n 0 50n" in text
    assert str(sequence.LOGIC) in text and "set num_threads=1" in text


def test_known_sequence_has_no_wrong_step():
    currents, levels = good_readings()
    wrong, unit, units = sequence.judge(currents, levels, VDD, VREF)
    assert wrong == []
    assert unit == pytest.approx(UNIT, rel=1e-12)
    assert units[18] == pytest.approx(1) and units[sequence.PIN_LOW_FROM] == pytest.approx(16)


@pytest.mark.parametrize("first, second", [(14, 15), (15, 14), (17, 18), (18, 17)])
def test_swapped_sources_are_both_wrong(first, second):
    currents, levels = good_readings()
    currents[[first, second]] = currents[[second, first]]
    wrong, _, _ = sequence.judge(currents, levels, VDD, VREF)
    assert wrong == sorted([first, second])


def test_current_off_its_weight_is_wrong():
    currents, levels = good_readings()
    currents[18] *= 2
    assert sequence.judge(currents, levels, VDD, VREF)[0] == [18]
    currents, levels = good_readings()
    currents[5] *= 1.06
    assert sequence.judge(currents, levels, VDD, VREF)[0] == [5]
    currents, levels = good_readings()
    currents[5] *= 1.04
    assert sequence.judge(currents, levels, VDD, VREF)[0] == []
    # the ladder read at 0 V with the bottom still at 0.3 V
    currents, levels = good_readings()
    currents[sequence.PIN_LOW_FROM] = currents[sequence.REFERENCE_STEP]
    assert sequence.judge(currents, levels, VDD, VREF)[0] == [sequence.PIN_LOW_FROM]


@pytest.mark.parametrize("step, state", [(4, "tref"), (19, "tref"), (7, "en2"), (21, "tst0"), (0, "tst0")])
def test_wrong_state_is_wrong(step, state):
    currents, levels = good_readings()
    column = sequence.STATES.index(state)
    levels[step, column] = VDD - levels[step, column]
    assert sequence.judge(currents, levels, VDD, VREF)[0] == [step]


def test_swapped_sign_or_garbled_readings_fail():
    currents, levels = good_readings()
    with pytest.raises(MeasureError):
        sequence.judge(-currents, levels, VDD, VREF)
    garbled = currents.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        sequence.judge(garbled, levels, VDD, VREF)
    with pytest.raises(MeasureError):
        sequence.judge(currents[:-2], levels[:-2], VDD, VREF)
    with pytest.raises(MeasureError):
        sequence.judge(currents, levels[:, :-1], VDD, VREF)


def test_trim_from_the_readings():
    # a die 2 % low reads code 20, as in the trim model's own tests
    unit = VREF / (16 * TAP) * 0.98
    currents, _ = good_readings(unit)
    switch = sequence.BOTTOM_SWITCH_OHMS
    currents[sequence.REFERENCE_STEP] = (VREF - sequence.TEST_PIN) / (TAP + switch)
    currents[sequence.PIN_LOW_FROM] = VREF / (TAP + switch)
    tap, code, clipped = sequence.trim_readings(currents, trim.unit_current(currents[:sequence.SOURCES]))
    assert tap == pytest.approx(TAP, rel=1e-9)
    assert (code, clipped) == (20, False)
    currents[[sequence.REFERENCE_STEP, sequence.PIN_LOW_FROM]] = currents[[sequence.PIN_LOW_FROM, sequence.REFERENCE_STEP]]
    with pytest.raises(MeasureError):
        sequence.trim_readings(currents, unit)


def table(time_ns, current, level):
    """A wrdata table of the pin current and every state on one time axis."""
    time = np.asarray(time_ns, dtype=float) * 1e-9
    columns = [time, np.full_like(time, current)]
    for _ in sequence.STATES:
        columns += [time, np.full_like(time, level)]
    return np.column_stack(columns)


def test_sample_reads_at_the_times_asked():
    data = table(np.linspace(0, 1000, 11), 0.0, 0.0)
    data[:, 1] = np.linspace(0, 1e-6, 11)
    data[:, 5] = np.where(data[:, 0] > 500e-9, VDD, 0)
    currents, levels = sequence.sample(data, [250, 900])
    assert currents == pytest.approx([0.25e-6, 0.9e-6])
    assert levels.shape == (2, len(sequence.STATES))
    assert list(levels[:, 1]) == [0, VDD]


def test_sample_refuses_a_short_or_garbled_run():
    with pytest.raises(MeasureError):
        sequence.sample(table([0, 100, 200], 1e-6, 0), [150, 250])
    with pytest.raises(MeasureError):
        sequence.sample(table([0, 200, 100], 1e-6, 0), [150])


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequence, "LOGIC", tmp_path / "missing.vvp")
    with pytest.raises(MeasureError):
        sequence.simulate(tmp_path, "header.spice", "cells.spice")
