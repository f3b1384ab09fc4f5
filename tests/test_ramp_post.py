import numpy as np
import pytest

from analysis import datasheet
from analysis.measure import MeasureError
from analysis.post import LSB_OUT, RAMP_SLOPE, applied_codes, ramp, ramp_figures
from model import trim

HIGH = 1.8
PERIOD = 50e-9
GRID = 1e-9
END = 21e-6
# code 112 at once after reset, then 112 -> 144 -> 112 at ramp = 1, as the bench runs it
JUMP = 0.6e-6
RAMPS = ((13.05e-6, 112, 144), (17.05e-6, 144, 112))


def staircase(spacing=PERIOD, ramps=RAMPS):
    """Time, applied code and ramping of the bench's ramps, one code every spacing."""
    time = np.arange(0, END, GRID)
    codes = np.where(time >= JUMP, float(ramps[0][1]), 0.0)
    ramping = np.zeros_like(time)
    for start, first, last in ramps:
        direction = 1 if last > first else -1
        steps = abs(last - first)
        moving = time >= start
        count = np.minimum(np.floor((time[moving] - start) / spacing + 1e-9) + 1, steps)
        codes[moving] = first + direction * count
        ramping[(time >= start) & (time < start + (steps - 1) * spacing)] = HIGH
    return time, codes, ramping


def output(time, codes, gain=1.0, tau=30e-9):
    """The codes through a first-order buffer of time constant tau."""
    target = codes * LSB_OUT * gain
    vout = np.empty_like(target)
    vout[0] = target[0]
    share = 1 - np.exp(-GRID / tau)
    for index in range(1, len(target)):
        vout[index] = vout[index - 1] + share * (target[index] - vout[index - 1])
    return vout


def drift(time, start, end, slope):
    """A ramp of slope over [start, end], held after it."""
    return slope * np.clip(time - start, 0, end - start)


UP, DOWN = RAMPS[0][0], RAMPS[1][0]
SPAN = 32 * PERIOD


def test_a_clean_ramp_reads_its_slope():
    time, codes, ramping = staircase()
    found = ramp_figures(time, output(time, codes), ramping, codes, HIGH)
    assert RAMP_SLOPE == pytest.approx(46.875e-3 / 1e-6)
    assert found["slope_up_mv_us"] == pytest.approx(46.875, rel=1e-3)
    assert found["slope_down_mv_us"] == pytest.approx(-46.875, rel=1e-3)
    assert abs(found["slope_error_pct"]) < 0.1
    assert found["backstep_mv"] == pytest.approx(0, abs=1e-6)
    assert found["overrun_mv"] == pytest.approx(0, abs=1e-6)
    assert found["codes_up"] == 32 and found["codes_down"] == 32
    assert found["ramping_fall_ns"] == pytest.approx(0, abs=2)


def test_gain_and_rate_errors_show_in_the_slope():
    time, codes, ramping = staircase()
    assert ramp_figures(time, output(time, codes, gain=1.01), ramping, codes, HIGH)["slope_error_pct"] == pytest.approx(1.0, abs=0.1)
    # the later ramps start earlier, to leave a hold after each of the slower ramps
    time, codes, ramping = staircase(spacing=2 * PERIOD, ramps=((8.05e-6, 112, 144), (13.05e-6, 144, 112)))
    assert ramp_figures(time, output(time, codes), ramping, codes, HIGH)["slope_error_pct"] == pytest.approx(-50, abs=1)


@pytest.mark.parametrize("up, down, worst", [(1.5, -0.5, 1.5), (0.5, -1.5, -1.5), (-1.5, 0.5, -1.5), (-0.5, 1.5, 1.5)])
def test_the_worst_direction_is_printed_with_its_sign(up, down, worst):
    time, codes, ramping = staircase()
    vout = output(time, codes)
    # a slope error of the down ramp in percent moves vout the other way from a rising one
    vout += drift(time, UP, UP + SPAN, RAMP_SLOPE * up / 100) - drift(time, DOWN, DOWN + SPAN, RAMP_SLOPE * down / 100)
    found = ramp_figures(time, vout, ramping, codes, HIGH)
    assert found["slope_error_up_pct"] == pytest.approx(up, abs=0.1)
    assert found["slope_error_down_pct"] == pytest.approx(down, abs=0.1)
    assert found["slope_error_pct"] == pytest.approx(worst, abs=0.1)


def glitch(time, at, height, width=20e-9):
    return height * np.exp(-(((time - at) / width) ** 2))


