import numpy as np
import pytest

from analysis.measure import MeasureError, largest_difference, linearity
from model import dac

UNIT = 195.3e-9
LOAD = 6000.0


def ideal(**changes):
    values = dict(unit_amps=UNIT, errors=np.zeros(19), conductances=np.zeros(19), load_ohms=LOAD,
                  buffer_gain=2.0, buffer_offset_v=0.0, floor_v=0.0, floor_decay_v=8e-3)
    values.update(changes)
    return dac.Parameters(**values)


def test_enables_follow_the_decoder():
    assert not dac.enables(0).any()
    assert list(np.nonzero(dac.enables(1))[0]) == [18]
    assert list(np.nonzero(dac.enables(8))[0]) == [15]
    assert list(np.nonzero(dac.enables(16))[0]) == [0]
    assert list(np.nonzero(dac.enables(0x35))[0]) == [0, 1, 2, 16, 18]
    assert dac.enables(255).all()
    units = [np.sum(dac.WEIGHTS[dac.enables(code)]) for code in range(256)]
    assert units == list(range(256))
    with pytest.raises(MeasureError):
        dac.enables(256)


def test_ideal_transfer_is_a_line_of_one_unit_a_code():
    load, out = dac.transfer(ideal())
    assert load[1] == pytest.approx(UNIT * LOAD)
    assert np.allclose(np.diff(load), UNIT * LOAD)
    assert np.allclose(out, 2 * load)
    assert linearity(np.arange(256), load)["inl_lsb"] < 1e-9


def test_one_source_error_is_a_step_at_its_codes():
    errors = np.zeros(19)
    errors[0] = 0.01
    load, _ = dac.transfer(ideal(errors=errors))
    steps = np.diff(load) / (UNIT * LOAD)
    assert steps[15] == pytest.approx(1 + 16 * 0.01)
    assert steps[14] == pytest.approx(1.0)
    assert steps[31] == pytest.approx(1.0)


def test_conductance_bends_the_curve_down():
    conductances = np.full(19, 1e-9) * dac.WEIGHTS
    load, _ = dac.transfer(ideal(conductances=conductances))
    # v = R I n / (1 + R g n): 255 units at 1 nS a unit and 6 kohm lose 0.15 %
    assert load[255] == pytest.approx(LOAD * UNIT * 255 / (1 + LOAD * 255e-9))
    assert load[255] < LOAD * UNIT * 255
    assert linearity(np.arange(256), load)["inl"][128] > 0


def test_buffer_gain_offset_and_floor():
    parameters = ideal(buffer_gain=1.99, buffer_offset_v=2e-3, floor_v=5e-3, floor_decay_v=9e-3)
    assert dac.output_voltage(parameters, 0) == pytest.approx(7e-3)
    high = dac.output_voltage(parameters, 255)
    assert high == pytest.approx(1.99 * dac.load_voltage(parameters, 255) + 2e-3)
    x = 1.99 * dac.load_voltage(parameters, 8)
    assert dac.output_voltage(parameters, 8) - (x + 2e-3) == pytest.approx(5e-3 * np.exp(-x / 9e-3))


def test_source_terms_known_answer():
    at_zero = dac.WEIGHTS * UNIT * (1 + np.linspace(-0.02, 0.02, 19))
    conductances = dac.WEIGHTS * 2e-9
    high, low = at_zero - conductances * 0.3, at_zero - conductances * 0.1
    unit, errors, found = dac.source_terms(high, low, 0.3, 0.1)
    assert unit == pytest.approx(np.sum(at_zero) / 255)
    assert np.allclose(found, conductances)
    assert np.allclose(dac.WEIGHTS * unit * (1 + errors), at_zero)


def test_source_terms_refuse_bad_readings():
    good = dac.WEIGHTS * UNIT
    with pytest.raises(MeasureError):
        dac.source_terms(good[:18], good[:18], 0.3, 0.0)
    with pytest.raises(MeasureError):
        dac.source_terms(good, good, 0.0, 0.3)
    garbled = good.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasureError):
        dac.source_terms(garbled, good, 0.3, 0.0)
    with pytest.raises(MeasureError):
        dac.source_terms(-good, good, 0.3, 0.0)


