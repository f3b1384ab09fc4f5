"""Datasheet curves and table of electrical characteristics of krisetdac, drawn from one sign-off run.

Run as `python3 -m analysis.datasheet RUN [--doc DOC] [--curve NAME.png]`, RUN being a folder that `signoff run`
or `signoff sim --out` left (it holds spec/values.csv and spec/BENCH/POINT/)."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import trim  # noqa: E402

from . import measure, post  # noqa: E402
from .measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "krisetdac.toml"
DPI = 80
LARGEST_PNG = 100_000
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BENCH_SOURCES = {"logic": "RTL", "flow": "routed layout"}
MODEL_COLUMNS = ["code", "transistor_inl_lsb", "model_inl_lsb"]
TT_SAMPLE = re.compile(r"tt sample \d+")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, as signoff takes it."""
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0.0)


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float


# configuration

def _toml(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not valid TOML: {error}") from None


def read_config(path=CONFIG):
    """(rows, corners): the locked rows first, then the project's own."""
    project = _toml(path)
    locked = _toml(ROOT / project["include"]) if "include" in project else {}
    rows = []
    for table, is_locked in ((locked, True), (project, False)):
        for entry in table.get("spec", []):
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), entry.get("stretch", False), is_locked))
    return rows, locked.get("corner", []) + project.get("corner", [])


# the run folder

def read_values(path):
    """The rows of a values.csv that signoff wrote, each checked."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise MeasureError(f"{path} does not begin with the header {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
            raise MeasureError(f"{path}, line {number}: expected {len(VALUE_COLUMNS)} fields with a row and a place")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: the value is not finite")
        values.append(Value(fields[0], fields[1], value))
    return values


def worst(row, values):
    """The row's value with the least margin to its limits, the first one on a tie; None if it has none."""
    found = [value for value in values if value.row == row.name]
    return min(found, key=lambda value: row.margin(value.value)) if found else None


def typical(row, values):
    """(figure, words): the row's value at tt with no mismatch, else the median of its tt samples; None if neither."""
    found = [value for value in values if value.row == row.name]
    nominal = [value.value for value in found if value.where == "tt"]
    if nominal:
        return nominal[0], "tt"
    samples = [value.value for value in found if TT_SAMPLE.fullmatch(value.where)]
    if samples:
        return statistics.median(samples), f"median of {len(samples)} tt samples"
    return None


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasureError(f"the run folder {self.folder} does not exist")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.report = self._read_report()

    def _read_report(self):
        path = self.folder / "report.json"
        if not path.exists():
            return None
        try:
            report = json.loads(path.read_text())
            return {item["name"]: item for item in report["checks"]["spec"]["items"]} | {"": report["figures"]}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise MeasureError(f"{path} is not a signoff report: {error}") from None

    def has_bench(self, bench):
        return (self.folder / "spec" / bench).is_dir()

    def point_folder(self, bench, where):
        """The run folder of one point, as signoff names it; a statistic over samples gives its first sample."""
        corner, statistic, _ = where.partition(",")
        base = self.folder / "spec" / bench
        if statistic:
            found = sorted(base.glob(re.sub(r"[^\w.+-]", "_", corner) + "_sample_*"))
            if found:
                return found[0]
        folder = base / re.sub(r"[^\w.+-]", "_", where)
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing")
        return folder

    def typical_point(self, row):
        """Where to draw the typical curve: tt with no mismatch if the run has it, else the tt sample with the median figure."""
        if (self.folder / "spec" / row.bench / "tt").is_dir():
            return "tt"
        samples = sorted((value.value, value.where) for value in self.values if value.row == row.name and TT_SAMPLE.fullmatch(value.where))
        if not samples:
            raise MeasureError(f"{self.folder} holds no {row.bench} run at tt")
        return samples[(len(samples) - 1) // 2][1]

    def source(self, row, where):
        """What the figure was simulated on, read from the cells that its run was given."""
        if row.bench in BENCH_SOURCES:
            return BENCH_SOURCES[row.bench]
        netlist = self.point_folder(row.bench, where) / "cells.spice"
        if not netlist.is_file():
            raise MeasureError(f"{netlist} is missing")
        extracted = re.findall(r"(?m)^\* (\w+), extracted by", netlist.read_text())
        if not extracted:
            return "schematic"
        return "extracted " + ", ".join("array" if name == "source_array" else name for name in extracted)


# curves

def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        print(f"warning: {path} is {path.stat().st_size // 1000} kB, more than {LARGEST_PNG // 1000} kB", file=sys.stderr)


def _linearity(folder):
    codes, levels = post.held_levels(post.read_table(folder / "linearity.txt", 6), post.CODES)
    return codes, levels[:, 0], levels[:, 1]


def draw_transfer(run, rows, path):
    row = rows["inl"]
    typical_at = run.typical_point(row)
    found = worst(row, run.values)
    points = [typical_at] + ([found.where] if found and found.where != typical_at else [])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.6), sharex=True, height_ratios=[2, 1, 1])
    codes, load, vout = _linearity(run.point_folder("linearity", typical_at))
    top.plot(codes, vout * 1e3, label="vout")
    top.plot(codes, 2 * load * 1e3, "--", label="2 x load node")
    top.set_ylabel("output (mV)")
    top.set_title(f"Transfer curve (linearity, {typical_at})")
    names = {typical_at: typical_at + ", median inl at tt" * (typical_at != "tt")}
    if found:
        names[found.where] = f"{found.where}, worst inl"
    top.legend(loc="upper left")
    for index, where in enumerate(points):
        codes, load, _ = _linearity(run.point_folder("linearity", where))
        static = measure.linearity(codes, load)
        middle.plot(codes, static["inl"], color=f"C{index}", linewidth=1, label=names[where])
        bottom.step(codes[1:], static["dnl"], where="pre", color=f"C{index}", linewidth=1, label=names[where])
    middle.set_ylabel("INL (LSB)")
    middle.set_title("INL and DNL at the load node, best fit" + " (the run holds no inl figure)" * (found is None))
    middle.legend(loc="upper left", fontsize="small")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    _save(figure, path)
    return [f"linearity {where}" for where in points]


