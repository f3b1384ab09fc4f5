import numpy as np
import pytest

from benches import gain
from benches.session import Session, SpiceError, errors
from analysis.measure import MeasureError
from analysis.post import FIT_FIRST, LSB_OUT, held_levels

DIE = """* one drawn resistor
.option seed={seed}
.param drawn={{agauss(1000, 100, 1)}} unused=1
vsupply supply 0 1
rdrawn supply 0 {{drawn}}
btemperature temperature 0 v = temper
.end
"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    # libngspice is loaded once for each process, so the tests share one session
    session = Session(tmp_path_factory.mktemp("spice") / "session.log")
    yield session
    session.close()


def operating_point(spice):
    spice.command("op")
    lines = spice.command("print i(vsupply) v(temperature)")
    values = {line.split()[1]: float(line.split()[-1]) for line in lines if "=" in line}
    return -values["i(vsupply)"], values["v(temperature)"]


def test_errors_void_a_run():
    lines = ["stdout Circuit: * gain", "stderr Error: unknown subckt: xdut", "stderr doAnalyses: TRAN:  Timestep too small",
             "stdout run simulation(s) aborted", "stdout Reference value :  0.00000e+00"]
    assert errors(lines) == lines[1:4]


def test_one_die_across_reset_while_the_temperature_moves(spice, tmp_path):
    deck = tmp_path / "die.sp"
    deck.write_text(DIE.format(seed=5))
    spice.command(f"source {deck}")
    first, temperature = operating_point(spice)
    assert temperature == pytest.approx(27)
    spice.command("alterparam unused=2")
    spice.command("reset")
    spice.command("option temp=-40")
    again, temperature = operating_point(spice)
    assert temperature == pytest.approx(-40)
    assert again == pytest.approx(first, rel=1e-12)

    # another seed draws another die, so the test above is not met by a nominal resistor
    deck.write_text(DIE.format(seed=6))
    spice.command(f"source {deck}")
    other, _ = operating_point(spice)
    assert abs(other / first - 1) > 1e-4


def test_a_missing_deck_fails(spice, tmp_path):
    with pytest.raises(SpiceError):
        spice.command(f"source {tmp_path}/missing.sp")


def test_staircase_holds_each_value():
    points = gain.staircase([3, 2, 1], [1.0, 0.5])
    edge = gain.EDGE_NS / 1e3
    assert points == [(0.0, 3), (1.0, 3), (1.0 + edge, 2), (1.5, 2), (1.5 + edge, 1)]


def test_pwl_times_follow_the_scale():
    assert gain.pwl("vcode", "code", [(0.0, 255), (0.6, 255)], "unit") == "vcode code 0 pwl {0*unit} 255 {0.6*unit} 255"


def test_conditions_must_be_those_asked_for():
    levels = np.array([[1e-6, -40.0, 1.62], [2e-6, -40.0, 1.62]])
    assert gain.phase_conditions(levels, 1.62, -40, "sweep") == (pytest.approx(1.62), pytest.approx(-40))
    with pytest.raises(MeasureError):
        gain.phase_conditions(levels, 1.62, 27, "sweep")
    with pytest.raises(MeasureError):
        gain.phase_conditions(levels, 1.80, -40, "sweep")


def test_held_levels_from_a_first_step():
    # columns time, step, time, value: steps 0 to 3, two samples each, the value ten times the step plus the sample
    rows = [[t, step, t, 10 * step + sample] for t, (step, sample) in enumerate((s, k) for s in range(4) for k in range(2))]
    codes, levels = held_levels(np.array(rows, dtype=float), 4, first=2)
    assert list(codes) == [2, 3]
    assert list(levels[:, 0]) == [21, 31]
    with pytest.raises(MeasureError):
        held_levels(np.array(rows, dtype=float)[:4], 4, first=2)


def test_gain_error_is_the_slope_from_code_16_up():
    codes = np.arange(256, dtype=float)
    high = 1.004 * LSB_OUT * codes + 5e-3
    # a shortfall under code 16 must not move the figure
    high[:FIT_FIRST] += 20e-3 * np.exp(-codes[:FIT_FIRST] / 4)
    assert gain.gain_error(codes, high) == pytest.approx(0.4, abs=1e-9)
    assert gain.gain_error(codes[FIT_FIRST:], high[FIT_FIRST:]) == pytest.approx(0.4, abs=1e-9)
    assert gain.gain_error(codes, 0.996 * LSB_OUT * codes) == pytest.approx(-0.4, abs=1e-9)
    with pytest.raises(MeasureError):
        gain.gain_error(np.delete(codes, 100), np.delete(high, 100))
    with pytest.raises(MeasureError):
        gain.gain_error(codes, np.where(codes == 200, np.nan, high))


def test_reading_sources_take_a_second_drive_and_pin_reference():
    plain = gain.reading_sources()
    assert "btest3 test_drive3 0 v = abs(v(index) - 3) < 0.5 ? v(reading) : 0\n" in plain
    assert "vitest itest 0 pwl " in plain
    both = gain.reading_sources(also=lambda k: f"v(extra{k})", pin_reference="base")
    assert "btest3 test_drive3 0 v = (abs(v(index) - 3) < 0.5 ? v(reading) : 0) + (v(extra3))\n" in both
    assert "vitest itest base pwl " in both
