from pathlib import Path

import numpy as np
import pytest

from analysis import datasheet
from analysis.measure import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "values.csv"
ROWS = {row.name: row for row in datasheet.read_config()[0]}


def make_run(tmp_path, lines=None, points=(), extracted=()):
    """A run folder holding values.csv (the case file's lines unless given) and empty point folders."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    text = CASE.read_text() if lines is None else "\n".join(lines) + "\n"
    (spec / "values.csv").write_text(text)
    for bench, folder in points:
        (spec / bench / folder).mkdir(parents=True)
        header = "".join(f"* {cell}, extracted by Magic\n" for cell in extracted)
        (spec / bench / folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}")
    return tmp_path / "run"


def case_lines():
    header, *lines = CASE.read_text().splitlines()
    return header, lines


def test_worst_is_the_least_margin_in_either_order(tmp_path):
    header, lines = case_lines()
    for name, order in (("forward", lines), ("backward", lines[::-1])):
        values = datasheet.read_values(make_run(tmp_path / name, [header, *order]) / "spec" / "values.csv")
        assert datasheet.worst(ROWS["inl"], values).where == "slow sample 4"
        # both limits: the value nearer its own limit, of either sign
        assert datasheet.worst(ROWS["offset"], values).where == "slow sample 10"
        # a lower limit: the smallest
        assert datasheet.worst(ROWS["buffer_pm"], values).where == "fast"
        assert datasheet.worst(ROWS["gain_error"], values) is None


def test_typical_is_nominal_tt_or_the_median_of_the_tt_samples():
    values = datasheet.read_values(CASE)
    assert datasheet.typical(ROWS["buffer_pm"], values) == (pytest.approx(81.7956), "tt")
    assert datasheet.typical(ROWS["inl"], values) == (pytest.approx(0.202141), "median of 3 tt samples")
    assert datasheet.typical(ROWS["gain_reference_offset"], values) is None


def test_the_typical_curve_is_drawn_at_tt_or_at_the_median_sample(tmp_path):
    run = datasheet.Run(make_run(tmp_path, points=[("linearity", "tt_sample_1"), ("buffer_loop", "tt")]))
    assert run.typical_point(ROWS["inl"]) == "tt sample 1"
    assert run.typical_point(ROWS["buffer_pm"]) == "tt"
    assert run.point_folder("linearity", "tt sample 1").name == "tt_sample_1"
    with pytest.raises(MeasureError):
        run.typical_point(ROWS["trim_steps"])
    with pytest.raises(MeasureError):
        run.point_folder("linearity", "slow sample 4")


def test_source_comes_from_the_cells_of_the_run(tmp_path):
    run = datasheet.Run(make_run(tmp_path, points=[("linearity", "slow_sample_4")], extracted=["source_array"]))
    assert run.source(ROWS["inl"], "slow sample 4") == "extracted array"
    assert run.source(ROWS["logic_bench"], "tt") == "RTL"
    assert run.source(ROWS["flow_hold_slack"], "tt") == "routed layout"
    plain = datasheet.Run(make_run(tmp_path / "plain", points=[("settling", "slow")]))
    assert plain.source(ROWS["settling"], "slow") == "schematic"
    with pytest.raises(MeasureError):
        plain.source(ROWS["settling"], "fast")


def test_rows_without_a_figure_are_missing_and_never_met(tmp_path):
    run = datasheet.Run(make_run(tmp_path, points=[("linearity", "slow_sample_4"), ("settling", "slow"), ("buffer_loop", "fast"),
                                                     ("linearity", "slow_sample_10"), ("gain", "tt_vref_0.636")]))
    lines = {line[0]: line for line in datasheet.characteristics(run, list(ROWS.values()))}
    assert lines["inl"][-1] == "met"
    assert lines["inl_stretch"][-1] == "missing (stretch)"
    assert lines["settling"][-1] == "unmet"
    assert lines["settling"][6:8] == ["2.5", "slow"]
    assert lines["gain_error"][-1] == "missing"
    assert lines["model_inl"][-1] == "missing"
    assert lines["gain_error"][5:9] == ["", "", "", ""]
    assert lines["inl"][5] == "0.2021 (median)"


def test_a_report_that_disagrees_fails_the_row(tmp_path):
    folder = make_run(tmp_path, points=[("buffer_loop", "fast")])
    report = '{"figures": {"spec.buffer_pm": 79.0311}, "checks": {"spec": {"items": [{"name": "buffer_pm", "status": "fail"}]}}}'
    (folder / "report.json").write_text(report)
    run = datasheet.Run(folder)
    assert datasheet.status(ROWS["buffer_pm"], run, datasheet.worst(ROWS["buffer_pm"], run.values)) == "unmet"
    (folder / "report.json").write_text(report.replace("79.0311", "83.8655"))
    with pytest.raises(MeasureError):
        datasheet.characteristics(datasheet.Run(folder), [ROWS["buffer_pm"]])
    (folder / "report.json").write_text(report[:40])
    with pytest.raises(MeasureError):
        datasheet.Run(folder)


def test_a_missing_run_or_values_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.Run(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError):
        datasheet.Run(tmp_path / "empty")


@pytest.mark.parametrize("garbled", [
    "row;where;value;unit;netlist\ninl;tt;0.2;LSB;schematic",
    "row,where,value,unit,netlist\ninl,tt,0.2x,LSB,schematic",
    "row,where,value,unit,netlist\ninl,tt,nan,LSB,schematic",
    "row,where,value,unit,netlist\ninl,tt,0.2,LSB",
    "row,where,value,unit,netlist\n,tt,0.2,LSB,schematic",
    "",
])
def test_a_garbled_values_file_fails(tmp_path, garbled):
    path = tmp_path / "values.csv"
    path.write_text(garbled)
    with pytest.raises(MeasureError):
        datasheet.read_values(path)


def test_model_inl_is_read_by_its_column_names(tmp_path):
    path = tmp_path / "inl.txt"
    path.write_text("# code transistor_inl_lsb model_inl_lsb\n0 0.1 0.2\n1 -0.1 -0.3\n")
    codes, transistors, model = datasheet.read_model_inl(path)
    assert np.allclose(codes, [0, 1]) and np.allclose(transistors, [0.1, -0.1]) and np.allclose(model, [0.2, -0.3])
    path.write_text("# code model_inl_lsb transistor_inl_lsb\n0 0.1 0.2\n1 -0.1 -0.3\n")
    with pytest.raises(MeasureError):
        datasheet.read_model_inl(path)
    with pytest.raises(MeasureError):
        datasheet.read_model_inl(tmp_path / "absent.txt")


def test_the_table_names_its_run_and_lists_every_row(tmp_path):
    folder = make_run(tmp_path, ["row,where,value,unit,netlist", "buffer_pm,tt,81.7956,deg,schematic"], points=[("buffer_loop", "tt")])
    path = tmp_path / "characteristics.rst"
    datasheet.write_characteristics(datasheet.Run(folder), list(ROWS.values()), [], path, "the sign-off run in build/run")
    text = path.read_text()
    assert text.startswith(".. Generated by analysis/datasheet.py from the sign-off run in build/run.")
    assert all(f"``{name}``" in text for name in ROWS)
    assert text.count("missing") == len(ROWS) - 1 + text.count("as missing")


def first_order(frequency):
    """vout/vdd rising 20 dB a decade from -80 dB at 1 kHz: 60 dB down at 10 kHz, 20 dB down at 1 MHz."""
    return -80 + 20 * np.log10(frequency / 1e3)


def write_rejection(path, frequency, gain_db=None):
    gain_db = first_order(frequency) if gain_db is None else gain_db
    path.write_text("".join(f" {f:.6e}\t{g:.6e}\n" for f, g in zip(frequency, gain_db)))


def test_rejection_is_read_in_db_down_between_points(tmp_path):
    path = tmp_path / "supply_rejection.txt"
    write_rejection(path, np.array([1e3, 1e5, 1e7]))
    frequency, gain_db = datasheet.read_rejection(path)
    assert datasheet.rejection_db(frequency, gain_db, 1e4) == pytest.approx(60.0, abs=0.01)
    assert datasheet.rejection_db(frequency, gain_db, 1e6) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(MeasureError):
        datasheet.rejection_db(frequency, gain_db, 2e7)


@pytest.mark.parametrize("garbled", [
    " 1e3\t-80\t0\n 1e4\t-60\t0\n",
    " 1e3\t-80\n 1e4\tnan\n",
    " 1e4\t-60\n 1e3\t-80\n",
    " 1e3\t-80\n",
    "frequency vdb\n 1e3\t-80\n 1e4\t-60\n",
    "",
])
def test_a_garbled_rejection_curve_fails(tmp_path, garbled):
    path = tmp_path / "supply_rejection.txt"
    path.write_text(garbled)
    with pytest.raises(MeasureError):
        datasheet.read_rejection(path)
    with pytest.raises(MeasureError):
        datasheet.read_rejection(tmp_path / "absent.txt")


def rejection_run(tmp_path, figure_10k=60.0, corners=datasheet.REJECTION_CORNERS):
    lines = ["row,where,value,unit,netlist"] + [f"supply_rejection_10k,{where},{figure_10k},dB,schematic" for where in corners]
    folder = make_run(tmp_path, lines, points=[("supply_rejection", where) for where in corners])
    for where in corners:
        write_rejection(folder / "spec" / "supply_rejection" / where / "supply_rejection.txt", np.logspace(3, 7, 41))
    return datasheet.Run(folder)


def test_the_rejection_curve_is_drawn_at_the_three_corners(tmp_path):
    path = tmp_path / "supply_rejection.png"
    assert datasheet.draw_supply_rejection(rejection_run(tmp_path), ROWS, path) == [
        "supply_rejection tt", "supply_rejection slow", "supply_rejection fast"]
    assert path.stat().st_size > 0


def test_a_curve_that_disagrees_with_its_figure_or_a_missing_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.draw_supply_rejection(rejection_run(tmp_path / "sign", figure_10k=-60.0), ROWS, tmp_path / "a.png")
    with pytest.raises(MeasureError):
        datasheet.draw_supply_rejection(rejection_run(tmp_path / "half", figure_10k=30.0), ROWS, tmp_path / "b.png")
    with pytest.raises(MeasureError):
        datasheet.draw_supply_rejection(rejection_run(tmp_path / "short", corners=("tt", "fast")), ROWS, tmp_path / "c.png")