@pytest.mark.parametrize("up, down", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_backsteps_are_read_against_each_direction(up, down):
    time, codes, ramping = staircase()
    vout = output(time, codes)
    # a dip in the hold after the way up, a bump after the way down
    vout += glitch(time, UP + SPAN + 500e-9, -up) + glitch(time, DOWN + SPAN + 500e-9, down)
    found = ramp_figures(time, vout, ramping, codes, HIGH)
    assert found["backstep_up_mv"] == pytest.approx(up * 1e3, rel=0.05)
    assert found["backstep_down_mv"] == pytest.approx(down * 1e3, rel=0.05)
    assert found["backstep_mv"] == pytest.approx(max(up, down) * 1e3, rel=0.05)


@pytest.mark.parametrize("up, down", [(0.8e-3, 0.3e-3), (0.3e-3, 0.8e-3)])
def test_overrun_is_read_past_each_target(up, down):
    time, codes, ramping = staircase()
    vout = output(time, codes) + glitch(time, UP + SPAN + 200e-9, up) + glitch(time, DOWN + SPAN + 200e-9, -down)
    found = ramp_figures(time, vout, ramping, codes, HIGH)
    assert found["overrun_up_mv"] == pytest.approx(up * 1e3, rel=0.05)
    assert found["overrun_down_mv"] == pytest.approx(down * 1e3, rel=0.05)
    assert found["overrun_mv"] == pytest.approx(max(up, down) * 1e3, rel=0.05)


def test_a_late_ramping_is_read():
    time, codes, ramping = staircase()
    late = np.roll(ramping, 100)
    found = ramp_figures(time, output(time, codes), late, codes, HIGH)
    assert found["ramping_fall_up_ns"] == pytest.approx(100, abs=2)


def test_ramping_that_never_moves_fails():
    time, codes, ramping = staircase()
    vout = output(time, codes)
    with pytest.raises(MeasureError, match="rose"):
        ramp_figures(time, vout, np.zeros_like(ramping), codes, HIGH)
    with pytest.raises(MeasureError, match="fell"):
        ramp_figures(time, vout, np.where(time > UP, HIGH, 0.0), codes, HIGH)
    # low for one clock period in the middle of the way down
    gap = ramping.copy()
    gap[(time > DOWN + 10 * PERIOD) & (time < DOWN + 11 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="before the last step"):
        ramp_figures(time, vout, gap, codes, HIGH)


def test_ramps_that_miss_code_128_or_jump_fail():
    time, codes, ramping = staircase(ramps=((13.05e-6, 112, 127), (17.05e-6, 127, 112)))
    with pytest.raises(MeasureError, match="one ramp each way"):
        ramp_figures(time, output(time, codes), ramping, codes, HIGH)
    time, codes, ramping = staircase()
    # a jump of two codes splits each ramp into parts shorter than 32 codes
    jumped = codes + 2 * ((time > UP + 5.5 * PERIOD) & (time < DOWN))
    with pytest.raises(MeasureError, match="one ramp each way"):
        ramp_figures(time, output(time, jumped), ramping, jumped, HIGH)


def test_enables_that_switch_a_few_ns_apart_make_one_step():
    time, codes, ramping = staircase()
    clean = ramp_figures(time, output(time, codes), ramping, codes, HIGH)
    # at the carry to 128 the binary sources let go 3 ns before the thermometer source takes over
    carry = np.nonzero(codes == 128)[0][0]
    codes[carry:carry + 3] = 112
    found = ramp_figures(time, output(time, codes), ramping, codes, HIGH)
    assert found["codes_up"] == 32
    assert found["slope_error_pct"] == pytest.approx(clean["slope_error_pct"], abs=0.05)


def test_garbled_input_fails(tmp_path):
    time, codes, ramping = staircase()
    vout = output(time, codes)
    garbled = vout.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        ramp_figures(time, garbled, ramping, codes, HIGH)
    with pytest.raises(MeasureError):
        ramp_figures(time, vout[:-1], ramping, codes, HIGH)
    with pytest.raises(MeasureError):
        ramp_figures(time[time < UP + 20 * PERIOD], vout[time < UP + 20 * PERIOD],
                     ramping[time < UP + 20 * PERIOD], codes[time < UP + 20 * PERIOD], HIGH)
    with pytest.raises(MeasureError):
        ramp(tmp_path)
    (tmp_path / "ramp.txt").write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(MeasureError):
        ramp(tmp_path)


def enable_columns(codes):
    """Enables s0 to s18 of each code, as the logic decodes it."""
    columns = np.zeros((len(codes), len(trim.SOURCE_UNITS)))
    for k in range(15):
        columns[:, k] = codes // 16 > k
    for k in range(15, 19):
        columns[:, k] = (codes.astype(int) >> (18 - k)) & 1
    return columns * HIGH


def test_enables_give_the_applied_code():
    codes = np.array([0, 1, 8, 15, 16, 17, 100, 127, 128, 143, 144, 200, 255], dtype=float)
    assert list(applied_codes(enable_columns(codes), HIGH)) == list(codes)
    # one binary enable swapped for its neighbour reads a different code
    swapped = enable_columns(codes)[:, [*range(15), 16, 15, 17, 18]]
    assert list(applied_codes(swapped, HIGH)) != list(codes)
    with pytest.raises(MeasureError):
        applied_codes(enable_columns(codes)[:, :18], HIGH)


def write_table(folder, gain=1.0):
    """ramp.txt as the bench writes it, every fifth point of the staircase through the buffer."""
    time, codes, ramping = staircase()
    vout = output(time, codes, gain)
    time, codes, ramping, vout = time[::5], codes[::5], ramping[::5], vout[::5]
    columns = [time, vout, time, ramping] + [part for column in enable_columns(codes).T for part in (time, column)]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "ramp.txt", np.column_stack(columns))


def test_the_bench_table_is_read(tmp_path):
    write_table(tmp_path, gain=1.01)
    found = ramp(tmp_path)
    assert found["slope_error_pct"] == pytest.approx(1.0, abs=0.2)
    assert found["codes_up"] == 32


def test_the_ramp_curve_is_drawn_at_the_corners_run(tmp_path):
    for where in ("tt", "slow"):
        write_table(tmp_path / "run" / "spec" / "ramp" / where)
    (tmp_path / "run" / "spec" / "values.csv").write_text(",".join(datasheet.VALUE_COLUMNS) + "\n")
    path = tmp_path / "ramp.png"
    assert datasheet.draw_ramp(datasheet.Run(tmp_path / "run"), {}, path) == ["ramp tt", "ramp slow"]
    assert path.stat().st_size > 0
    # a run without tt is refused
    (tmp_path / "run" / "spec" / "ramp" / "tt" / "ramp.txt").rename(tmp_path / "moved.txt")
    (tmp_path / "run" / "spec" / "ramp" / "tt").rmdir()
    with pytest.raises(MeasureError):
        datasheet.draw_ramp(datasheet.Run(tmp_path / "run"), {}, path)