def test_currents_follow_the_load_voltage():
    errors = np.zeros(19)
    errors[18] = 0.1
    found = dac.currents(UNIT, errors, np.full(19, 1e-9), 0.3)
    assert found[0] == pytest.approx(16 * UNIT - 0.3e-9)
    assert found[18] == pytest.approx(1.1 * UNIT - 0.3e-9)
    assert np.allclose(dac.source_currents(ideal(errors=errors, conductances=np.full(19, 1e-9)), 0.3), found)


def test_load_resistance():
    assert dac.load_resistance(0.3, [25e-6, 25e-6]) == pytest.approx(6000)
    with pytest.raises(MeasureError):
        dac.load_resistance(0.3, [0.0])
    with pytest.raises(MeasureError):
        dac.load_resistance(float("nan"), [1e-6])


def test_buffer_terms_recover_a_known_buffer_in_either_order():
    parameters = ideal(buffer_gain=1.995, buffer_offset_v=-3e-3, floor_v=4.8e-3, floor_decay_v=8.7e-3)
    codes = np.array([255, 64, 8, 0])
    load = np.array([dac.load_voltage(parameters, code) for code in codes])
    out = np.array([dac.output_voltage(parameters, code) for code in codes])
    for order in (slice(None), slice(None, None, -1)):
        gain, offset, floor, decay = dac.buffer_terms(load[order], out[order], codes[order])
        assert gain == pytest.approx(1.995, rel=1e-6)
        assert offset == pytest.approx(-3e-3, abs=1e-8)
        assert floor == pytest.approx(4.8e-3, rel=1e-3)
        assert decay == pytest.approx(8.7e-3, rel=1e-3)


def test_buffer_terms_refuse_bad_readings():
    codes = np.array([255, 64, 8, 0])
    load = np.array([0.3, 0.075, 0.0094, 0.0])
    with pytest.raises(MeasureError):
        dac.buffer_terms(load[:3], 2 * load[:3], codes[:3])
    # no shortfall at the low codes
    with pytest.raises(MeasureError):
        dac.buffer_terms(load, 2 * load, codes)
    with pytest.raises(MeasureError):
        dac.buffer_terms(load, np.array([0.6, 0.15, np.nan, 0.005]), codes)


def test_parameters_refuse_garbage():
    with pytest.raises(MeasureError):
        ideal(errors=np.zeros(18))
    with pytest.raises(MeasureError):
        ideal(load_ohms=0.0)
    with pytest.raises(MeasureError):
        ideal(buffer_offset_v=float("nan"))


def test_largest_difference_picks_either_sign_in_either_order():
    a = np.array([0.0, 0.1, -0.3, 0.2])
    b = np.array([0.0, -0.1, 0.1, 0.2])
    assert largest_difference(a, b) == pytest.approx(0.4)
    assert largest_difference(b, a) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        largest_difference(a, b[:3])
    with pytest.raises(MeasureError):
        largest_difference(a, np.array([0.0, np.nan, 0.0, 0.0]))


