# Provenance of the corner report

import subprocess

import pytest

from overt import __version__, pool, report
from test_liberty import GRID_ATTRIBUTES, KIT_ATTRIBUTES, made_up_result, named


def program(folder, name, lines, status=0):
    """A stand-in program that prints lines and ends with status."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {status}\n")
    path.chmod(0o755)
    return path


@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    """A PATH of one empty folder, into which a test puts its stand-ins."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(pool, "VERSIONS", {})
    report.ngspice_version.cache_clear()
    yield folder
    report.ngspice_version.cache_clear()


# Simulator version

def test_ngspice_version_is_read(bare_path):
    program(bare_path, "ngspice", ["******", "** ngspice-45.2 : Circuit level simulation program"])
    found = report.ngspice_version()
    print("read:", found)
    assert found == "ngspice-45.2 : Circuit level simulation program"


def test_missing_ngspice_is_not_read(bare_path):
    found = report.ngspice_version()
    print("missing:", found)
    assert found.startswith("not read (") and "ngspice" in found


def test_failing_ngspice_is_not_read(bare_path):
    program(bare_path, "ngspice", ["** ngspice-45.2 : Circuit level simulation program"], status=3)
    found = report.ngspice_version()
    print("failed:", found)
    assert found.startswith("not read (") and "ngspice -v exited with status 3" in found


def test_ngspice_without_a_version_line_is_not_read(bare_path):
    program(bare_path, "ngspice", ["Circuit level simulation program"])
    found = report.ngspice_version()
    print("no version:", found)
    assert found.startswith("not read (") and "printed no version line" in found


# Project version

def test_commit_is_read(tmp_path):
    git = ["git", "-c", "user.name=OVERT", "-c", "user.email=overt@localhost"]
    subprocess.run([*git, "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "file").write_text("one\n")
    subprocess.run([*git, "-C", str(tmp_path), "add", "file"], check=True)
    subprocess.run([*git, "-C", str(tmp_path), "commit", "-q", "-m", "one"], check=True)
    commit = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    found = report.project_version(tmp_path)
    print("read:", found)
    assert found == f"OVERT {__version__}, commit {commit}"
    (tmp_path / "file").write_text("two\n")
    assert report.project_version(tmp_path) == f"OVERT {__version__}, commit {commit}, with local changes"


def test_commit_outside_a_checkout_is_not_read(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    found = report.project_version(tmp_path)
    print("no checkout:", found)
    assert found.startswith(f"OVERT {__version__}, commit not read (git describe exited with ")


def test_missing_git_is_not_read(tmp_path, bare_path):
    found = report.project_version(tmp_path)
    print("missing:", found)
    assert found.startswith(f"OVERT {__version__}, commit not read (") and "git" in found


def test_versions_are_read_without_a_time_limit(tmp_path, monkeypatch):
    calls = []

    def recorded(command, **options):
        calls.append((command[0], options))
        text = "ngspice-45.2\n" if command[0] == "ngspice" else "abc1234\n"
        return subprocess.CompletedProcess(command, 0, text if options.get("text") else text.encode(), "" if options.get("text") else b"")

    monkeypatch.setattr(subprocess, "run", recorded)
    monkeypatch.setattr(pool, "VERSIONS", {})
    report.ngspice_version.cache_clear()
    try:
        report.ngspice_version()
        report.project_version(tmp_path)
    finally:
        report.ngspice_version.cache_clear()
    print("calls:", calls)
    assert [name for name, _ in calls] == ["ngspice", "git"]
    for name, options in calls:
        assert "timeout" not in options, name


# Kit Liberty row

def test_kit_liberty_row_names_what_the_kit_gave():
    result = made_up_result()
    lines = report.provenance(result.corner, [result], None)
    row = next(line for line in lines if line.startswith("| sg13g2_dfrbp_1 kit Liberty |"))
    print(row)
    assert "sg13g2_stdcell_typ_1p20V_25C.lib (sha256 " in row
    missing = [attribute for attribute in KIT_ATTRIBUTES if not named(row, attribute)]
    assert not missing, f"the kit Liberty row does not name {missing}"

    # The grids of the absent corner are its shipped neighbour's
    row = next(line for line in lines if line.startswith("| sg13g2_dfrbp_1 index grids |"))
    print(row)
    assert "the kit's corner slow_1p08V_125C, the shipped neighbour of this absent corner" in row
    assert "sg13g2_stdcell_slow_1p08V_125C.lib (sha256 " in row
    missing = [attribute for attribute in GRID_ATTRIBUTES[1:] if not named(row, attribute)]
    assert not missing, f"the index grids row does not name {missing}"
