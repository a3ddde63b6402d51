"""Tests of benches/dbl_line.py: DBL's wiring summed from an extracted column, and its include."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dbl_line  # noqa: E402
from spicebench import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_every_capacitor_on_dbl_counts_and_devices_do_not():
    assert dbl_line.dbl_per_column(case("dbl_line_column.spice")) == pytest.approx(2.9e-15)


def test_schematic_column_is_refused():
    with pytest.raises(BenchError, match="no capacitor on DBL"):
        dbl_line.dbl_per_column(case("dbl_line_schematic.spice"))


def test_garbled_capacitor_fails():
    with pytest.raises(BenchError, match="not read"):
        dbl_line.dbl_per_column(case("dbl_line_garbled.spice"))


def test_missing_netlist_fails():
    with pytest.raises(BenchError, match="no extracted column"):
        dbl_line.dbl_per_column(case("dbl_line_none.spice"))


def test_include_declares_fifteen_columns(tmp_path):
    path = tmp_path / "dbl_line.inc"
    path.write_text(dbl_line.include_text(2.9e-15, "a test"))
    assert dbl_line.declared_line(str(path)) == pytest.approx(15 * 2.9e-15, rel=1e-4)


def test_include_without_its_line_fails(tmp_path):
    path = tmp_path / "dbl_line.inc"
    path.write_text("* nothing here\n")
    with pytest.raises(BenchError, match="no single"):
        dbl_line.declared_line(str(path))


def test_committed_include_is_read():
    assert dbl_line.declared_line(os.path.join(ROOT, "benches", "dbl_line.inc")) > 0
