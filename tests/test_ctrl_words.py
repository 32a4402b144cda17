"""The words that the rows rely on, in the static control words (benches/ctrl_words.spice, written from
pga_ctrl by make words; CI checks the committed file against a fresh one)."""

import os
import re

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORD = re.compile(r"^\* gain code (\d+), bw (\d+): att (\d), tap (\d{6}), sec (\d{4}), cc (\d{4}), cpn (\d{4})$")


def words(text):
    """{(code, bw): (att, tap, sec, cc, cpn)} from the words file's comment lines, as integers."""
    table = {}
    for line in text.splitlines():
        match = WORD.match(line)
        if match:
            code, bw, *bits = match.groups()
            table[(int(code), int(bw))] = tuple(int(b, 2) for b in bits)
    return table


@pytest.fixture(scope="module")
def committed():
    with open(os.path.join(ROOT, "benches", "ctrl_words.spice")) as handle:
        return handle.read()


def test_tap_1_takes_the_eight_unit_section_at_its_smallest_setting(committed):
    table = words(committed)
    assert len(table) == 66
    for code, att in ((0, 1), (6, 0)):
        for bw in (1, 2, 3, 4, 8):
            a, tap, sec, cc, cpn = table[(code, bw)]
            # one 8-unit section, Miller code units + 6 = 14 (15 Miller units), Cpn 5 of tap 1's 8 to 14 units
            assert (a, tap, sec, cc, cpn) == (att, 0b000010, 0b1000, 14, 5)


def test_miller_code_is_three_for_one_unit_else_units_plus_six_at_most_fifteen(committed):
    seen = set()
    for (code, bw), (_, _, units, cc, _) in words(committed).items():
        assert cc == (3 if units == 1 else min(units + 6, 15)), (code, bw)
        seen.add(units)
    assert {1, 2, 3, 4, 8, 15} <= seen


def test_tap_5_keeps_its_least_count_of_one_unit(committed):
    table = words(committed)
    for code, att in ((10, 0), (4, 1)):
        for bw, sec in ((1, 0b0001), (2, 0b0010), (3, 0b0011), (4, 0b0100)):
            a, tap, s, _, _ = table[(code, bw)]
            assert (a, tap, s) == (att, 0b100000, sec), (code, bw)
