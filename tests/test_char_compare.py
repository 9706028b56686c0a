"""The kit comparison report and its sizing rows."""

from pathlib import Path

import pytest

from nachain.char.compare import (PAIRS, Ratio, read_pending, report, sizing_findings, summary,
                                  worst)
from nachain.char.read_liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CELL, KIT = PAIRS[0]


def grid(values):
    return [0.1, 0.2], [0.001, 0.002], values


@pytest.mark.parametrize("ours, point", [
    ([[3.0, 1.0], [1.0, 1.0]], (0.1, 0.001)),
    ([[1.0, 1.0], [1.0, 3.0]], (0.2, 0.002)),
])
def test_worst_point_in_both_orders(ours, point):
    found = worst("tt", CELL, KIT, "A cell_rise", grid(ours), grid([[1.0, 1.0], [1.0, 1.0]]))
    assert found.ratio == 3.0
    assert (found.slew, found.load) == point


def test_worst_point_needs_our_entry_and_a_kit_value():
    ours = ([0.1], [0.001], [[1.0]])
    with pytest.raises(LibertyError, match="no entry at 0.1 ns, 0.002 pF"):
        worst("tt", CELL, KIT, "A cell_rise", ours, grid([[1.0, 1.0], [1.0, 1.0]]))
    with pytest.raises(LibertyError, match="gives no ratio"):
        worst("tt", CELL, KIT, "A cell_rise", grid([[1.0, 1.0], [1.0, 1.0]]),
              grid([[1.0, 0.0], [1.0, 1.0]]))


def ratio(quantity, value, corner="tt"):
    return Ratio(corner, CELL, KIT, quantity, value, value, 1.0, 0.1, 0.001)


FOUND = [ratio("A cell_rise", 0.98), ratio("B cell_fall", 1.04, "ss"),
         ratio("A rise_power", 1.22), ratio("A capacitance", 1.01), ratio("area", 1.5)]


def test_summary_keeps_the_worst_of_each_kind():
    worst_of = summary(FOUND, CELL)
    assert worst_of["delay"].ratio == 1.04 and worst_of["delay"].corner == "ss"
    assert worst_of["energy"].ratio == 1.22
    assert worst_of["capacitance"].ratio == 1.01
    assert summary(list(reversed(FOUND)), CELL) == worst_of


def test_a_ratio_above_one_needs_its_row():
    rows = {f"sizing:{CELL}:delay": "worst delay ratio 1.04",
            f"sizing:{CELL}:energy": "worst energy ratio 1.22",
            f"sizing:{CELL}:capacitance": "worst input capacitance ratio 1.01"}
    assert sizing_findings(FOUND, rows) == []

    # A missing row, a row without the figure, and a row of a ratio that is met
    missing = dict(rows)
    del missing[f"sizing:{CELL}:energy"]
    assert sizing_findings(FOUND, missing) == [
        f"{CELL} energy ratio 1.22 has no row sizing:{CELL}:energy"]
    wrong = dict(rows, **{f"sizing:{CELL}:delay": "worst delay ratio 1.03"})
    assert sizing_findings(FOUND, wrong) == [
        f"the reason of sizing:{CELL}:delay does not give 1.04"]
    met = [ratio("A cell_rise", 1.0)] + FOUND[2:]
    assert sizing_findings(met, rows) == [
        f"{CELL} delay ratio 1.00 is met; remove the row sizing:{CELL}:delay"]


def test_committed_report_has_a_row_for_every_ratio_above_one():
    found = report(ROOT / "lib")
    pending = read_pending((ROOT / "signoff" / "pending").read_text())
    assert sizing_findings(found, pending) == []


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        report(tmp_path)
