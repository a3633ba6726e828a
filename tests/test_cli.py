# The overt command

from pathlib import Path
from types import SimpleNamespace

import pytest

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


def one_line(capsys):
    error = capsys.readouterr().err.strip()
    print(error)
    assert error and "\n" not in error and "Traceback" not in error
    return error


@pytest.mark.parametrize("value, reason", [("0", "0 is not a positive"), ("-1", "-1 is not a positive"), ("x", "'x' is not a whole")])
def test_jobs_must_be_a_positive_count(capsys, tmp_path, value, reason):
    with pytest.raises(SystemExit) as stopped:
        main(["--root", str(tmp_path), "run", "--jobs", value])
    assert stopped.value.code == 2
    error = one_line(capsys)
    assert "--jobs" in error and reason in error
    assert not (tmp_path / "build").exists()


def test_merge_refuses_a_cut_cell(capsys, tmp_path):
    folder = tmp_path / "build/lib/ihp-sg13g2/typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "cut.lib").write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    assert main(["--root", str(tmp_path), "merge", "--corners", str(CASES / "corners_ihp.toml"),
                 "--cells", str(CASES / "cells_ihp.toml")]) == 2
    assert "cut.lib" in one_line(capsys)
    assert not folder.with_suffix(".lib").exists()


def test_a_wrong_pdk_root_names_the_variable_and_the_path(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / "corners_sky130.toml"),
                 "--cells", str(CASES / "cells_both.toml")]) == 2
    error = one_line(capsys)
    assert "PDK_ROOT" in error and str(tmp_path / "nopdk") in error
    assert main(["--root", str(tmp_path), "corners", "sky130"]) == 2
    error = one_line(capsys)
    assert "PDK_ROOT" in error and str(tmp_path / "nopdk") in error


@pytest.mark.parametrize("corners, cells, named", [
    ("corners_sky130.toml", "cells_ihp.toml", ("sg13g2_dfrbp_1", "ihp-sg13g2", "cell[1].kit")),
    ("corners_sky130.toml", "cells_both.toml", ("sg13g2_dfrbp_1", "ihp-sg13g2", "cell[2].kit")),
    ("corners.toml", "cells_ihp.toml", ("tt_025C_1v80", "sky130", "corner[1].kit")),
])
def test_a_kit_without_its_corner_or_cell_is_refused(capsys, tmp_path, corners, cells, named):
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / corners), "--cells", str(CASES / cells)]) == 2
    error = one_line(capsys)
    assert all(word in error for word in named), error
    assert not (tmp_path / "build").exists()


def test_a_cell_that_is_no_flip_flop_is_refused_before_extraction(capsys, tmp_path):
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / "corners_sky130.toml"),
                 "--cells", str(CASES / "cells_not_flip_flop.toml")]) == 2
    error = one_line(capsys)
    assert "sky130_fd_sc_hd__dlxtp_1" in error and "no flip-flop" in error
    assert not (tmp_path / "build").exists()


def test_run_removes_the_file_of_a_cell_that_failed_and_merges(capsys, tmp_path, monkeypatch):
    import overt.characterise
    from overt import config
    from overt.characterise import CellResult
    from overt.kits import adapter
    from overt.kits.liberty_header import read_header

    corners, cells = config.load(ROOT, CASES / "corners_ihp.toml", CASES / "cells_ihp.toml")
    kit = adapter("ihp-sg13g2")
    header = read_header(kit.reference_library())
    cell = SimpleNamespace(name="sg13g2_dfrbp_1", netlist_path=str(kit.netlist_source()))
    failed = CellResult(cell, corners[0], header, [], [], [], error="a made-up failure")
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: [failed])

    # Leave files of an earlier run that the failure makes stale
    folder = tmp_path / "build/lib/ihp-sg13g2/typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbp_1.lib").write_text("stale\n")
    folder.with_suffix(".lib").write_text("stale\n")
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / "corners_ihp.toml"),
                 "--cells", str(CASES / "cells_ihp.toml"), "--jobs", "1"]) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert not (folder / "sg13g2_dfrbp_1.lib").exists() and not folder.with_suffix(".lib").exists()
    assert "a made-up failure" in printed.err
    report = (tmp_path / "build/report/report.md").read_text()
    assert "| ihp-sg13g2 | [typ_1p20V_25C](ihp-sg13g2/typ_1p20V_25C.md) | 0 | 1 |" in report

    # The report command then names the cell as left out, without reading signoff's reports
    assert main(["--root", str(tmp_path), "report", "--corners", str(CASES / "corners_ihp.toml"),
                 "--cells", str(CASES / "cells_ihp.toml")]) == 0
    text = (tmp_path / "build/report/ihp-sg13g2/typ_1p20V_25C.md").read_text()
    assert "sg13g2_dfrbp_1 was left out of the library at this corner, so it is not compared." in text
    assert "## Provenance" in text and "| simulator | ngspice-45" in text


def test_report_needs_the_corner_report(capsys, tmp_path):
    assert main(["--root", str(tmp_path), "report", "--corners", str(CASES / "corners_ihp.toml"),
                 "--cells", str(CASES / "cells_ihp.toml")]) == 2
    error = one_line(capsys)
    assert "typ_1p20V_25C.md" in error and "overt run" in error


def test_bench_gives_the_cost_of_a_failed_cell_and_every_failed_deck(capsys, tmp_path, monkeypatch):
    import overt.characterise
    from overt import config
    from overt.characterise import CellResult
    from overt.kits import adapter
    from overt.kits.liberty_header import read_header

    corners, _ = config.load(ROOT, CASES / "corners_ihp.toml", CASES / "cells_ihp.toml")
    kit = adapter("ihp-sg13g2")
    cell = SimpleNamespace(name="sg13g2_dfrbp_1", netlist_path=str(kit.netlist_source()))
    error = ("2 failures: ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/clear-corners-1: ngspice printed \"timestep too small\" "
             "(log a.log); ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/setup-hold-2: measure hold_r0 failed (log b.log)")
    status = {"settle": "done", "clock-to-q": "done", "clear": "failed", "clear-inner": "not run", "pins": "done",
              "leakage": "done", "setup-hold": "failed"}
    cpu = {"settle": 1.0, "clock-to-q": 21.5, "clear": 12.3, "pins": 15.0, "leakage": 2.0, "setup-hold": 17.5}
    transients = {"settle": 1, "clock-to-q": 7, "clear": 1, "pins": 7, "leakage": 1, "setup-hold": 60}
    failed = CellResult(cell, corners[0], read_header(kit.reference_library()), [], [], [], cpu=cpu, transients=transients,
                        status=status, error=error)
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: [failed])

    assert main(["--root", str(tmp_path), "bench", "--corners", str(CASES / "corners_ihp.toml"),
                 "--cells", str(CASES / "cells_ihp.toml"), "--jobs", "1"]) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    row = ("| sg13g2_dfrbp_1 | typ_1p20V_25C | 1.0 s, 1 | 21.5 s, 7 | failed (12.3 s, 1), inner arcs not run | 15.0 s, 7 "
           "| 2.0 s, 1 | failed (17.5 s, 60) | 69.3 s, 77 (part failed) |")
    text = (tmp_path / "build/bench/bench.md").read_text()
    assert row in printed.out and row in text
    assert "69 CPU s in all, failed runs included (1 of 1 cells failed)" in text
    for name in ("clear-corners-1: ngspice printed", "setup-hold-2: measure hold_r0 failed"):
        assert name in text and name in printed.err
    assert len(printed.err.strip().splitlines()) == 1
