import re
from pathlib import Path

import pytest

from circuits import trim_ladder

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
KIT_WIDTHS = {0.35, 0.69, 1.41, 2.85, 5.73}
RESISTOR = re.compile(r"^x\S+ (\S+) (\S+) \S+ sky130_fd_pr__res_high_po w=(\S+) l=(\S+)", re.M)


def resistors(block):
    """(top, bottom, width, length) of every res_high_po in a block's netlist."""
    found = [(top, bottom, float(w), float(l)) for top, bottom, w, l in RESISTOR.findall((CIRCUITS / f"{block}.spice").read_text())]
    if not found:
        raise AssertionError(f"{block} has no res_high_po")
    return found


def string(pieces, top, bottom):
    """The pieces met walking from top to bottom through a series string."""
    walk, node = [], top
    while node != bottom:
        step = [piece for piece in pieces if piece[0] == node]
        assert len(step) == 1, f"node {node} does not lead to exactly one piece"
        walk.append(step[0])
        node = step[0][1]
    return walk


@pytest.mark.parametrize("block", ["load_resistor", "buffer_feedback", "trim_ladder", "reference_amp", "bias_core", "buffer_amp",
                                   "ready_detector", "output_hold", "cascode_bias", "enable_input"])
def test_every_poly_resistor_has_a_kit_width(block):
    assert {width for _, _, width, _ in resistors(block)} <= KIT_WIDTHS


def test_tap_16_is_exactly_32_units_with_32_heads():
    below = string(resistors("trim_ladder"), "tap16", "bottom")
    assert len(below) == trim_ladder.UNITS_TO_TAP16 == 32
    assert {width for _, _, width, _ in below} == {trim_ladder.WIDTH}
    assert sum(length for *_, length in below) == pytest.approx(32 * trim_ladder.UNIT_LENGTH, abs=1e-9)


def test_load_is_one_unit_of_matched_pieces():
    load = resistors("load_resistor")
    assert {(width, length) for *_, width, length in load} == {(trim_ladder.WIDTH, trim_ladder.UNIT_LENGTH)}
    strings = [piece for piece in load if piece[0] == "load"]
    # n strings of n units in parallel make exactly one unit
    assert len(load) == len(strings) ** 2 > 1
    for first in strings:
        assert len(string([first] + [piece for piece in load if piece[0] != "load"], "load", "vss")) == len(strings)


def test_divider_sides_are_equal_strings_of_the_unit():
    divider = resistors("buffer_feedback")
    assert {(width, length) for *_, width, length in divider} == {(trim_ladder.WIDTH, trim_ladder.UNIT_LENGTH)}
    assert len(string(divider, "out", "fb")) == len(string(divider, "fb", "vss")) == len(divider) // 2


def test_trim_pieces_follow_the_half_percent_steps():
    # tap c sits 32 units / (1 + 0.005 (c - 16)) above the bottom, heads included
    pieces = resistors("trim_ladder")
    unit = trim_ladder.UNIT_OHMS

    def ohms(piece):
        return trim_ladder.FIXED_OHMS + trim_ladder.BODY_OHMS_PER_UM * piece[3]

    for code in (0, 8, 24, 31):
        tap = sum(ohms(piece) for piece in string(pieces, "ref" if code == 0 else f"tap{code}", "bottom"))
        assert tap == pytest.approx(32 * unit / (1 + 0.005 * (code - 16)), rel=2e-5)
