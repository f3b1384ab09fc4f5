import numpy as np
import pytest

from analysis import post
from analysis.measure import MeasureError, departure

FIRST_EDGE, SECOND_EDGE, END = 2e-6, 7e-6, 12e-6


def bump(time, at, height, width=0.2e-6):
    return height * np.exp(-(((time - at - 5 * width) / width) ** 2))


def write_run(folder, step=-0.02, first=-1e-3, second=1.5e-3, vdd=1.8, columns=None):
    """A supply step of step at FIRST_EDGE and back at SECOND_EDGE, with an output bump of first and second after each edge."""
    time = np.linspace(0, END, 12001)
    supply = vdd + np.interp(time, [0, FIRST_EDGE, FIRST_EDGE + 1e-7, SECOND_EDGE, SECOND_EDGE + 1e-7, END],
                             [0, 0, step, step, 0, 0])
    vout = 0.6 + bump(time, FIRST_EDGE, first) + bump(time, SECOND_EDGE, second)
    ladder = 0.65 + 0.1 * (vout - 0.6)
    table = np.column_stack([time, vout, time, supply, time, ladder])
    np.savetxt(folder / "supply_step.txt", table[:, :columns] if columns else table)


def test_known_shift_after_the_second_edge(tmp_path):
    write_run(tmp_path, first=-1e-3, second=1.5e-3)
    found = post.supply_step(tmp_path)
    assert found["vout_shift_mv"] == pytest.approx(1.5, rel=1e-3)
    assert found["ladder_shift_mv"] == pytest.approx(0.15, rel=1e-3)
    assert found["supply_step_mv"] == pytest.approx(-20, rel=1e-6)
    assert found["vout_end_mv"] < 1e-3
    # the second bump leaves half an LSB (1.17 mV) for good 1.10 us after the edge starts,
    # and the supply is back within 2 mV 0.09 us after it starts
    assert found["recovery_us"] == pytest.approx(1.0 + 0.2 * np.sqrt(np.log(1.5e-3 / (0.3 / 256))) - 0.09, abs=0.005)


def test_known_shift_after_the_first_edge(tmp_path):
    write_run(tmp_path, step=0.02, first=-2e-3, second=0.5e-3, vdd=1.62)
    found = post.supply_step(tmp_path)
    assert found["vout_shift_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["supply_step_mv"] == pytest.approx(20, rel=1e-6)


def test_dip_of_50_mv(tmp_path):
    write_run(tmp_path, step=-0.05, first=-0.1, second=0.135)
    (tmp_path / "supply_step.txt").rename(tmp_path / "supply_dip.txt")
    found = post.supply_dip(tmp_path)
    assert found["vout_shift_mv"] == pytest.approx(135, rel=1e-3)
    assert found["supply_step_mv"] == pytest.approx(-50, rel=1e-6)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_departure_is_taken_from_the_level_before_the_trigger():
    time = np.linspace(0, 1, 101)
    trigger = np.where(time < 0.5, 0.0, 1.0)
    signal = 3.0 + np.where(time < 0.5, 0.0, np.where(time < 0.7, 0.25, -0.125))
    shift, start = departure(time, signal, trigger, 0.1)
    assert shift == pytest.approx(0.25)
    assert start == pytest.approx(0.5)


def test_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)
    write_run(tmp_path, columns=4)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)
    (tmp_path / "supply_step.txt").write_text("0 0.6 0 1.8 0 oops\n")
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_refuses_a_supply_that_does_not_step_by_20_mv(tmp_path):
    write_run(tmp_path, step=0.0)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)
    write_run(tmp_path, step=-0.04)
    with pytest.raises(MeasureError):
        post.supply_step(tmp_path)


def test_departure_refuses_a_trigger_that_never_moves():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        departure(time, time, np.zeros(11), 0.1)
    with pytest.raises(MeasureError):
        departure(time, time, time, 0.0)
