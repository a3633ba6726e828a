# The overt command

from pathlib import Path

from overt.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/config"


def test_an_unknown_kit_is_one_line_naming_the_field(capsys):
    assert main(["--root", str(ROOT), "corners", "nokit"]) == 2
    error = capsys.readouterr().err.strip()
    print(error)
    assert "KIT" in error and "nokit" in error and "\n" not in error


def test_a_bad_corner_list_stops_before_any_simulation(capsys, tmp_path):
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / "temp_above.toml"), "--cells", str(CASES / "cells.toml")]) == 2
    error = capsys.readouterr().err.strip()
    print(error)
    assert "temp" in error and "\n" not in error
    assert not (tmp_path / "build").exists()


def test_corners_marks_the_listed_corners(capsys):
    assert main(["--root", str(ROOT), "corners", "sky130"]) == 0
    text = capsys.readouterr().out
    assert "tt_025C_1v80" in text and "listed, shipped as tt_025C_1v80" in text
