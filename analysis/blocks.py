"""Block Monte Carlo benches of the yield record: one sample's figures, and the spreads over all samples.

`python3 -m analysis.blocks BENCH` runs in a sample's folder as the bench's post script.
`python3 -m analysis.blocks collect RUNS SPREADS` reads every sample under RUNS/spec and
writes the spreads that model/dies.py draws from."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import read_table

UNITS = 32
UNIT_AMPS = 195.3e-9
UNIT_VOLTS = 0.1
UNIT_OHMS = 6000.0
BUFFER_LEVELS_V = (0.05, 0.25)
BUFFER_GAIN = 2.0

# ngspice's notes when an operating point needed a fallback that did not converge
FAILED_OP = re.compile(r"stepping failed|transient op", re.IGNORECASE)


def converged(folder, analyses):
    """The run's log shows analyses operating points, each solved without a transient fallback."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    log = path.read_text(errors="replace")
    failed = FAILED_OP.search(log)
    if failed:
        raise measure.MeasureError(f"an operating point did not converge: '{failed.group(0)}' in {path}")
    found = log.count("No. of Data Rows : 1")
    if found != analyses:
        raise measure.MeasureError(f"{path} shows {found} operating points, not {analyses}")


def values(path, count):
    """The values of one operating point written by wrdata, count vectors as (scale, value) pairs."""
    data = read_table(path, 2 * count)
    if data.shape[0] != 1:
        raise measure.MeasureError(f"{path} holds {data.shape[0]} rows, not one operating point")
    found = data[0, 1::2]
    if not np.all(np.isfinite(found)):
        raise measure.MeasureError(f"{path} holds values that are not finite")
    return found


def unit_currents(folder):
    converged(folder, 1)
    currents = values(Path(folder) / "unit_cell.txt", UNITS)
    if np.any(np.abs(currents / UNIT_AMPS - 1) > 0.3):
        raise measure.MeasureError("a unit current lies more than 30 % from 195.3 nA")
    return currents


def resistances(folder):
    converged(folder, 1)
    ohms = -UNIT_VOLTS / values(Path(folder) / "resistor_unit.txt", UNITS)
    if np.any(np.abs(ohms / UNIT_OHMS - 1) > 0.1):
        raise measure.MeasureError("a resistor unit lies more than 10 % from 6 kohm")
    return ohms


def buffer_line(folder):
    """Gain and output offset of the buffer from its two operating points."""
    converged(folder, 2)
    levels = []
    for name, expected in zip(("buffer_low.txt", "buffer_high.txt"), BUFFER_LEVELS_V):
        inp, fb, out = values(Path(folder) / name, 3)
        if abs(inp - expected) > 1e-9:
            raise measure.MeasureError(f"{name} was taken at {inp:g} V, not {expected:g} V")
        # a loop that has not settled in its linear region leaves fb away from the input
        if abs(fb - inp) > 25e-3 or abs(out - BUFFER_GAIN * inp) > 50e-3:
            raise measure.MeasureError(f"the buffer is out of regulation at {inp:g} V: fb {fb:g} V, out {out:g} V")
        levels.append((inp, out))
    (low_in, low_out), (high_in, high_out) = levels
    gain = (high_out - low_out) / (high_in - low_in)
    return gain, low_out - gain * low_in


def spread(samples):
    """Sigma over mean of each row of samples, in percent."""
    return float(np.std(samples, ddof=1) / np.mean(samples) * 100)


def unit_cell(folder):
    currents = unit_currents(folder)
    return {"spread_pct": spread(currents), "mean_na": float(np.mean(currents) * 1e9)}


def resistor_unit(folder):
    ohms = resistances(folder)
    return {"spread_pct": spread(ohms), "mean_ohm": float(np.mean(ohms))}


def buffer_offset(folder):
    gain, offset = buffer_line(folder)
    return {"offset_mv": offset * 1e3, "gain_error_pct": (gain / BUFFER_GAIN - 1) * 100}


BENCHES = {"unit_cell": unit_cell, "resistor_unit": resistor_unit, "buffer_offset": buffer_offset}


def samples(runs, bench):
    """Each sample folder of a bench at tt, in seed order, with its seed."""
    folder = Path(runs) / "spec" / bench
    found = []
    for path in folder.glob("tt_sample_*"):
        seed = path.name.removeprefix("tt_sample_")
        if not seed.isdigit():
            raise measure.MeasureError(f"{path} is not a sample folder")
        found.append((int(seed), path))
    if len(found) < 2:
        raise measure.MeasureError(f"{folder} holds {len(found)} samples; the spreads need two or more")
    return sorted(found)


def collect(runs):
    """Spreads of every block bench over its samples: relative sigma of one draw, and the run behind it."""
    units = [(seed, unit_currents(path)) for seed, path in samples(runs, "unit_cell")]
    ohms = [(seed, resistances(path)) for seed, path in samples(runs, "resistor_unit")]
    lines = [(seed, buffer_line(path)) for seed, path in samples(runs, "buffer_offset")]

    def pooled(draws):
        every = np.concatenate([values for _, values in draws])
        return float(np.std(every, ddof=1) / np.mean(every)), float(np.mean(every))

    def run(bench, draws, each):
        seeds = [seed for seed, _ in draws]
        return {"bench": bench, "corner": "tt", "vdd": 1.80, "temp": 27, "seeds": len(seeds),
                "first_seed": min(seeds), "last_seed": max(seeds), "draws": len(seeds) * each}

    unit_sigma, unit_mean = pooled(units)
    resistor_sigma, resistor_mean = pooled(ohms)
    gains = np.array([gain for _, (gain, _) in lines])
    offsets = np.array([offset for _, (_, offset) in lines])
    return {
        "unit": {"sigma": unit_sigma, "mean_amps": unit_mean, **run("unit_cell", units, UNITS)},
        "resistor": {"sigma": resistor_sigma, "mean_ohms": resistor_mean, **run("resistor_unit", ohms, UNITS)},
        "buffer": {"offset_mean_v": float(offsets.mean()), "offset_sigma_v": float(offsets.std(ddof=1)),
                   "gain_mean": float(gains.mean()), "gain_sigma": float(gains.std(ddof=1)),
                   **run("buffer_offset", lines, 1)},
    }


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "collect":
            Path(argv[3]).write_text(json.dumps(collect(argv[2]), indent=2) + "\n")
            return
        if len(argv) != 2 or argv[1] not in BENCHES:
            sys.exit(f"usage: python3 -m analysis.blocks {{{','.join(BENCHES)}}} | collect RUNS SPREADS")
        figures = BENCHES[argv[1]](Path(os.environ.get("SIGNOFF_DIR", ".")))
    except measure.MeasureError as error:
        sys.exit(f"error: {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
