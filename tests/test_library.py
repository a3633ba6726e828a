# Merged libraries, the runs that wrote their cells, and what stays out of build/lib

import dataclasses
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import overt.characterise
from overt import config, liberty, library, report
from overt.cli import main
from overt.corner import Corner
from overt.errors import ConfigError
from overt.kits import adapter
from test_liberty import made_up_result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/library"
SLOW = CASES / "corners_slow.toml"
KIT = "ihp-sg13g2"
CORNER = "slow_1p08V_m40C"


def result_of(corner, name):
    """A made-up result of one IHP cell at a corner of a loaded list, its tables those of made_up_result."""
    result = made_up_result()
    result.corner, result.grid = corner, adapter(KIT).neighbour(corner)
    result.cell = dataclasses.replace(result.cell, name=name)
    result.cpu, result.transients = {"settle": 1.0, "setup-hold": 20.0}, {"settle": 1, "setup-hold": 80}
    return result


def run(capsys, monkeypatch, root, corners, cells, errors=None):
    """overt run on a list, with characterise giving made-up results; returns the exit status and the output."""
    loaded, listed = config.load(root, corners, cells)
    results = []
    for corner in loaded:
        for name in corner.cells or listed[corner.kit]:
            results.append(result_of(corner, name))
            results[-1].error = (errors or {}).get(name, "")
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: results)
    status = main(["--root", str(root), "run", "--corners", str(corners), "--cells", str(cells), "--jobs", "1"])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return status, printed


def cells_in(path):
    return [group.args[0] for group in parse_liberty(Path(path).read_text()).get_groups("cell")]


def pending(root, rows, kit="ihp-sg13g2"):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff/ihp-sg13g2-slow.toml").write_text(f'kind = "models"\nkit = "{kit}"\n')
    (root / "signoff/pending").write_text("".join(row + "\n" for row in rows))


# One run after another

def test_a_run_of_one_cell_keeps_the_other_and_both_name_their_run(capsys, monkeypatch, tmp_path):
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    first = library.folders(tmp_path, config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0])[0]
    earlier = liberty.written_for((first / "sg13g2_dfrbp_2.lib").read_text())[1]
    assert earlier and "OVERT" in earlier

    status, printed = run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")
    assert status == 0
    merged = first.with_suffix(".lib")
    assert cells_in(merged) == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]

    # The merged header lists each cell with the run that wrote it
    comment = merged.read_text()[:merged.read_text().index("*/")]
    now = liberty.written_for((first / "sg13g2_dfrbp_1.lib").read_text())[1]
    assert f"Cell: sg13g2_dfrbp_1, run {now}" in comment and f"Cell: sg13g2_dfrbp_2, run {earlier}" in comment
    assert "   Run: " not in comment

    # The report names the same cells, the carried one with its run and its rows from the earlier run
    text = (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()
    assert "Summary: 2 cells written, 0 left out, 42.0 CPU s." in text
    carried = next(line for line in text.splitlines() if line.startswith("- sg13g2_dfrbp_2:"))
    print(carried)
    assert f"Run {earlier}, an earlier run." in carried and f"written to build/lib/{KIT}/{CORNER}/sg13g2_dfrbp_2.lib" in carried
    assert f"| sg13g2_dfrbp_2 run | {earlier}, an earlier run" in text
    assert re.search(r"^\| sg13g2_dfrbp_2 \| slow_1p08V_m40C \| 1\.0 s, 1 \|", text, re.M)
    assert "| sg13g2_dfrbp_2 netlist |" in text
    assert "| [slow_1p08V_m40C](ihp-sg13g2/slow_1p08V_m40C.md) | 2 | 0 |" in (tmp_path / "build/report/report.md").read_text()


def test_a_cell_that_fails_now_leaves_the_library_and_the_report_names_it(capsys, monkeypatch, tmp_path):
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    status, printed = run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml", errors={"sg13g2_dfrbp_2": "a made-up failure"})
    assert status == 1
    folder = tmp_path / f"build/lib/{KIT}/{CORNER}"
    assert cells_in(folder.with_suffix(".lib")) == ["sg13g2_dfrbp_1"]
    assert not (folder / "sg13g2_dfrbp_2.lib").exists()
    assert not (tmp_path / f"build/report/{KIT}/{CORNER}/sg13g2_dfrbp_2.json").exists()
    text = (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()
    assert "Summary: 1 cells written, 1 left out" in text
    assert "- sg13g2_dfrbp_2: left out of the library. a made-up failure" in text


@pytest.mark.parametrize("garble, reason", [
    (lambda text: "{ cut", "Expecting property name"),
    (lambda text: text.replace('"details"', '"detail"'), "not a cell part of the report"),
    (lambda text: text.replace('"cpu": 21.0', '"cpu": "21"'), "not a cell part of the report"),
    (lambda text: text.replace('"cell": "sg13g2_dfrbp_2"', '"cell": "sg13g2_dfrbp_1"'), "the part of sg13g2_dfrbp_1"),
], ids=["cut", "key missing", "number as text", "other cell"])
def test_a_carried_cell_whose_part_is_garbled_says_so(capsys, monkeypatch, tmp_path, garble, reason):
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    path = tmp_path / f"build/report/{KIT}/{CORNER}/sg13g2_dfrbp_2.json"
    garbled = garble(path.read_text())
    assert garbled != path.read_text()
    path.write_text(garbled)
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    text = (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("- sg13g2_dfrbp_2:"))
    print(line)
    assert "its part of the report was not read (sg13g2_dfrbp_2.json" in line and reason in line and "an earlier run" in line


# A file written for another definition of the corner

def written(tmp_path, corner, name="sg13g2_dfrbp_2"):
    folder = library.folders(tmp_path, corner)[0]
    return liberty.write(folder / f"{name}.lib", corner, [result_of(corner, name)], run="a run of the test")


@pytest.mark.parametrize("field, changed", [
    ("nom_temperature", dict(temp=-30.0)), ("nom_voltage", dict(vdd=1.05)), ("overt_process", dict(process="tt")),
    ("overt_extrapolated", dict(extrapolated=True)),
])
def test_a_file_of_another_corner_definition_is_refused_before_any_deck(capsys, monkeypatch, tmp_path, field, changed):
    corner = config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0]
    earlier = dataclasses.replace(corner, **changed)
    path = written(tmp_path, earlier)
    before = path.read_text()
    called = []
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: called.append(1) or [])
    assert main(["--root", str(tmp_path), "run", "--corners", str(SLOW), "--cells", str(CASES / "cells_one.toml")]) == 2
    error = capsys.readouterr().err.strip()
    print(error)
    assert "\n" not in error and f"{KIT}/{CORNER}/sg13g2_dfrbp_2.lib: {field} is " in error and "another definition" in error
    assert called == [] and path.read_text() == before
    assert not path.with_name(f"{CORNER}.lib").exists() and not path.parent.with_suffix(".lib").exists()


