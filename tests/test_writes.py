# Writes on a full or read-only disk

import errno
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

import overt.characterise
import overt.errors
from overt import config, liberty, pool
from overt.characterise import CellResult
from overt.cli import main
from overt.errors import WriteError, check_writable, write_file
from overt.kits import adapter
from overt.kits.liberty_header import read_header
from test_liberty import made_up_result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/config"
RUN = ["run", "--corners", str(CASES / "corners_ihp.toml"), "--cells", str(CASES / "cells_ihp.toml"), "--jobs", "1"]
FULL = os.strerror(errno.ENOSPC)


class CutFile:
    """A file that takes the first bytes of a write and then reports a full disk, as the kernel does."""

    def __init__(self, file, keep):
        self.file, self.keep = file, keep

    def write(self, text):
        self.file.write(text[: self.keep])
        self.file.flush()
        raise OSError(errno.ENOSPC, FULL)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.file.close()

    def __getattr__(self, name):
        return getattr(self.file, name)


def full_disk(monkeypatch, named="", keep=8192):
    """Cut every write of overt.errors to a file whose name holds named."""
    real = open

    def cut(path, mode="r", *arguments, **options):
        file = real(path, mode, *arguments, **options)
        return CutFile(file, keep) if "w" in mode and named in Path(path).name else file

    monkeypatch.setattr(overt.errors, "open", cut, raising=False)


def read_only(monkeypatch):
    """Refuse every write of overt.errors, as a read-only folder does for a user other than root."""

    def refused(path, mode="r", *arguments, **options):
        if "w" in mode:
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(path))
        return open(path, mode, *arguments, **options)

    monkeypatch.setattr(overt.errors, "open", refused, raising=False)


def no_simulation(monkeypatch):
    """Record any deck rendered or simulated; a refused build must come before both."""
    called = []
    monkeypatch.setattr(pool, "run", lambda *arguments, **options: called.append("pool.run") or [])
    monkeypatch.setattr(overt.characterise, "context_of", lambda *arguments, **options: called.append("context_of"))
    return called


def failed_cell(monkeypatch):
    """Have characterise return one IHP cell that failed, without rendering or simulating it."""
    corners, _ = config.load(ROOT, CASES / "corners_ihp.toml", CASES / "cells_ihp.toml")
    kit = adapter("ihp-sg13g2")
    cell = SimpleNamespace(name="sg13g2_dfrbp_1", netlist_path=str(kit.netlist_source()))
    failed = CellResult(cell, corners[0], read_header(kit.reference_library()), [], [], [], error="a made-up failure")
    monkeypatch.setattr(overt.characterise, "characterise", lambda *arguments, **options: [failed])


def one_line(capsys):
    error = capsys.readouterr().err.strip()
    print(error)
    assert error and "\n" not in error and "Traceback" not in error
    return error


def leftovers(folder):
    return sorted(str(path) for path in Path(folder).rglob("*") if path.name.endswith(".tmp") or ".probe." in path.name)


def test_a_cut_write_leaves_the_old_file_and_no_temporary(monkeypatch, tmp_path):
    path = tmp_path / "lib/cell.lib"
    path.parent.mkdir()
    path.write_text("old\n")
    full_disk(monkeypatch)
    with pytest.raises(WriteError) as caught:
        write_file(path, "x" * 24433)
    print(caught.value)
    assert str(caught.value) == f"cannot write {path}: {FULL}"
    assert path.read_text() == "old\n"
    assert sorted(path.parent.iterdir()) == [path]


def test_a_whole_write_replaces_the_file(tmp_path):
    path = tmp_path / "new/cell.lib"
    write_file(path, "x" * 24433)
    write_file(path, "y" * 10)
    assert path.read_text() == "y" * 10
    assert sorted(path.parent.iterdir()) == [path]


