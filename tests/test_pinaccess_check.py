import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinaccess"
CHECK = ROOT / "flow" / "pinaccess" / "check.py"
CELL = "nachain_test_1"
KIT = "kit_test_1"


def run_check(table, pending="pending_none", cells=(CELL,), left_out=None):
    options = {"--pending": str(CASES / pending), "--lef": str(CASES / "cells.lef"),
               "--reference": KIT}
    command = [sys.executable, str(CHECK), str(CASES / table), *cells]
    for option, value in options.items():
        if option != left_out:
            command += [option, value]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def test_two_rows_pass():
    code, out = run_check("good.csv")
    assert code == 0, out
    assert "pin access check: PASS" in out


@pytest.mark.parametrize("table", ["no_such_table.csv", "empty.csv", "garbled.csv",
                                   "no_generator.csv", "unparsed_count.csv", "short_line.csv"])
def test_missing_or_garbled_table_fails(table):
    code, out = run_check(table)
    assert code == 1, out
    assert "pin access check: FAIL" in out
    assert "PASS" not in out


def test_unparsed_line_is_named():
    code, out = run_check("short_line.csv")
    assert code == 1
    assert "short_line.csv:5" in out


@pytest.mark.parametrize("option", ["--pending", "--lef", "--reference"])
def test_missing_option_fails(option):
    code, out = run_check("good.csv", left_out=option)
    assert code == 2, out
    assert f"the following arguments are required: {option}" in out
    assert "PASS" not in out


def test_missing_pending_file_fails():
    code, out = run_check("good.csv", pending="no_such_pending")
    assert code == 1, out
    assert "no_such_pending" in out


def test_garbled_pending_file_fails():
    code, out = run_check("good.csv", pending="pending_garbled")
    assert code == 1, out
    assert "needs a key and a reason" in out


def test_absent_cell_fails():
    code, out = run_check("missing_cell.csv")
    assert code == 1, out
    assert f"{CELL}: absent from the table" in out


def test_absent_reference_fails():
    code, out = run_check("missing_reference.csv")
    assert code == 1, out
    assert f"{KIT}: absent from the table" in out


def test_cell_without_a_lef_macro_fails():
    code, out = run_check("good.csv", cells=(CELL, "nachain_other_1"))
    assert code == 1, out
    assert "nachain_other_1" in out


def test_left_out_pin_fails():
    code, out = run_check("missing_pin.csv")
    assert code == 1, out
    assert f"{CELL} B MX: no row in the table" in out


def test_pin_without_access_point_fails_in_both_orientations():
    code, out = run_check("no_access.csv")
    assert code == 1, out
    assert f"{CELL} B R0: no access point (DRT-0073)" in out
    assert f"{CELL} B MX: no access point (DRT-0073)" in out


@pytest.mark.parametrize("table, failing, passing", [("one_row_r0.csv", "R0", "MX"),
                                                     ("one_row_mx.csv", "MX", "R0")])
def test_pin_with_one_on_grid_row_fails(table, failing, passing):
    code, out = run_check(table)
    assert code == 1, out
    assert f"{CELL} B {failing}: 2 on-grid points, all at y = 1.190 um, where 2 rows are needed" in out
    assert f"{CELL} B {passing}:" not in out


def test_pin_with_only_off_grid_points_fails():
    code, out = run_check("off_grid_only.csv")
    assert code == 1, out
    assert f"{CELL} B R0: 6 access points, none of them on-grid" in out


def test_counts_above_the_kit_need_no_pending_row():
    # good.csv: A has 4 on-grid points against the kit's 3
    code, out = run_check("good.csv", pending="pending_none")
    assert code == 0, out


@pytest.mark.parametrize("table, short", [("below_kit_r0.csv", "R0"), ("below_kit_mx.csv", "MX")])
def test_counts_below_the_kit_without_pending_row_fail(table, short):
    code, out = run_check(table, pending="pending_none")
    assert code == 1, out
    assert (f"{CELL} B {short}: 2 on-grid points against 3 on {KIT}, "
            f"and signoff/pending has no row pinaccess:{CELL}:B") in out.replace(
                str(CASES / "pending_none"), "signoff/pending")
    assert "rows for pin access: none" in out


def test_counts_below_the_kit_with_pending_row_pass():
    code, out = run_check("below_kit.csv", pending="pending_below_kit")
    assert code == 0, out
    assert f"open {CELL} B R0: 2 on-grid points against 3" in out
    assert "1 pending" not in out and "2 pending" in out


def test_pending_row_without_both_numbers_fails():
    code, out = run_check("below_kit.csv", pending="pending_without_numbers")
    assert code == 1, out
    assert "does not give 2 and 3" in out
    assert f"pinaccess:{CELL}:B" in out


def test_pending_row_for_a_pin_not_short_of_the_kit_fails():
    code, out = run_check("good.csv", pending="pending_below_kit")
    assert code == 1, out
    assert "remove the row" in out
