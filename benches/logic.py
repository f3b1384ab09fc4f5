#!/usr/bin/env python3
"""krisetdac logic: the self-checking testbench and the reset test, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "krisetdac_logic.sv"
BENCHES = ROOT / "benches" / "logic"
TIMEOUT_S = 300

# top module, its sources, and the count it prints
RUNS = [
    ("logic_tb", [RTL, BENCHES / "logic_model.sv", BENCHES / "logic_tb.sv"], "failures"),
    ("logic_reset_tb", [RTL, BENCHES / "logic_reset_tb.sv"], "reset_unknowns"),
]


class BenchError(Exception):
    pass


def count(text, name):
    """The count printed once as 'name = N' in a testbench's output."""
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    try:
        for top, sources, name in RUNS:
            program = folder / f"{top}.vvp"
            compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program)]
            run(compile_command + [str(source) for source in sources], folder / f"{top}_compile.log")
            counts[name] = count(run(["vvp", "-n", str(program)], folder / f"{top}.log"), name)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"error: logic: {error}")
    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
