import importlib.util
import re
from pathlib import Path

import pytest

from analysis.post import SETTLING_END_S, STEP_DOWN_S, STEP_UP_S

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCALE = {"n": 1e-9, "u": 1e-6}


def load_stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", BENCHES / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def seconds(text):
    return float(text[:-1]) * SCALE[text[-1]]


def tran_stop(deck):
    found = re.search(r"^tran \S+ (\S+)", (BENCHES / deck).read_text(), re.MULTILINE)
    assert found, f"{deck} has no tran line"
    return seconds(found.group(1))


def test_sequence_holds_the_first_code_longer():
    stimulus = load_stimulus()
    changes = [stimulus.change_ns(step) for step in range(len(stimulus.SEQUENCE))]
    assert changes[0] == stimulus.FIRST_CHANGE_NS
    assert changes[1] - changes[0] == stimulus.FIRST_HOLD_NS
    assert {later - earlier for earlier, later in zip(changes[1:], changes[2:])} == {stimulus.HOLD_NS}


def test_whole_bench_stops_at_the_end_of_the_last_hold():
    stimulus = load_stimulus()
    end_ns = stimulus.change_ns(len(stimulus.SEQUENCE) - 1) + stimulus.HOLD_NS
    assert tran_stop("whole.sp") == pytest.approx(end_ns * 1e-9)


def test_settling_bench_steps_where_the_figures_look():
    deck = (BENCHES / "settling.sp").read_text()
    at2, at3 = re.search(r"at2=(\S+) at3=(\S+)", deck).groups()
    assert seconds(at2) == pytest.approx(STEP_UP_S)
    assert seconds(at3) == pytest.approx(STEP_DOWN_S)
    assert tran_stop("settling.sp") == pytest.approx(SETTLING_END_S)


def test_seconds_reads_only_known_units():
    assert seconds("46.01u") == pytest.approx(46.01e-6)
    assert seconds("5n") == pytest.approx(5e-9)
    with pytest.raises(KeyError):
        seconds("5m")