def draw_settling(run, rows, path):
    where = run.typical_point(rows["settling"])
    folder = run.point_folder("settling", where)
    data = post.read_table(folder / "settling.txt", 2 * (2 + len(trim.SOURCE_UNITS) + 4))
    time, vout = data[:, 0], data[:, 1]
    figures = post.settling(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    top.plot(time * 1e6, vout)
    top.set_ylabel("vout (V)")
    top.set_xlabel("time (us)")
    top.set_title(f"Code 16 to 255 and back into 20 pF (settling, {where})")
    for start, end, name, label in ((post.STEP_UP_S, post.STEP_DOWN_S, "settle_us", "16 to 255"),
                                    (post.STEP_DOWN_S, post.SETTLING_END_S, "settle_fall_us", "255 to 16")):
        window = (time >= start - 100e-9) & (time <= end)
        error = (vout[window] - vout[window][-1]) / post.LSB_OUT
        bottom.plot((time[window] - start) * 1e6, error, label=f"{label}, settled in {figures[name]:.2f} us")
    for level in (-0.5, 0.5):
        bottom.axhline(level, color="grey", linestyle=":")
    bottom.set_ylim(-4, 4)
    bottom.set_xlim(-0.1, 2.0)
    bottom.set_ylabel("from final (LSB)")
    bottom.set_xlabel("time after the code step (us)")
    bottom.legend(loc="upper right", fontsize="small")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(figure, path)
    return [f"settling {where}"]


def _phase(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def draw_loops(run, rows, path):
    buffer_at = run.typical_point(rows["buffer_pm"])
    bias_at = run.typical_point(rows["bias_pm"])
    buffer_folder = run.point_folder("buffer_loop", buffer_at)
    bias_folder = run.point_folder("bias_loop", bias_at)
    curves = [(0, f"code {code}", buffer_folder / f"buffer_v{code}.txt", buffer_folder / f"buffer_i{code}.txt") for code in (16, 255)]
    curves.append((1, "code 16", bias_folder / "bias_v.txt", bias_folder / "bias_i.txt"))
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 5.4), sharex="col")
    for column, label, voltages, currents in curves:
        frequency, gain = post.loop_response(voltages, currents)
        margin, crossover = measure.phase_margin(frequency, gain)
        text = f"{label}, PM {margin:.0f} deg at {crossover / 1e6:.2g} MHz"
        axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=text)
        axes[1, column].semilogx(frequency, _phase(gain), label=text)
    axes[0, 0].set_title(f"Output buffer (buffer_loop, {buffer_at})")
    axes[0, 1].set_title(f"Reference loop (bias_loop, {bias_at})")
    for column in (0, 1):
        axes[0, column].axhline(0, color="grey", linestyle=":")
        axes[1, column].axhline(-180, color="grey", linestyle=":")
        axes[1, column].set_ylim(-360, 30)
        axes[1, column].set_yticks(range(-360, 1, 90))
        axes[0, column].set_ylabel("loop gain (dB)")
        axes[1, column].set_ylabel("phase (deg)")
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[1, column].legend(loc="lower left", fontsize="small")
        for row in (0, 1):
            axes[row, column].grid(alpha=0.3)
    _save(figure, path)
    return [f"buffer_loop {buffer_at}", f"bias_loop {bias_at}"]