def test_a_file_of_another_grid_corner_is_refused(tmp_path):
    corner = config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0]
    path = written(tmp_path, corner)
    path.write_text(path.read_text().replace('overt_grid_corner : "slow_1p08V_125C"', 'overt_grid_corner : "typ_1p20V_25C"'))
    with pytest.raises(ConfigError) as caught:
        library.check_earlier(tmp_path, corner, ["sg13g2_dfrbp_1"])
    print(caught.value)
    assert "overt_grid_corner is typ_1p20V_25C, where corner slow_1p08V_m40C being merged has slow_1p08V_125C" in str(caught.value)


def test_a_file_that_does_not_name_its_corner_is_refused(tmp_path):
    corner = config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0]
    path = written(tmp_path, corner)
    path.write_text(re.sub(r"(?m)^.*overt_process.*\n", "", path.read_text()))
    with pytest.raises(ConfigError, match="has no overt_process, so the corner it was written for is not known"):
        library.check_earlier(tmp_path, corner, ["sg13g2_dfrbp_1"])
    with pytest.raises(ConfigError, match="has no overt_process"):
        liberty.merge([path], path.parent.with_suffix(".lib"), library.expected(corner), corner.name)
    assert not path.parent.with_suffix(".lib").exists()


def test_the_merge_of_a_later_definition_takes_no_header_of_an_earlier_one(tmp_path):
    # the merged header once came from the first file by name, whatever corner it was written for
    corner = config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0]
    earlier = written(tmp_path, dataclasses.replace(corner, temp=-30.0), "sg13g2_dfrbp_1")
    later = written(tmp_path, corner, "sg13g2_dfrbp_2")
    with pytest.raises(ConfigError, match="sg13g2_dfrbp_1.lib: nom_temperature is -30, where corner slow_1p08V_m40C being merged has -40"):
        liberty.merge([earlier, later], earlier.parent.with_suffix(".lib"), library.expected(corner), corner.name)


# What signoff/pending lists as missing

