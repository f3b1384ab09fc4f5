import json

import numpy as np
import pytest

from analysis import blocks
from analysis.measure import MeasureError

SOLVED = "Doing analysis at TEMP = 27.000000\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n"


def operating_point(path, values):
    path.write_text(" ".join(f"{value:.10e} {value:.10e}" for value in values) + "\n")


def unit_run(folder, currents):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(SOLVED)
    operating_point(folder / "unit_cell.txt", currents)
    return folder


def resistor_run(folder, ohms):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(SOLVED)
    operating_point(folder / "resistor_unit.txt", -blocks.UNIT_VOLTS / np.asarray(ohms))
    return folder


def buffer_run(folder, gain, offset):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(SOLVED * 2)
    for name, level in zip(("buffer_low.txt", "buffer_high.txt"), blocks.BUFFER_LEVELS_V):
        out = gain * level + offset
        operating_point(folder / name, [level, out / 2, out])
    return folder


def spread_currents(error):
    return blocks.UNIT_AMPS * (1 + error * np.tile([1.0, -1.0], blocks.UNITS // 2))


def test_unit_spread_known_answer(tmp_path):
    figures = blocks.unit_cell(unit_run(tmp_path / "run", spread_currents(0.02)))
    # +-2 % alternating: the sample sigma is 2 % times sqrt(n / (n - 1))
    assert figures["spread_pct"] == pytest.approx(2.0 * np.sqrt(32 / 31), rel=1e-6)
    assert figures["mean_na"] == pytest.approx(195.3, rel=1e-6)


def test_buffer_line_known_answer_in_both_signs(tmp_path):
    gain, offset = blocks.buffer_line(buffer_run(tmp_path / "low", 1.999, -4e-3))
    assert gain == pytest.approx(1.999, rel=1e-9)
    assert offset == pytest.approx(-4e-3, abs=1e-9)
    assert blocks.buffer_line(buffer_run(tmp_path / "high", 2.0, 3e-3))[1] == pytest.approx(3e-3, abs=1e-9)


def test_a_failed_operating_point_is_refused(tmp_path):
    folder = unit_run(tmp_path / "run", spread_currents(0.02))
    for note in ("Warning: source stepping failed\n", "Note: Transient op started\n"):
        (folder / "run.log").write_text(SOLVED + note)
        with pytest.raises(MeasureError):
            blocks.unit_cell(folder)
    (folder / "run.log").write_text(SOLVED * 2)
    with pytest.raises(MeasureError):
        blocks.unit_cell(folder)


def test_a_missing_or_garbled_run_is_refused(tmp_path):
    folder = unit_run(tmp_path / "run", spread_currents(0.02))
    (folder / "unit_cell.txt").write_text("1.8 nan 1.8 2e-7\n")
    with pytest.raises(MeasureError):
        blocks.unit_cell(folder)
    (folder / "unit_cell.txt").unlink()
    with pytest.raises(MeasureError):
        blocks.unit_cell(folder)
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError):
        blocks.unit_cell(folder)
    with pytest.raises(MeasureError):
        blocks.unit_cell(unit_run(tmp_path / "far", spread_currents(0.5)))
    with pytest.raises(MeasureError):
        blocks.buffer_line(buffer_run(tmp_path / "rail", 2.0, 0.2))


def test_collect_pools_every_sample(tmp_path):
    for seed, error in ((1, 0.01), (2, 0.03)):
        unit_run(tmp_path / f"spec/unit_cell/tt_sample_{seed}", spread_currents(error))
        resistor_run(tmp_path / f"spec/resistor_unit/tt_sample_{seed}", np.full(32, 6000.0) * (1 + error / 10))
        buffer_run(tmp_path / f"spec/buffer_offset/tt_sample_{seed}", 2.0, (-1) ** seed * 2e-3)
    found = blocks.collect(tmp_path)
    assert found["unit"]["sigma"] == pytest.approx(np.sqrt((0.01**2 + 0.03**2) / 2 * 64 / 63), rel=1e-6)
    assert found["unit"]["seeds"] == 2 and found["unit"]["draws"] == 64
    assert found["resistor"]["mean_ohms"] == pytest.approx(6012.0, rel=1e-9)
    assert found["buffer"]["offset_mean_v"] == pytest.approx(0.0, abs=1e-12)
    assert found["buffer"]["offset_sigma_v"] == pytest.approx(2e-3 * np.sqrt(2), rel=1e-6)
    json.dumps(found)

    (tmp_path / "spec/buffer_offset/tt_sample_2/buffer_high.txt").unlink()
    with pytest.raises(MeasureError):
        blocks.collect(tmp_path)


def test_collect_needs_two_samples(tmp_path):
    unit_run(tmp_path / "spec/unit_cell/tt_sample_1", spread_currents(0.01))
    with pytest.raises(MeasureError):
        blocks.collect(tmp_path)
