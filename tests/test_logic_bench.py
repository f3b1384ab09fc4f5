import sys

import pytest

from benches.logic import BenchError, count, run

OUTPUT = """differs from the model
failures = 12
reset_unknowns = 0
logic_tb.sv:253: $finish called at 115550000 (1ps)
"""


def test_count_reads_each_figure():
    assert count(OUTPUT, "failures") == 12
    assert count(OUTPUT, "reset_unknowns") == 0


@pytest.mark.parametrize(
    "text",
    [
        "logic_tb: timed out\n",
        "failures = \n",
        "failures = x\n",
        "failures = -1\n",
        "failures = 3 of 9\n",
        "failures = 0\nfailures = 0\n",
        "total failures = 0\n",
    ],
)
def test_count_refuses_missing_or_garbled_output(text):
    with pytest.raises(BenchError):
        count(text, "failures")


def test_run_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(BenchError):
        run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"], tmp_path / "run.log")
    assert "failures = 0" in (tmp_path / "run.log").read_text()
