import numpy as np
import pytest

from analysis import post
from analysis.measure import MeasureError

LEVEL, LADDER, SUPPLY = 0.3, 0.65, 1.8
WAKE_S = 1e-6
PULSES_S = [(51e-6, 51.1e-6), (101.1e-6, 102.1e-6), (152.1e-6, 162.1e-6)]
END_S = 212.1e-6
# the output comes up this long after the ladder starts, with a 0.5 us time constant
RISE_S, TAU_S = 18e-6, 0.5e-6


def save_record(path, time, *signals):
    """A wrdata table: time beside each signal, with vref at 0.6 V last."""
    columns = []
    for signal in (*signals, np.full_like(time, 0.6)):
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def come_up(time, start, level, peak_pct=0.0):
    """Zero until start, then an exponential approach to level with a bump of peak_pct 5 us in."""
    later = time >= start
    out = np.zeros_like(time)
    out[later] = level * (1 - np.exp(-(time[later] - start) / TAU_S))
    out[later] += level * peak_pct / 100 * np.exp(-(((time[later] - start - 5e-6) / 0.2e-6) ** 2))
    return out


def write_wakeup(folder, early_mv=0.0, peaks=(0.0, 0.0, 0.0, 0.0), actions=("restart", "restart", "restart"), end=END_S):
    """A wake-up at 1 us and three low pulses; each pulse is ignored, restarts the output or drops it half way."""
    time = np.linspace(0, end, 212101)
    enable = np.where(time < WAKE_S, 0.0, SUPPLY)
    for fall, rise in PULSES_S:
        enable[(time >= fall) & (time < rise)] = 0.0
    ladder = np.where(time < WAKE_S + 4e-6, LADDER * np.clip((time - WAKE_S) / 4e-6, 0, 1) * 0.9, LADDER)
    vout = come_up(time, WAKE_S + RISE_S, LEVEL, peaks[0])
    vout += np.where(np.abs(time - 3e-6) < 20e-9, early_mv * 1e-3, 0.0)
    ready = np.where(time < WAKE_S + RISE_S - 1e-6, 0.0, SUPPLY)
    for (fall, rise), action, peak in zip(PULSES_S, actions, peaks[1:]):
        after = time >= fall
        if action == "restart":
            vout[after] = come_up(time[after], rise + RISE_S, LEVEL, peak)
            ready[after & (time < rise + RISE_S - 1e-6)] = 0.0
        elif action == "half":
            vout[after] = LEVEL / 2 + come_up(time[after], rise + RISE_S, LEVEL / 2)
    save_record(folder / "wakeup.txt", time, ladder, vout, enable, ready)


def test_wakeup_known_answer(tmp_path):
    write_wakeup(tmp_path, early_mv=1.5)
    figures = post.wakeup(tmp_path)
    expected_us = (RISE_S + TAU_S * np.log(LEVEL / post.SETTLE_BAND)) * 1e6
    assert figures["time_us"] == pytest.approx(expected_us, abs=0.01)
    assert figures["vout_early_mv"] == pytest.approx(1.5, rel=1e-3)
    assert figures["ladder_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["ready_us"] == pytest.approx(RISE_S * 1e6 - 1, abs=0.01)
    assert figures["pulse2_us"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pulse3_recovered_us"] == pytest.approx(expected_us, abs=0.01)
    assert figures["pulse1_dip_mv"] == pytest.approx(LEVEL * 1e3, rel=1e-3)
    assert figures["half_rearmed"] == 0
    assert figures["code_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_wakeup_peak_is_the_worst_in_both_orders(tmp_path):
    write_wakeup(tmp_path, peaks=(0.5, 0.0, 1.5, 0.0))
    assert post.wakeup(tmp_path)["vout_peak_pct"] == pytest.approx(1.5, rel=0.01)
    write_wakeup(tmp_path, peaks=(1.5, 0.0, 0.5, 0.0))
    assert post.wakeup(tmp_path)["vout_peak_pct"] == pytest.approx(1.5, rel=0.01)


def test_wakeup_tells_an_ignored_pulse_from_a_half_rearmed_one(tmp_path):
    write_wakeup(tmp_path, actions=("ignore", "half", "restart"))
    figures = post.wakeup(tmp_path)
    assert figures["pulse1_dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pulse1_recovered_us"] == 0.0
    assert figures["pulse2_dip_mv"] == pytest.approx(LEVEL / 2 * 1e3, rel=1e-3)
    assert figures["half_rearmed"] == 1


def test_wakeup_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)
    # the last restart has not come back by the end of the record
    write_wakeup(tmp_path, end=170e-6)
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)
    write_wakeup(tmp_path)
    data = np.loadtxt(tmp_path / "wakeup.txt")
    data[:, 5] = SUPPLY
    np.savetxt(tmp_path / "wakeup.txt", data)
    with pytest.raises(MeasureError, match="enable"):
        post.wakeup(tmp_path)
    write_wakeup(tmp_path)
    data = np.loadtxt(tmp_path / "wakeup.txt")
    data[1000, 3] = np.nan
    np.savetxt(tmp_path / "wakeup.txt", data)
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)