def test_a_missing_corner_is_written_outside_build_lib(capsys, monkeypatch, tmp_path):
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:{CORNER}/present  not met: 27.1 % at the median"])
    status, printed = run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")
    assert status == 0
    assert not (tmp_path / f"build/lib/{KIT}/{CORNER}").exists() or not any((tmp_path / f"build/lib/{KIT}/{CORNER}").iterdir())
    assert not (tmp_path / f"build/lib/{KIT}/{CORNER}.lib").exists()
    missed = tmp_path / f"build/missed/{KIT}/{CORNER}"
    for path in (missed / "sg13g2_dfrbp_1.lib", missed.with_suffix(".lib")):
        comment = path.read_text()[:path.read_text().index("*/")]
        print(path.name, comment.splitlines()[:4])
        assert (f"Left out of build/lib: signoff/pending lists it as missing (ihp-sg13g2-slow:liberty:{CORNER}/present): "
                "not met: 27.1 % at the median") in comment
    assert cells_in(missed.with_suffix(".lib")) == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]
    text = (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()
    assert "Summary: 0 cells written, 2 left out" in text
    assert (f"It is written to build/missed/{KIT}/{CORNER}/sg13g2_dfrbp_1.lib, outside build/lib, because "
            f"signoff/pending lists it as missing (ihp-sg13g2-slow:liberty:{CORNER}/present).") in text


def test_a_missing_cell_leaves_the_merged_library_and_comes_back_when_its_row_goes(capsys, monkeypatch, tmp_path):
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:sg13g2_dfrbp_2/{CORNER}/present  not met: hold 3.1 ps off"])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    own, missed = tmp_path / f"build/lib/{KIT}/{CORNER}", tmp_path / f"build/missed/{KIT}/{CORNER}"
    assert cells_in(own.with_suffix(".lib")) == ["sg13g2_dfrbp_1"] and not (own / "sg13g2_dfrbp_2.lib").exists()
    assert cells_in(missed / "sg13g2_dfrbp_2.lib") == ["sg13g2_dfrbp_2"]
    assert "not met: hold 3.1 ps off" in (missed / "sg13g2_dfrbp_2.lib").read_text().split("*/")[0]
    assert "Summary: 1 cells written, 1 left out" in (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()

    # A run of the other cell alone moves the carried file back once the row is gone, without its note
    pending(tmp_path, [])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    assert cells_in(own.with_suffix(".lib")) == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]
    assert not (missed / "sg13g2_dfrbp_2.lib").exists() and not missed.with_suffix(".lib").exists()
    assert "Left out of build/lib" not in (own / "sg13g2_dfrbp_2.lib").read_text()
    assert "Summary: 2 cells written, 0 left out" in (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()


def test_a_row_of_another_kit_or_corner_keeps_the_library_in_build_lib(capsys, monkeypatch, tmp_path):
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:{CORNER}/present  not met"], kit="sky130hd")
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    assert (tmp_path / f"build/lib/{KIT}/{CORNER}.lib").exists() and not (tmp_path / "build/missed").exists()
    pending(tmp_path, ["ihp-sg13g2-slow:liberty:slow_1p08V_125C/present  not met"])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    assert (tmp_path / f"build/lib/{KIT}/{CORNER}.lib").exists() and not (tmp_path / "build/missed").exists()


@pytest.mark.parametrize("rows, configuration, named", [
    ([f"ihp-sg13g2-slow:liberty:{CORNER}/present  not met"], "kind = \n", "which cannot be read"),
    ([f"ihp-sg13g2-fast:liberty:{CORNER}/present  not met"], None, "names no configuration signoff/ihp-sg13g2-fast.toml"),
])
def test_a_row_whose_configuration_cannot_be_read_stops_the_run_before_any_deck(capsys, monkeypatch, tmp_path, rows,
                                                                              configuration, named):
    pending(tmp_path, rows)
    if configuration is not None:
        (tmp_path / "signoff/ihp-sg13g2-slow.toml").write_text(configuration)
    called = []
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: called.append(1) or [])
    assert main(["--root", str(tmp_path), "run", "--corners", str(SLOW), "--cells", str(CASES / "cells_one.toml")]) == 2
    error = capsys.readouterr().err.strip()
    print(error)
    assert "\n" not in error and error.startswith("overt: error: signoff/pending: ") and named in error
    assert called == []


def test_the_merge_command_places_and_reports_again(capsys, monkeypatch, tmp_path):
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:{CORNER}/present  not met: 27.1 %"])
    assert main(["--root", str(tmp_path), "merge", "--corners", str(SLOW), "--cells", str(CASES / "cells_two.toml")]) == 0
    print(capsys.readouterr().out)
    assert not (tmp_path / f"build/lib/{KIT}/{CORNER}.lib").exists()
    assert cells_in(tmp_path / f"build/missed/{KIT}/{CORNER}.lib") == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]
    text = (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text()
    assert "Summary: 0 cells written, 2 left out" in text
    part = json.loads((tmp_path / f"build/report/{KIT}/{CORNER}/sg13g2_dfrbp_1.json").read_text())
    assert part["cell"] == "sg13g2_dfrbp_1" and part["cost"].startswith("| sg13g2_dfrbp_1 | slow_1p08V_m40C | 1.0 s, 1 |")


def test_the_merge_command_refuses_a_file_of_another_definition(capsys, tmp_path):
    corner = config.load(tmp_path, SLOW, CASES / "cells_two.toml")[0][0]
    written(tmp_path, dataclasses.replace(corner, vdd=1.05))
    assert main(["--root", str(tmp_path), "merge", "--corners", str(SLOW), "--cells", str(CASES / "cells_two.toml")]) == 2
    error = capsys.readouterr().err.strip()
    print(error)
    assert "\n" not in error and "sg13g2_dfrbp_2.lib: nom_voltage is 1.05, where corner slow_1p08V_m40C being merged has 1.08" in error


def test_a_run_that_writes_the_same_tables_again_leaves_the_files_alone(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(report, "project_version", lambda root: "OVERT of the first run")
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    folder = tmp_path / f"build/lib/{KIT}/{CORNER}"
    before = {path.name: path.read_bytes() for path in [*folder.glob("*.lib"), folder.with_suffix(".lib")]}

    # The same tables from a later run keep their files and their first run
    monkeypatch.setattr(report, "project_version", lambda root: "OVERT of the second run")
    status, printed = run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")
    assert status == 0 and "unchanged since the run of" in printed.out
    assert {path.name: path.read_bytes() for path in [*folder.glob("*.lib"), folder.with_suffix(".lib")]} == before
    line = next(line for line in (tmp_path / f"build/report/{KIT}/{CORNER}.md").read_text().splitlines()
                if line.startswith("- sg13g2_dfrbp_1:"))
    assert "OVERT of the first run." in line

    # Other tables are written with the run that made them
    original = result_of

    def slower(corner, name):
        result = original(corner, name)
        result.clock_to_q["Q"]["cell_rise"] = result.clock_to_q["Q"]["cell_rise"] * 1.1
        return result

    monkeypatch.setattr(__import__(__name__), "result_of", slower)
    monkeypatch.setattr(report, "project_version", lambda root: "OVERT of the third run")
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    assert liberty.written_for((folder / "sg13g2_dfrbp_1.lib").read_text())[1].endswith("OVERT of the third run")
    assert liberty.written_for((folder / "sg13g2_dfrbp_2.lib").read_text())[1].endswith("OVERT of the first run")
    assert folder.with_suffix(".lib").read_bytes() != before[f"{CORNER}.lib"]


def test_a_carried_file_takes_the_reason_of_its_row_now_and_one_place(capsys, monkeypatch, tmp_path):
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:sg13g2_dfrbp_2/{CORNER}/present  not met: hold 3.1 ps off"])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_two.toml")[0] == 0
    own, missed = tmp_path / f"build/lib/{KIT}/{CORNER}", tmp_path / f"build/missed/{KIT}/{CORNER}"

    # A move cut short between its write and its removal, and a reason measured again
    (own / "sg13g2_dfrbp_2.lib").write_text((missed / "sg13g2_dfrbp_2.lib").read_text())
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:sg13g2_dfrbp_2/{CORNER}/present  not met: hold 2.6 ps off"])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    assert not (own / "sg13g2_dfrbp_2.lib").exists() and cells_in(own.with_suffix(".lib")) == ["sg13g2_dfrbp_1"]
    comment = (missed / "sg13g2_dfrbp_2.lib").read_text().split("*/")[0]
    assert "hold 2.6 ps off" in comment and "hold 3.1 ps off" not in comment
    assert cells_in(missed.with_suffix(".lib")) == ["sg13g2_dfrbp_2"]


def test_a_reason_that_would_close_the_comment_keeps_the_library_whole(capsys, monkeypatch, tmp_path):
    pending(tmp_path, [f"ihp-sg13g2-slow:liberty:{CORNER}/present  not met: 27.1 % */ at the median"])
    assert run(capsys, monkeypatch, tmp_path, SLOW, CASES / "cells_one.toml")[0] == 0
    path = tmp_path / f"build/missed/{KIT}/{CORNER}.lib"
    assert cells_in(path) == ["sg13g2_dfrbp_1"]
    assert "not met: 27.1 % * / at the median" in path.read_text().split("*/")[0]


def test_only_a_run_probes_the_extraction_folders(tmp_path):
    corners, _ = config.load(ROOT, ROOT / "tests/cases/config/corners_sky130.toml", ROOT / "tests/cases/config/cells_sky130.toml")
    run_folders, merge_folders = library.writable(tmp_path, corners), library.writable(tmp_path, corners, extraction=False)
    print(run_folders, merge_folders)
    assert run_folders == ["extracted", "lib/sky130/tt_025C_1v80", "report/sky130", "signoff"]
    assert merge_folders == ["lib/sky130/tt_025C_1v80", "report/sky130"]
