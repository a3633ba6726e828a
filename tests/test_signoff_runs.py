# Signoff run that judged a corner

import hashlib
import json
import shutil
from pathlib import Path

import pytest

from overt.corner import Corner
from overt.report import errors_section, missing_row, signoff_run
from test_kit_error import refused as refused_call

CASES = Path(__file__).parent / "cases/signoff_runs"
CORNER = Corner("fast_1p32V_m40C", "ihp-sg13g2", "ff", 1.32, -40.0)


def project(root, **folders):
    """A project root with the corner's written library and signoff output folders, each named by a case folder."""
    library = root / "build/lib/ihp-sg13g2/fast_1p32V_m40C.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "fast_1p32V_m40C.lib", library)
    recorded = json.loads((CASES / "judged/report.json").read_text())["inputs"]["build/lib/ihp-sg13g2/fast_1p32V_m40C.lib"]
    assert recorded == hashlib.sha256(library.read_bytes()).hexdigest(), "the judged case no longer records the case library"
    for name, case in folders.items():
        shutil.copytree(CASES / case, root / "build/signoff" / name)
    print("signoff folders:", ", ".join(f"{name} ({case})" for name, case in folders.items()))
    return root


def refused(root, *fields):
    return refused_call(lambda: signoff_run(root, CORNER), *fields)


# Found

def test_run_of_another_configuration_is_found(tmp_path):
    root = project(tmp_path, **{"ihp-sg13g2": "other", "ihp-sg13g2-neighbours": "judged",
                                "ihp-sg13g2.extract.sg13g2_dfrbp_1": "extracted"})
    found = signoff_run(root, CORNER)
    print("found:", found)
    assert found == root / "build/signoff/ihp-sg13g2-neighbours"


@pytest.mark.parametrize("first, second", [("judged", "older"), ("older", "judged")])
def test_run_of_the_present_library_is_taken_in_either_order(tmp_path, first, second):
    root = project(tmp_path, **{"a-run": first, "b-run": second})
    found = signoff_run(root, CORNER)
    print(f"a-run {first}, b-run {second}: found {found.name}")
    assert found.name == ("a-run" if first == "judged" else "b-run")


# Refused

def test_corner_that_no_run_judged_is_refused(tmp_path):
    root = project(tmp_path, **{"ihp-sg13g2": "other", "ihp-sg13g2.extract.sg13g2_dfrbp_1": "extracted"})
    refused(root, "corner ihp-sg13g2/fast_1p32V_m40C", "no signoff run", "build/lib/ihp-sg13g2/fast_1p32V_m40C.lib")


def test_corner_without_signoff_output_is_refused(tmp_path):
    refused(project(tmp_path), "corner ihp-sg13g2/fast_1p32V_m40C", "no signoff run")


def test_run_of_an_older_library_only_is_refused(tmp_path):
    root = project(tmp_path, **{"ihp-sg13g2": "other", "ihp-sg13g2-neighbours": "older"})
    refused(root, "corner ihp-sg13g2/fast_1p32V_m40C", "build/signoff/ihp-sg13g2-neighbours", "older", "run signoff again")


@pytest.mark.parametrize("names", [("a-run", "b-run"), ("b-run", "a-run")])
def test_two_runs_of_the_present_library_are_refused(tmp_path, names):
    root = project(tmp_path, **{names[0]: "judged", names[1]: "judged"})
    refused(root, "corner ihp-sg13g2/fast_1p32V_m40C", "build/signoff/a-run", "build/signoff/b-run", "not decided")


def test_unwritten_library_is_refused(tmp_path):
    root = project(tmp_path, **{"ihp-sg13g2-neighbours": "judged"})
    (root / "build/lib/ihp-sg13g2/fast_1p32V_m40C.lib").unlink()
    refused(root, "corner ihp-sg13g2/fast_1p32V_m40C", "is not written")


@pytest.mark.parametrize("case, fields", [
    ("unfinished", ("build/signoff/broken/report.json", "no such signoff report")),
    ("not_json", ("build/signoff/broken/report.json", "cannot be read as JSON")),
    ("no_inputs", ("build/signoff/broken/report.json", "inputs is missing")),
    ("bad_digest", ("build/signoff/broken/report.json", "is not a sha256")),
])
def test_garbled_folder_is_refused(tmp_path, case, fields):
    # the garbled folder sorts after the run that judged the corner, so the search cannot stop before it
    root = project(tmp_path, **{"a-run": "judged", "broken": case})
    refused(root, *fields)


# A corner left out of its configuration

def pending_project(root, rows, kit="ihp-sg13g2"):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/ihp-sg13g2-slow.toml").write_text(f'kind = "models"\nkit = "{kit}"\n')
    (root / "signoff/pending").write_text("".join(row + "\n" for row in rows))
    return root


def test_a_corner_listed_as_missing_gives_its_row(tmp_path):
    root = pending_project(tmp_path, ["overt:figure:mtbf  not built yet",
                                      "ihp-sg13g2-slow:liberty:fast_1p32V_m40C/present  not met: 12.5 % at the median"])
    found = missing_row(root, CORNER)
    print(found)
    assert found == ("ihp-sg13g2-slow", "not met: 12.5 % at the median")


def test_a_missing_row_of_another_kit_or_corner_is_not_taken(tmp_path):
    root = pending_project(tmp_path, ["ihp-sg13g2-slow:liberty:fast_1p32V_m40C/present  not met: 12.5 %"], kit="sky130hd")
    assert missing_row(root, CORNER) is None
    other = pending_project(tmp_path / "other", ["ihp-sg13g2-slow:liberty:slow_1p08V_125C/present  not met: 12.5 %"])
    assert missing_row(other, CORNER) is None


def test_a_missing_row_whose_configuration_cannot_be_read_is_refused(tmp_path):
    root = pending_project(tmp_path, ["ihp-sg13g2-slow:liberty:fast_1p32V_m40C/present  not met: 12.5 %"])
    (root / "signoff/ihp-sg13g2-slow.toml").write_text("kind = \n")
    refused_call(lambda: missing_row(root, CORNER), "signoff/pending", "ihp-sg13g2-slow.toml", "cannot be read")


def test_the_error_section_of_a_missing_corner_names_its_row(tmp_path):
    root = project(tmp_path)
    pending_project(root, ["ihp-sg13g2-slow:liberty:fast_1p32V_m40C/present  not met: 12.5 % at the median"])
    own = root / "build/lib/ihp-sg13g2/fast_1p32V_m40C/sg13g2_dfrbp_1.lib"
    own.parent.mkdir(parents=True)
    own.write_text("library (x) {}\n")
    lines = errors_section(CORNER, ["sg13g2_dfrbp_1"], root)
    print("\n".join(lines))
    text = " ".join(lines)
    assert "left out of the signoff configuration ihp-sg13g2-slow" in text
    assert "not met: 12.5 % at the median" in text