DIP_S, BOTTOM_S, BACK_S = 2e-6, 7e-6, 12e-6
BROWNOUT_END_S = 60e-6


def write_brownout(folder, rearm_v=1.5, early_mv=0.0, peak_pct=0.0, clamp=True, rearm=True):
    """The supply from 1.8 V to 1.2 V and back; ready falls at rearm_v and rises 15 us after the supply is back."""
    time = np.linspace(0, BROWNOUT_END_S, 60001)
    supply = np.interp(time, [0, DIP_S, BOTTOM_S, BACK_S, BROWNOUT_END_S], [SUPPLY, SUPPLY, 1.2, SUPPLY, SUPPLY])
    rearm_at = DIP_S + (SUPPLY - rearm_v) / 0.6 * (BOTTOM_S - DIP_S)
    ready = supply.copy()
    if rearm:
        ready[(time >= rearm_at) & (time < BACK_S + 15e-6)] = 0.0
    ladder = np.where((time > BOTTOM_S - 2e-6) & (time < BACK_S + 3e-6), 0.2, LADDER)
    vout = np.full_like(time, LEVEL)
    if clamp:
        vout[time >= rearm_at] = LEVEL * np.exp(-(time[time >= rearm_at] - rearm_at) / 1e-9)
    vout += np.where(np.abs(time - (BACK_S + 1e-6)) < 20e-9, early_mv * 1e-3, 0.0)
    release = BACK_S + 15e-6
    vout[time >= release] = come_up(time[time >= release], release, LEVEL, peak_pct)
    save_record(folder / "brownout.txt", time, supply, ladder, vout, ready)


def test_brownout_known_answer(tmp_path):
    write_brownout(tmp_path, rearm_v=1.45, early_mv=1.2, peak_pct=0.8)
    figures = post.brownout(tmp_path)
    assert figures["rearm_v"] == pytest.approx(1.45, abs=2e-3)
    assert figures["bottom_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["clamp_ns"] == pytest.approx(np.log(LEVEL / post.CLAMPED_V), abs=1.0)
    assert figures["vout_early_mv"] == pytest.approx(1.2, rel=1e-3)
    # the supply counts as back once it is within 10 mV of its top
    back = BACK_S - post.BROWNOUT_MARGIN_V / 0.6 * (BACK_S - BOTTOM_S)
    assert figures["ladder_us"] == pytest.approx((BACK_S + 3e-6 - back) * 1e6, abs=0.01)
    assert figures["ready_us"] == pytest.approx((BACK_S + 15e-6 - back) * 1e6, abs=0.01)
    assert figures["vout_peak_pct"] == pytest.approx(0.8, rel=0.02)


def test_brownout_early_output_counts_both_signs(tmp_path):
    write_brownout(tmp_path, early_mv=-2.0)
    assert post.brownout(tmp_path)["vout_early_mv"] == pytest.approx(2.0, rel=1e-3)


def test_brownout_fails_a_hold_that_never_rearms_or_clamps(tmp_path):
    write_brownout(tmp_path, rearm=False)
    with pytest.raises(MeasureError, match="re-armed"):
        post.brownout(tmp_path)
    write_brownout(tmp_path, clamp=False)
    with pytest.raises(MeasureError, match="taken down during the dip"):
        post.brownout(tmp_path)


def test_brownout_refuses_missing_or_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        post.brownout(tmp_path)
    (tmp_path / "brownout.txt").write_text("0 1.8 0 0.65\n")
    with pytest.raises(MeasureError):
        post.brownout(tmp_path)