def test_the_probe_names_a_file_in_the_place_of_a_folder(tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    for folder, folders in ((tmp_path / "build", ("cache",)), (tmp_path / "build/bench", ("runs",))):
        with pytest.raises(WriteError) as caught:
            check_writable(folder, folders)
        print(caught.value)
        assert str(caught.value) == f"cannot write {folder}: {tmp_path / 'build'} is a file, not a folder"


def test_the_probe_leaves_its_folders_empty(tmp_path):
    check_writable(tmp_path / "build", ("cache", "runs", "lib", "report"))
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["cache", "lib", "report", "runs"]
    assert not any((tmp_path / "build").rglob("*.*"))


def test_run_into_a_file_in_the_place_of_build_stops_before_any_deck(capsys, monkeypatch, tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    called = no_simulation(monkeypatch)
    assert main(["--root", str(tmp_path), *RUN]) == 1
    assert one_line(capsys) == f"overt: cannot write {tmp_path / 'build'}: {tmp_path / 'build'} is a file, not a folder"
    assert called == []
    assert (tmp_path / "build").read_text() == "not a folder\n"


def test_bench_into_a_file_in_the_place_of_build_stops_before_any_deck(capsys, monkeypatch, tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    called = no_simulation(monkeypatch)
    assert main(["--root", str(tmp_path), "bench", *RUN[1:]]) == 1
    assert one_line(capsys) == f"overt: cannot write {tmp_path / 'build'}: {tmp_path / 'build'} is a file, not a folder"
    assert called == []


def test_run_into_a_read_only_build_stops_before_any_deck(capsys, monkeypatch, tmp_path):
    called = no_simulation(monkeypatch)
    read_only(monkeypatch)
    assert main(["--root", str(tmp_path), *RUN]) == 1
    assert one_line(capsys) == f"overt: cannot write {tmp_path / 'build'}: {os.strerror(errno.EACCES)}"
    assert called == []
    assert leftovers(tmp_path) == []


def test_a_full_disk_at_the_report_keeps_the_files_written_before(capsys, monkeypatch, tmp_path):
    failed_cell(monkeypatch)
    folder = tmp_path / "build/report"
    folder.mkdir(parents=True)
    (folder / "report.md").write_text("old index\n")
    full_disk(monkeypatch, named="report.md", keep=10)
    assert main(["--root", str(tmp_path), *RUN]) == 1
    assert one_line(capsys) == f"overt: cannot write {folder / 'report.md'}: {FULL}"
    assert (folder / "report.md").read_text() == "old index\n"
    assert "Summary: 0 cells written, 1 left out" in (folder / "ihp-sg13g2/typ_1p20V_25C.md").read_text()
    assert leftovers(tmp_path) == []


def test_a_full_disk_at_the_error_section_keeps_the_report(capsys, monkeypatch, tmp_path):
    failed_cell(monkeypatch)
    assert main(["--root", str(tmp_path), *RUN]) == 1
    capsys.readouterr()
    path = tmp_path / "build/report/ihp-sg13g2/typ_1p20V_25C.md"
    before = path.read_text()
    full_disk(monkeypatch, named="typ_1p20V_25C.md", keep=100)
    assert main(["--root", str(tmp_path), "report", *RUN[1:5]]) == 1
    assert one_line(capsys) == f"overt: cannot write {path}: {FULL}"
    assert path.read_text() == before
    assert leftovers(tmp_path) == []


def test_a_full_disk_at_the_merge_keeps_the_merged_library(capsys, monkeypatch, tmp_path):
    made = made_up_result()
    made.corner = config.load(ROOT, *RUN[2:5:2])[0][0]
    made.grid = adapter("ihp-sg13g2").neighbour(made.corner)
    folder = tmp_path / "build/lib/ihp-sg13g2/typ_1p20V_25C"
    liberty.write(folder / "sg13g2_dfrbp_1.lib", made.corner, [made], run="an earlier run")
    folder.with_suffix(".lib").write_text("old library\n")
    full_disk(monkeypatch, named="typ_1p20V_25C.lib", keep=20)
    assert main(["--root", str(tmp_path), "merge", *RUN[1:5]]) == 1
    assert one_line(capsys) == f"overt: cannot write {folder.with_suffix('.lib')}: {FULL}"
    assert folder.with_suffix(".lib").read_text() == "old library\n"
    assert leftovers(tmp_path) == []


def refused_in(monkeypatch, folder):
    """Refuse every write of overt.errors inside folder, as a read-only folder does for a user other than root."""
    real = open

    def refused(path, mode="r", *arguments, **options):
        if "w" in mode and Path(path).parent == folder:
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(path))
        return real(path, mode, *arguments, **options)

    monkeypatch.setattr(overt.errors, "open", refused, raising=False)


@pytest.mark.parametrize("corners, cells, folder", [
    ("corners_ihp.toml", "cells_ihp.toml", "lib/ihp-sg13g2/typ_1p20V_25C"),
    ("corners_ihp.toml", "cells_ihp.toml", "report/ihp-sg13g2"),
    ("corners_sky130.toml", "cells_sky130.toml", "extracted"),
    ("corners_sky130.toml", "cells_sky130.toml", "signoff"),
], ids=["corner library", "kit report", "extraction", "extraction report"])
def test_a_read_only_folder_of_the_run_stops_it_before_any_deck(capsys, monkeypatch, tmp_path, corners, cells, folder):
    called = no_simulation(monkeypatch)
    refused_in(monkeypatch, tmp_path / "build" / folder)
    assert main(["--root", str(tmp_path), "run", "--corners", str(CASES / corners), "--cells", str(CASES / cells)]) == 1
    assert one_line(capsys) == f"overt: cannot write {tmp_path / 'build' / folder}: {os.strerror(errno.EACCES)}"
    assert called == []
    assert leftovers(tmp_path) == []


def test_a_read_only_folder_of_a_missing_corner_stops_the_run_before_any_deck(capsys, monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/ihp-sg13g2.toml").write_text('kind = "models"\nkit = "ihp-sg13g2"\n')
    (tmp_path / "signoff/pending").write_text("ihp-sg13g2:liberty:typ_1p20V_25C/present  not met: a made-up row\n")
    called = no_simulation(monkeypatch)
    refused_in(monkeypatch, tmp_path / "build/missed/ihp-sg13g2/typ_1p20V_25C")
    assert main(["--root", str(tmp_path), *RUN]) == 1
    assert one_line(capsys) == (f"overt: cannot write {tmp_path / 'build/missed/ihp-sg13g2/typ_1p20V_25C'}: "
                                f"{os.strerror(errno.EACCES)}")
    assert called == []


def test_a_full_disk_inside_the_pool_is_one_line(capsys, monkeypatch, tmp_path):
    def full(*arguments, **options):
        raise OSError(errno.ENOSPC, FULL, str(tmp_path / "build/cache/decks/entry.json"))

    monkeypatch.setattr(pool, "run", full)
    monkeypatch.setattr(overt.characterise, "context_of", lambda *arguments: SimpleNamespace(label="ihp"))
    monkeypatch.setattr(overt.characterise.settle, "deck", lambda context: SimpleNamespace(name="ihp/settle"))
    monkeypatch.setattr(overt.characterise, "decks_of", lambda context: {step: [] for step in overt.characterise.STEPS})
    assert main(["--root", str(tmp_path), *RUN]) == 1
    assert one_line(capsys) == f"overt: {tmp_path / 'build/cache/decks/entry.json'}: {FULL}"


def test_an_error_other_than_a_full_or_read_only_disk_keeps_its_traceback(monkeypatch, tmp_path):
    def missing(*arguments, **options):
        raise FileNotFoundError(errno.ENOENT, os.strerror(errno.ENOENT), "ngspice")

    monkeypatch.setattr(pool, "run", missing)
    monkeypatch.setattr(overt.characterise, "context_of", lambda *arguments: SimpleNamespace(label="ihp"))
    monkeypatch.setattr(overt.characterise.settle, "deck", lambda context: SimpleNamespace(name="ihp/settle"))
    monkeypatch.setattr(overt.characterise, "decks_of", lambda context: {step: [] for step in overt.characterise.STEPS})
    with pytest.raises(FileNotFoundError):
        main(["--root", str(tmp_path), *RUN])
