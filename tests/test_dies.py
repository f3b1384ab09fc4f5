import dataclasses
import json

import numpy as np
import pytest

from analysis.measure import MeasureError
from model import dies, trim

SPREADS = {
    "unit": {"sigma": 0.017, "mean_amps": 195.3e-9},
    "resistor": {"sigma": 0.0018, "mean_ohms": 6000.0},
    "buffer": {"offset_mean_v": -0.4e-3, "offset_sigma_v": 3.5e-3, "gain_mean": 2.0, "gain_sigma": 7e-4},
}
QUIET = dies.Spreads(unit_sigma=0.0, resistor_sigma=0.0, resistor_ohms=6000.0, offset_mean_v=0.0,
                     offset_sigma_v=0.0, buffer_gain_error=0.0)


def written(tmp_path, text):
    path = tmp_path / "spreads.json"
    path.write_text(text)
    return path


def test_spreads_are_read(tmp_path):
    found = dies.read_spreads(written(tmp_path, json.dumps(SPREADS)))
    assert found.unit_sigma == pytest.approx(0.017)
    assert found.offset_sigma_v == pytest.approx(3.5e-3)
    assert found.buffer_gain_error == pytest.approx(0.0)


def test_a_missing_or_garbled_spreads_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        dies.read_spreads(tmp_path / "absent.json")
    with pytest.raises(MeasureError):
        dies.read_spreads(written(tmp_path, '{"unit": {"sigma": 0.017'))
    missing = json.loads(json.dumps(SPREADS))
    del missing["buffer"]["offset_sigma_v"]
    with pytest.raises(MeasureError):
        dies.read_spreads(written(tmp_path, json.dumps(missing)))
    for value in ("nan", "-0.01", '"wide"'):
        garbled = json.dumps(SPREADS).replace('"sigma": 0.017', f'"sigma": {value}')
        with pytest.raises(MeasureError):
            dies.read_spreads(written(tmp_path, garbled))


def test_zero_spreads_give_an_ideal_die():
    results = dies.simulate(QUIET, dies=3)
    assert np.all(results["inl_lsb"] < 1e-9)
    assert np.all(results["dnl_lsb"] < 1e-9)
    assert np.all(np.abs(results["offset_mv"]) < 1e-6)
    assert np.all(np.abs(results["gain_error_pct"]) <= 100 * trim.STEP / 2)
    assert np.all(results["trim_code"] == trim.NOMINAL_CODE)


def test_source_error_falls_with_the_square_root_of_its_units():
    spreads = dataclasses.replace(QUIET, unit_sigma=0.02)
    generator = np.random.default_rng(5)
    errors = np.array([dies.source_errors(dies.draw(spreads, generator).units) for _ in range(2000)])
    expected = 0.02 / np.sqrt(np.array(trim.SOURCE_UNITS))
    assert np.allclose(errors.std(axis=0), expected, rtol=0.15)
    assert np.allclose(errors.mean(axis=0), 0.0, atol=0.003)


def test_the_trim_corrects_the_unit_current():
    # every source unit 1 % high: the readings show it, and two steps down bring it back
    die = dies.draw(QUIET, np.random.default_rng(1))
    die.units[:] = 0.01
    found = dies.figures(die, QUIET)
    assert found["trim_code"] == trim.NOMINAL_CODE - 2
    assert found["gain_error_pct"] == pytest.approx((1.01 * 0.99 - 1) * 100, abs=1e-6)
    assert found["inl_lsb"] < 1e-9


def test_the_trim_cannot_see_the_load_or_the_divider():
    die = dies.draw(QUIET, np.random.default_rng(1))
    die.load *= 1.004
    found = dies.figures(die, QUIET)
    assert found["trim_code"] == trim.NOMINAL_CODE
    assert found["gain_error_pct"] == pytest.approx(0.4, abs=1e-6)

    die = dies.draw(QUIET, np.random.default_rng(1))
    die.bottom *= 1.004
    found = dies.figures(die, QUIET)
    assert found["trim_code"] == trim.NOMINAL_CODE
    assert found["gain_error_pct"] == pytest.approx((0.5 / 1.004 - 0.5) * 100, abs=1e-6)


def test_offset_is_the_buffer_offset():
    spreads = dataclasses.replace(QUIET, offset_mean_v=-3e-3)
    found = dies.figures(dies.draw(spreads, np.random.default_rng(1)), spreads)
    assert found["offset_mv"] == pytest.approx(-3.0, abs=1e-6)


def test_statistics_keep_the_sign_of_the_worst_and_count_failures():
    values = np.array([0.1, -0.6, 0.3, np.nan])
    found = dies.statistics(values, -0.5, 0.5)
    assert found["worst"] == pytest.approx(-0.6)
    assert found["outside"] == 2
    assert dies.statistics(-values, -0.5, 0.5)["worst"] == pytest.approx(0.6)
    assert dies.statistics(np.array([0.2, 0.4]), None, 0.3)["outside"] == 1
    with pytest.raises(MeasureError):
        dies.statistics(np.array([np.nan, np.nan]))
