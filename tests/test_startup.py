import numpy as np
import pytest

from analysis import post
from analysis.measure import MeasureError


def write_run(folder, name, ramp, early_mv=0.5, peak_pct=1.0, ready_at=None, end=None, level=0.3):
    """A start-up record: the ladder settles 3 us after the ramp and the output comes up at ready."""
    end = end or ramp + 40e-6
    ready_at = ready_at or ramp + 8e-6
    time = np.linspace(0, end, 40001)
    settle = ramp + 3e-6
    ladder = np.where(time < settle, 0.65 * (1 + 0.2 * np.cos(2 * np.pi * time / 1e-6)), 0.65)
    vbp = np.full_like(time, 0.645)
    ready = np.where(time < ready_at, 0.0, 1.8)
    # a bump on the output while the ladder rings, then a ramp past 0.3 V and back after ready
    vout = np.where(np.abs(time - ramp) < 50e-9, early_mv * 1e-3, 0.0)
    peak = level * (1 + peak_pct / 100)
    vout += np.interp(time, [0, ready_at, ready_at + 1e-6, ready_at + 2e-6, end], [0, 0, peak, level, level])
    vref = np.full_like(time, 0.6)
    columns = []
    for signal in (ladder, vbp, vout, ready, vref):
        columns += [time, signal]
    np.savetxt(folder / f"startup_{name}.txt", np.column_stack(columns))


def test_startup_known_answer(tmp_path):
    write_run(tmp_path, "fast", 1e-6, early_mv=0.5, peak_pct=1.0)
    write_run(tmp_path, "slow", 1e-3, early_mv=1.5, peak_pct=0.5)
    figures = post.startup(tmp_path)
    assert figures["fast_early_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["slow_early_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["vout_early_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["fast_peak_pct"] == pytest.approx(1.0, rel=2e-3)
    assert figures["vout_peak_pct"] == pytest.approx(1.0, rel=2e-3)
    assert figures["fast_ready_us"] == pytest.approx(9.0, abs=2e-3)
    assert figures["fast_settled_us"] == pytest.approx(4.0, abs=2e-3)


def test_startup_picks_the_worst_ramp_in_both_orders(tmp_path):
    write_run(tmp_path, "fast", 1e-6, early_mv=2.0, peak_pct=0.5)
    write_run(tmp_path, "slow", 1e-3, early_mv=0.25, peak_pct=3.0)
    figures = post.startup(tmp_path)
    assert figures["vout_early_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vout_peak_pct"] == pytest.approx(3.0, rel=0.01)


def test_startup_sees_an_output_that_comes_up_before_the_ladder(tmp_path):
    write_run(tmp_path, "fast", 1e-6, ready_at=2e-6)
    write_run(tmp_path, "slow", 1e-3)
    assert post.startup(tmp_path)["vout_early_mv"] > 100


def test_startup_refuses_missing_or_garbled_input(tmp_path):
    write_run(tmp_path, "fast", 1e-6)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
    (tmp_path / "startup_slow.txt").write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
    write_run(tmp_path, "slow", 1e-3, ready_at=2e-3)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_reads_the_code_the_output_reaches(tmp_path):
    write_run(tmp_path, "fast", 1e-6, level=0.303)
    write_run(tmp_path, "slow", 1e-3, level=0.297)
    figures = post.startup(tmp_path)
    assert figures["fast_code_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["slow_code_error_pct"] == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("level", [0.15, 0.6, 0.0])
def test_startup_fails_an_output_that_misses_its_code(tmp_path, level):
    write_run(tmp_path, "fast", 1e-6)
    write_run(tmp_path, "slow", 1e-3, level=level)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)