def pwl_values(text, name):
    """Times and values of a PWL source in a deck, the times as multiples of its scale."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    words = line.split()[4:]
    times = [float(word.strip("{}").split("*")[0]) for word in words[::2]]
    return times, [float(word) for word in words[1::2]]


def changes(values):
    return [value for previous, value in zip([None] + values, values) if value != previous]


def test_model_bench_reads_each_source_twice_then_four_codes():
    from benches import model as bench

    assert len(bench.READ_HOLDS_US) == 2 + 2 * 19 + len(bench.BUFFER_CODES)
    text = bench.deck("header.spice", "cells.spice", 1.8)
    # the quiet step, where the index stays through the sweep, and the pin's move select no source
    for k in range(19):
        assert f"(abs(v(corner_index) - {k}) < 0.5 || abs(v(corner_index) - {20 + k}) < 0.5)" in text
    assert bench.QUIET == -1 and bench.SECOND_PASS == 20
    # the trim readings leave the pin at 0.3 V, and the corner's readings move it from there
    _, pin = pwl_values(text, "vitest")
    assert changes(pin) == [0.3, 0.0]
    _, move = pwl_values(text, "vpin_move")
    assert changes([round(0.3 + value, 9) for value in move]) == [0.3, 0.0, 0.3]
    assert "vitest itest pin_base " in text
    # s15 (bit 3) is on at codes 255 and 8 of the buffer readings, off at 64 and 0
    _, values = pwl_values(text, "vread_en15")
    assert changes(values) == [0.0, 1.8, 0.0, 1.8, 0.0]


def test_model_bench_sweeps_down_one_code_at_a_time_after_the_readings():
    from benches import model as bench

    text = bench.deck("header.spice", "cells.spice", 1.62)
    times, codes = pwl_values(text, "vsweep_code")
    assert codes[0] == 255 and changes(codes) == list(range(255, -1, -1))
    # the code stays at 255 until the sweep starts
    first_move = next(time for time, code in zip(times, codes) if code != 255)
    assert first_move == pytest.approx(bench.SWEEP_START_US + bench.SWEEP_HOLDS_US[0] + 0.02)
    # the decoder is unpowered through the readings and at the corner's supply before the first code is read
    times, supply = pwl_values(text, "vdecoder")
    assert supply[0] == 0 and supply[-1] == 1.62
    rise = next(time for time, value in zip(times, supply) if value > 0)
    assert bench.READ_END_US <= rise < bench.SWEEP_START_US
    # phase 1's sources run on the sweep's time scale, which phase 0 freezes
    for name in ("vcorner_index", "vpin_move", "vdecoder", "vsweep_code", "vread_en0"):
        line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        assert "*sweep_unit}" in line and "read_unit" not in line


def sweep_table(slope_error, first_us):
    """A sweep.txt as the model bench writes it: the code held at 255 through the readings, then 255 down to 0."""
    from benches import model as bench

    rows, time = [], 0.0
    # the readings leave other levels at code 255 that the sweep must not read
    for _ in range(5):
        rows.append((time, 255, 0.1, 0.2))
        time += 1e-6
    time = first_us * 1e-6
    for code in bench.SWEEP_CODES:
        load = code * 0.6 / 256 / 2
        vout = (1 + slope_error) * 2 * load + 3e-3 + (2e-3 if code < 16 else 0.0)
        for fraction in (0.5, 1.0):
            rows.append((time + fraction * 0.5e-6, code, load, vout))
        time += 0.5e-6
    return np.array([[t, code, t, load, t, vout, t, 27.0, t, 1.8] for t, code, load, vout in rows])


def test_model_sweep_gives_the_slope_error_of_the_buffered_output(tmp_path):
    from benches import gain, model as bench

    np.savetxt(tmp_path / "sweep.txt", sweep_table(-0.003, bench.SWEEP_START_US))
    codes, load, vout = bench.sweep(tmp_path, 1.8, 27)
    assert list(codes) == list(range(256))
    assert load[255] == pytest.approx(255 * 0.6 / 512)
    assert gain.gain_error(codes, vout) == pytest.approx(-0.3, abs=1e-9)
    assert linearity(codes, load)["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_model_sweep_refuses_a_broken_table(tmp_path):
    from benches import model as bench

    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)
    table = sweep_table(0.0, bench.SWEEP_START_US)
    np.savetxt(tmp_path / "sweep.txt", table[:, :8])
    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)
    # a sweep that stops early misses the codes at the bottom
    np.savetxt(tmp_path / "sweep.txt", table[table[:, 1] > 3])
    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)
    # a code seen only before the sweep starts does not count
    early = table[:1].copy()
    early[:, 1] = 7
    np.savetxt(tmp_path / "sweep.txt", np.vstack([early, table[table[:, 1] != 7]]))
    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)
    # readings at the wrong supply
    table[:, 9] = 1.62
    np.savetxt(tmp_path / "sweep.txt", table)
    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)
    (tmp_path / "sweep.txt").write_text("0 255 0 0.1\nnot a number\n")
    with pytest.raises(MeasureError):
        bench.sweep(tmp_path, 1.8, 27)


def test_model_bench_takes_the_trim_readings_of_the_gain_bench():
    from benches import gain, model as bench

    merged = bench.deck("header.spice", "cells.spice", 1.98).splitlines()
    alone = gain.deck("header.spice", "cells.spice").splitlines()
    for name in ("vindex ", "btref ", "vreading ", "vsweeping ", ".temp ", ".param vdd=", ".param phase="):
        assert [line for line in merged if line.startswith(name)] == [line for line in alone if line.startswith(name)]
    # the pin's source sits on the corner readings' offset, which is 0 V while phase 0 runs
    pin = next(line for line in merged if line.startswith("vitest "))
    assert pin.replace("vitest itest pin_base ", "vitest itest 0 ") == next(line for line in alone if line.startswith("vitest "))
    times, offset = pwl_values("\n".join(merged), "vpin_move")
    assert times[0] == 0 and offset[0] == 0
