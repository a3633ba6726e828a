# Cost table and cell list of the corner report

from pathlib import Path
from types import SimpleNamespace

import pytest

from overt import report
from overt.characterise import CellResult
from overt.corner import Corner
from overt.kits import adapter
from overt.kits.liberty_header import read_header

IHP = Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.20, 25)
DONE = {"settle": "done", "clock-to-q": "done", "clear": "done", "clear-inner": "done", "pins": "done", "leakage": "done", "setup-hold": "done"}


def made(status=None, cpu=None, transients=None, error=""):
    kit = adapter("ihp-sg13g2")
    cell = SimpleNamespace(name="sg13g2_dfrbp_1", netlist_path=str(kit.netlist_source()))
    return CellResult(cell, IHP, read_header(kit.reference_library()), [], [], [], cpu=dict(cpu or {}),
                      transients=dict(transients or {}), status=dict(status or {}), error=error)


def row(result):
    line = report.cost_table([result])[2]
    print(line)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    return dict(zip(report.STEPS + ("total",), cells[2:]))


def test_a_written_cell_adds_the_inner_clear_arcs_to_clear():
    cpu = {"settle": 1.03, "clock-to-q": 57.84, "clear": 20.25, "clear-inner": 54.96, "pins": 21.3, "leakage": 2.1,
           "setup-hold": 93.04}
    transients = {"settle": 1, "clock-to-q": 7, "clear": 2, "clear-inner": 7, "pins": 7, "leakage": 1, "setup-hold": 266}
    cells = row(made(DONE, cpu, transients))
    assert cells == {"settle": "1.0 s, 1", "clock-to-q": "57.8 s, 7", "clear": "75.2 s, 9", "pins": "21.3 s, 7",
                     "leakage": "2.1 s, 1", "setup-hold": "93.0 s, 266", "total": "250.5 s, 291"}


def test_failed_not_run_and_none_are_never_a_zero_figure():
    status = dict(DONE, clear="failed", **{"clear-inner": "not run"}, leakage="none", pins="failed")
    cpu = {"settle": 0.5, "clock-to-q": 10.0, "clear": 4.5, "pins": 0.0, "leakage": 0.0, "setup-hold": 30.0}
    transients = {"settle": 2, "clock-to-q": 7, "clear": 1, "pins": 0, "leakage": 0, "setup-hold": 100}
    cells = row(made(status, cpu, transients, error="two decks failed"))
    assert cells["clear"] == "failed (4.5 s, 1), inner arcs not run"
    assert cells["pins"] == "failed"
    assert cells["leakage"] == "none"
    assert cells["total"] == "45.0 s, 110 (part failed)"


def test_a_step_that_never_ran_reads_not_run():
    status = dict(DONE, clear="not run", **{"clear-inner": "not run"})
    cells = row(made(status, {"settle": 0.5, "clock-to-q": 1.0}, {"settle": 1, "clock-to-q": 1}))
    assert cells["clear"] == "not run"
    assert cells["total"] == "1.5 s, 2 (part not run)"


def test_a_result_without_states_reads_not_run_where_it_has_no_cost():
    cells = row(made(error="a made-up failure"))
    assert all(cells[step] == "not run" for step in report.STEPS), cells
    assert cells["total"] == "0.0 s, 0 (part not run)"


def test_the_corner_report_names_every_failed_deck_and_counts_what_ran(tmp_path):
    error = ("2 failures: ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/clear-corners-1: ngspice printed \"timestep too small\" "
             "(log a.log); ihp-sg13g2/typ_1p20V_25C/sg13g2_dfrbp_1/setup-hold-2: measure hold_r0 failed (log b.log)")
    status = dict(DONE, clear="failed", **{"clear-inner": "not run"}, **{"setup-hold": "failed"})
    cpu = {"settle": 1.0, "clock-to-q": 21.5, "clear": 12.3, "pins": 15.0, "leakage": 2.0, "setup-hold": 17.5}
    transients = {"settle": 1, "clock-to-q": 7, "clear": 1, "pins": 7, "leakage": 1, "setup-hold": 60}
    written = report.write(tmp_path, [IHP], [made(status, cpu, transients, error)], root=None)
    text = (tmp_path / "ihp-sg13g2/typ_1p20V_25C.md").read_text()
    listed = next(line for line in text.splitlines() if line.startswith("- sg13g2_dfrbp_1:"))
    print(listed)
    assert "clear-corners-1: ngspice printed \"timestep too small\"" in listed
    assert "setup-hold-2: measure hold_r0 failed" in listed
    summary = report.SUMMARY.search(text)
    assert summary[2] == "1" and float(summary[3]) == pytest.approx(69.3, abs=0.05)
    assert "| ihp-sg13g2 | [typ_1p20V_25C](ihp-sg13g2/typ_1p20V_25C.md) | 0 | 1 | 69.3 |" in written.read_text()
    assert "| sg13g2_dfrbp_1 | typ_1p20V_25C | 1.0 s, 1 | 21.5 s, 7 | failed (12.3 s, 1), inner arcs not run |" in text