def draw_startup(run, rows, path):
    where = run.typical_point(rows["startup"])
    folder = run.point_folder("startup", where)
    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.6), sharey=True)
    for side, (name, ramp) in zip(axes, post.RAMPS_S.items()):
        data = post.read_table(folder / f"startup_{name}.txt", 10)
        scale, unit = (1e6, "us") if ramp < 1e-4 else (1e3, "ms")
        time = data[:, 0] * scale
        side.plot(time, data[:, 7], label="ready")
        side.plot(time, data[:, 1], label="ladder (ref)")
        side.plot(time, data[:, 5], label="vout, code 128")
        side.axvline(ramp * scale, color="grey", linestyle=":", label="supply at full")
        side.set_title(f"{ramp * scale:g} {unit} supply ramp (startup, {where})")
        side.set_xlabel(f"time ({unit})")
        side.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize="small")
    _save(figure, path)
    return [f"startup {where}"]


def draw_trim(run, rows, path):
    where = run.typical_point(rows["trim_steps"])
    codes, relative, error = post.trim_response(run.point_folder("trim_steps", where))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.plot(codes, (trim.scale(codes) - 1) * 100, color="grey", linestyle=":", label="0.5 % steps")
    top.plot(codes, (relative - 1) * 100, "o", markersize=4, label="simulated")
    top.set_ylabel("against code 16 (%)")
    top.set_title(f"Full-scale current at each trim code (trim_steps, {where})")
    top.legend(loc="upper left")
    bottom.bar(codes, error, width=0.6)
    bottom.axhline(0, color="grey", linewidth=0.8)
    bottom.set_title(f"Error from the 0.5 % steps, largest {np.max(np.abs(error)):.2g} % (limit {_number(rows['trim_steps'].max)} %)")
    bottom.set_ylabel("error (%)")
    bottom.set_xlabel("trim code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(figure, path)
    return [f"trim_steps {where}"]


def read_model_inl(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    header = path.read_text().partition("\n")[0].lstrip("#").split()
    if header != MODEL_COLUMNS:
        raise MeasureError(f"{path} does not begin with the columns {' '.join(MODEL_COLUMNS)}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != len(MODEL_COLUMNS) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} does not hold {len(MODEL_COLUMNS)} finite columns")
    return data[:, 0], data[:, 1], data[:, 2]


def draw_model(run, rows, path):
    row = rows["model_inl"]
    typical_at = run.typical_point(row)
    found = worst(row, run.values)
    points = [typical_at] + ([found.where] if found and found.where != typical_at else [])
    figure, axes = plt.subplots(len(points), 1, figsize=(6.4, 0.8 + 2.2 * len(points)), sharex=True, squeeze=False)
    for side, where in zip(axes[:, 0], points):
        codes, transistors, model = read_model_inl(run.point_folder("model", where) / "inl.txt")
        side.plot(codes, transistors, linewidth=0.8, label="transistors")
        side.plot(codes, model, linewidth=0.8, label="model")
        largest = measure.largest_difference(transistors, model)
        note = ", median at tt" * (where == typical_at != "tt") + ", largest inl_error_lsb" * bool(found and where == found.where)
        side.set_title(f"model, {where}{note}: {largest:.3f} LSB apart")
        side.set_ylabel("INL (LSB)")
        side.legend(loc="best", fontsize="small")
        side.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("code")
    _save(figure, path)
    return [f"model {where}" for where in points]


REJECTION_CORNERS = ("tt", "slow", "fast")
REJECTION_ROWS = {"supply_rejection_10k": 1e4, "supply_rejection_1m": 1e6}
REJECTION_AGREEMENT_DB = 0.05


def read_rejection(path):
    """(frequency, vout/vdd in dB) from the two columns that wrdata writes for vdb(vout) of an .ac run."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} does not hold two finite columns, frequency and dB")
    frequency, gain_db = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    return frequency, gain_db


def rejection_db(frequency, gain_db, at):
    """Rejection at one frequency in dB down, interpolated in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the curve's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return -float(np.interp(np.log10(at), np.log10(frequency), gain_db))


def draw_supply_rejection(run, rows, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for where in REJECTION_CORNERS:
        frequency, gain_db = read_rejection(run.point_folder("supply_rejection", where) / "supply_rejection.txt")
        read = {}
        for name, at in REJECTION_ROWS.items():
            read[name] = rejection_db(frequency, gain_db, at)
            # the curve must agree with the bench's own figure wherever the run holds it
            figures = [value.value for value in run.values if value.row == name and value.where == where]
            if figures and abs(figures[0] - read[name]) > REJECTION_AGREEMENT_DB:
                raise MeasureError(f"supply_rejection {where}: the curve gives {read[name]:.2f} dB for {name}, "
                                   f"the run {figures[0]:.2f} dB")
        label = f"{where}, {read['supply_rejection_10k']:.1f} dB down at 10 kHz, {read['supply_rejection_1m']:.1f} dB at 1 MHz"
        axes.semilogx(frequency, gain_db, label=label)
    for name, at in REJECTION_ROWS.items():
        axes.plot(at, -rows[name].min, "v", color="grey", markersize=7)
    axes.plot([], [], "v", color="grey", label="limits")
    axes.set_xlim(1e3, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / vdd (dB)")
    axes.set_title(f"Supply rejection at code 255 (supply_rejection, {', '.join(REJECTION_CORNERS)})")
    axes.legend(loc="upper left", fontsize="small")
    axes.grid(alpha=0.3, which="both")
    _save(figure, path)
    return [f"supply_rejection {where}" for where in REJECTION_CORNERS]


RAMP_CORNERS = ("tt", "slow", "fast")
RAMP_WINDOW_S = (4.5e-6, 12e-6)


def draw_ramp(run, rows, path):
    corners = [where for where in RAMP_CORNERS if (run.folder / "spec" / "ramp" / where).is_dir()]
    if "tt" not in corners:
        raise MeasureError(f"{run.folder} holds no ramp run at tt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, height_ratios=[3, 1])
    for index, where in enumerate(corners):
        folder = run.point_folder("ramp", where)
        data = post.read_table(folder / "ramp.txt", 2 * (2 + len(trim.SOURCE_UNITS)))
        figures = post.ramp(folder)
        time, vout, ramping = data[:, 0], data[:, 1], data[:, 3]
        shown = (time >= RAMP_WINDOW_S[0]) & (time <= RAMP_WINDOW_S[1])
        label = (f"{where}, slope {figures['slope_up_mv_us']:.2f} and {figures['slope_down_mv_us']:.2f} mV/us, "
                 f"backstep {figures['backstep_mv']:.2f} mV")
        top.plot(time[shown] * 1e6, vout[shown] * 1e3, color=f"C{index}", linewidth=1, label=label)
        bottom.plot(time[shown] * 1e6, ramping[shown] / ramping.max() + 1.2 * index, color=f"C{index}", linewidth=1)
    top.set_ylabel("vout (mV)")
    top.set_title(f"DVS ramp at ramp = 1, code 112 to 144 and back (ramp, {', '.join(corners)})")
    # headroom above the curves for the legend
    low, high = top.get_ylim()
    top.set_ylim(low, high + 0.45 * (high - low))
    top.legend(loc="upper center", fontsize="small")
    bottom.set_yticks([1.2 * index + 0.5 for index in range(len(corners))], corners)
    bottom.set_ylabel("ramping")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(figure, path)
    return [f"ramp {where}" for where in corners]


CURVES = {
    "transfer.png": ("linearity", draw_transfer),
    "settling.png": ("settling", draw_settling),
    "loop_gain.png": ("buffer_loop", draw_loops),
    "startup.png": ("startup", draw_startup),
    "trim_steps.png": ("trim_steps", draw_trim),
    "model_inl.png": ("model", draw_model),
    "supply_rejection.png": ("supply_rejection", draw_supply_rejection),
    "ramp.png": ("ramp", draw_ramp),
}


# table of characteristics

def _number(value):
    return "" if value is None else f"{value:.4g}"


def _text(words):
    return re.sub(r"([\\*`|_])", r"\\\1", words)


def status(row, run, found):
    if found is None:
        pending = (run.report or {}).get(row.name, {}).get("pending")
        word = "missing, pending" if pending else "missing"
    else:
        met = row.margin(found.value) >= 0
        reported = (run.report or {}).get(row.name)
        if reported and reported.get("status") == "fail":
            met = False
        word = "met" if met else "unmet"
    return word + " (stretch)" * row.stretch


def characteristics(run, rows):
    """[name, about, min, max, unit, typical, worst, where, source, status] for each row."""
    figures = (run.report or {}).get("", {})
    lines = []
    for row in rows:
        found = worst(row, run.values)
        if found and f"spec.{row.name}" in figures and not math.isclose(figures[f"spec.{row.name}"], found.value, rel_tol=1e-6, abs_tol=1e-12):
            raise MeasureError(f"the worst {row.name} in values.csv, {found.value:g}, is not the report's {figures[f'spec.{row.name}']:g}")
        usual = typical(row, run.values)
        shown = "" if usual is None else _number(usual[0]) + " (median)" * (usual[1] != "tt")
        lines.append([row.name, row.about, _number(row.min), _number(row.max), row.unit, shown,
                      _number(found.value if found else None), found.where if found else "",
                      run.source(row, found.where) if found else "", status(row, run, found)])
    return lines


HEADINGS = ["Row", "Description", "Min", "Max", "Unit", "Typical", "Worst", "Worst at", "Source", "Status"]
WIDTHS = "12 40 6 6 5 8 8 10 10 8"


def _list_table(title, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for number, fields in enumerate([HEADINGS, *lines]):
        for index, field in enumerate(fields):
            if number and index == 0:
                field = f"``{field}``"
            elif number:
                field = _text(field)
            text.append((("   * - " if index == 0 else "     - ") + field).rstrip())
    return text + [""]


def write_characteristics(run, rows, corners, path, shown_run):
    lines = characteristics(run, rows)
    locked = [line for line, row in zip(lines, rows) if row.locked]
    own = [line for line, row in zip(lines, rows) if not row.locked]
    corner_lines = [".. list-table:: Corners", "   :header-rows: 1", "",
                    "   * - Corner", "     - Process", "     - Supply (V)", "     - Temperature (C)", "     - Resistors and capacitors"]
    for corner in corners:
        corner_lines += [f"   * - {corner['name']}", f"     - {corner.get('process', '')}", f"     - {corner.get('vdd', ''):.2f}",
                         f"     - {corner.get('temp', '')}", f"     - {corner.get('res', 'typical')}"]
    text = [
        f".. Generated by analysis/datasheet.py from {shown_run}. Do not edit by hand.",
        "",
        "Electrical characteristics",
        "==========================",
        "",
        f"Every figure below was simulated in {shown_run}. The typical figure is the one at tt with",
        "no mismatch, or, for rows judged on mismatch samples only, the median of the tt samples. The worst figure is the",
        "one with the least margin to its limit over every corner and sample of the row, and it is given with the place",
        "where it fell. A row that has no figure in the run is shown as missing. The source says what was simulated:",
        "the whole DAC with its drawn blocks extracted from their layouts, a schematic, the logic's RTL, or its routed layout.",
        "",
        *corner_lines,
        "",
        "Specification",
        "-------------",
        "",
        *_list_table("Locked rows of the specification", locked),
        "Design targets",
        "--------------",
        "",
        "These rows are the project's own targets beside the specification.",
        "",
        *_list_table("The project's own rows", own),
    ]
    path.write_text("\n".join(text).rstrip() + "\n")
    return lines


def _shown(folder):
    folder = Path(folder).resolve()
    return f"the sign-off run in ``{folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}``"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a signoff run or of signoff sim --out")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="where the PNGs and characteristics.rst go")
    parser.add_argument("--name", help="the run's name in the table, for example the commit of a clean-clone run")
    parser.add_argument("--curve", action="append", choices=list(CURVES),
                        help="draw only this curve (repeatable), from a run that need not be whole, and leave the table alone")
    args = parser.parse_args(argv[1:])
    doc = Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    try:
        rows, corners = read_config()
        run = Run(args.run)
        if run.report is None:
            print(f"note: {run.folder} holds no report.json, so it is no whole signoff run", file=sys.stderr)
        named = {row.name: row for row in rows}
        if not args.curve:
            lines = write_characteristics(run, rows, corners, doc / "characteristics.rst",
                                         args.name or _shown(run.folder))
            print(f"{doc / 'characteristics.rst'}: {len(lines)} rows, {sum(line[-1].startswith('missing') for line in lines)} missing")
        for name, (bench, draw) in CURVES.items():
            if args.curve and name not in args.curve:
                continue
            if not run.has_bench(bench):
                if args.curve:
                    raise MeasureError(f"{run.folder} has no {bench} bench for {name}")
                print(f"{doc / name}: not drawn, the run has no {bench} bench", file=sys.stderr)
                continue
            points = draw(run, named, doc / name)
            print(f"{doc / name}: from {', '.join(points)}")
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv)
