"""Tests of model/records.py's reader of macro_ret runs: a good run, and every way one can fail."""
import os
import shutil
import subprocess
import sys

import pytest

from model import records

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def run_folder(tmp_path, logs, cells="macro_ret_cells_extracted.spice"):
    """A macro_ret folder as signoff leaves it, a folder a corner, from the case files."""
    folder = tmp_path / "macro_ret"
    for corner in records.CORNERS:
        run = folder / corner
        run.mkdir(parents=True)
        shutil.copy(case(logs.get(corner, "macro_ret_ok.txt")), run / "run.log")
        shutil.copy(case(cells), run / "cells.spice")
    return str(folder)


def test_good_log_gives_temperature_and_leakage():
    assert records.macro_ret_log(case("macro_ret_ok.txt")) == (85.0, 0.938)


def test_missing_log_fails():
    with pytest.raises(records.MacroRetError, match="missing"):
        records.macro_ret_log(case("macro_ret_none.txt"))


def test_garbled_figure_fails():
    with pytest.raises(records.MacroRetError, match="not read"):
        records.macro_ret_log(case("macro_ret_garbled.txt"))


def test_withheld_figure_fails():
    with pytest.raises(records.MacroRetError, match="no leak_ua line.*not settled"):
        records.macro_ret_log(case("macro_ret_nofigure.txt"))


def test_log_without_temperature_fails():
    with pytest.raises(records.MacroRetError, match="TEMP"):
        records.macro_ret_log(case("macro_ret_notemp.txt"))


def test_folder_gives_every_corner_and_its_column(tmp_path):
    points, source = records.macro_ret_points(run_folder(tmp_path, {}))
    assert [p[0] for p in points] == list(records.CORNERS)
    assert all(p[1:] == (85.0, 0.938) for p in points)
    assert source == "extracted slice"


def test_schematic_column_is_named(tmp_path):
    _, source = records.macro_ret_points(
        run_folder(tmp_path, {}, cells="macro_ret_cells_schematic.spice"))
    assert source == "column schematic"


def test_folder_with_a_corner_missing_fails(tmp_path):
    folder = run_folder(tmp_path, {})
    shutil.rmtree(os.path.join(folder, "tt"))
    with pytest.raises(records.MacroRetError, match="tt.*missing"):
        records.macro_ret_points(folder)


def test_folder_with_a_garbled_corner_fails(tmp_path):
    with pytest.raises(records.MacroRetError, match="not read"):
        records.macro_ret_points(run_folder(tmp_path, {"ss": "macro_ret_garbled.txt"}))


def test_command_line_fails_loudly_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "records.py"), "leak",
                             "--macro-ret", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no macro_ret run folder" in result.stderr


def test_search_under_build_takes_the_only_run_and_refuses_two(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "MACRO_RET", str(tmp_path / "signoff" / "none"))
    first = tmp_path / "dev" / "a" / "spec" / "macro_ret" / "ff"
    first.mkdir(parents=True)
    shutil.copy(case("macro_ret_ok.txt"), first / "run.log")
    assert records.find_macro_ret(str(tmp_path)) == str(first.parent)
    second = tmp_path / "dev" / "b" / "spec" / "macro_ret" / "ff"
    second.mkdir(parents=True)
    shutil.copy(case("macro_ret_ok.txt"), second / "run.log")
    with pytest.raises(records.MacroRetError, match="several"):
        records.find_macro_ret(str(tmp_path))
