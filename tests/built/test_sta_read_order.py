# OpenSTA read order of the written library beside the kit's

import os
import re
import shutil
import subprocess
from bisect import bisect_right
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from afterbuild import ROOT
from overt.kits import adapter
from overt.kits.liberty_header import cell_text, plain

SCRIPT = ROOT / "sta/synchroniser.tcl"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

# The first flop's Q drives the second flop's D and nothing else, with no parasitics, no set_load and no
# wire load model. Its load is therefore the D pin's rise_capacitance for a rising Q and fall_capacitance
# for a falling Q, taken from the library that times the flop. The load OpenSTA prints is held to it.
EDGES = {"^": ("cell_rise", "rise_capacitance"), "v": ("cell_fall", "fall_capacitance")}

# Both libraries are in ns and pF, and the reports carry 6 decimals, so a figure read back is rounded
# by at most 0.0005 ps or 0.0005 fF.
ROUNDING = 0.5e-6
TOLERANCE = 0.05e-3 + ROUNDING


def bilinear(slews, loads, values, slew, load):
    """values[i][j] at slews[i] and loads[j], interpolated linearly in both axes; no extrapolation."""
    def interval(index, value, axis):
        if not index[0] <= value <= index[-1]:
            pytest.fail(f"{axis} {value} lies outside the index {index[0]} to {index[-1]}")
        start = min(bisect_right(index, value) - 1, len(index) - 2)
        return start, (value - index[start]) / (index[start + 1] - index[start])

    row, across = interval(slews, slew, "slew")
    column, up = interval(loads, load, "load")
    return ((1 - across) * (1 - up) * values[row][column] + across * (1 - up) * values[row + 1][column]
            + (1 - across) * up * values[row][column + 1] + across * up * values[row + 1][column + 1])


def units(text, path):
    """Fail unless a library header gives times in ns and capacitances in pF."""
    time = re.search(r'(?m)^\s*time_unit\s*:\s*"?([^";]+?)"?\s*;', text[:20000])
    load = re.search(r'(?m)^\s*capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text[:20000])
    if not time or not load:
        pytest.fail(f"{path}: no time_unit or capacitive_load_unit in the header")
    if time[1] != "1ns" or float(load[1]) != 1 or load[2].lower() != "pf":
        pytest.fail(f"{path}: units {time[1]} and {load[1]} {load[2]}, where the comparison reads ns and pF")


def flop_tables(path):
    """Clock-to-Q tables and D capacitances of the flop in a Liberty file, in ns and pF."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    text = path.read_text(errors="replace")
    units(text, path)
    cut, _ = cell_text(text, FLOP)
    if not cut:
        pytest.fail(f"{path}: no complete cell group of {FLOP}")
    cell = parse_liberty("library (cut) {\n" + cut + "\n}\n").get_groups("cell")[0]
    pins = {plain(name): group for group in cell.get_groups("pin") for name in group.args}
    if "D" not in pins or "Q" not in pins:
        pytest.fail(f"{path}: {FLOP} lacks pin D or Q")
    arcs = [timing for timing in pins["Q"].get_groups("timing")
            if plain(timing.get_attribute("related_pin")) == "CLK"
            and plain(timing.get_attribute("timing_type")) == "rising_edge"]
    if len(arcs) != 1:
        pytest.fail(f"{path}: {FLOP} has {len(arcs)} rising_edge arcs from CLK to Q, not one")
    found = {}
    for edge, (name, capacitance) in EDGES.items():
        table = arcs[0].get_groups(name)
        if len(table) != 1 or pins["D"].get_attribute(capacitance) is None:
            pytest.fail(f"{path}: {FLOP} lacks {name} from CLK to Q or {capacitance} of D")
        found[edge] = {
            "slews": [float(value) for value in table[0].get_array("index_1").ravel()],
            "loads": [float(value) for value in table[0].get_array("index_2").ravel()],
            "values": table[0].get_array("values").tolist(),
            "load": float(pins["D"].get_attribute(capacitance)),
        }
    return found


def clock_to_q(tables, slew):
    """The table's clock-to-Q of each edge at a slew, with the second flop's D as the only load."""
    return {edge: bilinear(table["slews"], table["loads"], table["values"], slew, table["load"])
            for edge, table in tables.items()}


def run_script(tmp_path, **settings):
    """Run the synchroniser script with the settings in its environment."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    if not SCRIPT.is_file():
        pytest.fail(f"{SCRIPT} is missing")
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=tmp_path,
                          env={**os.environ, **settings}, capture_output=True, text=True)


def run_sta(tmp_path, first, last, slew):
    """Run the script with first as KIT_LIBERTY and last as OVERT_LIBERTY; return its output."""
    for path in (first, last):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    done = run_script(tmp_path, KIT_LIBERTY=str(first), OVERT_LIBERTY=str(last), CLOCK_SLEW=repr(slew))
    assert done.returncode == 0, f"sta exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    return done.stdout


def refused(done, *messages):
    """Require a failed run whose output holds every message."""
    output = done.stdout + done.stderr
    assert done.returncode != 0, output[-2000:]
    for message in messages:
        assert message in output, output[-2000:]


def reported(output, slew):
    """Clock-to-Q and load of each edge from report_dcalc, cross-checked against the path of report_checks."""
    found = {}
    for edge in EDGES:
        block = re.search(rf"(?ms)^CLK \^ -> Q {re.escape(edge)}$(.*?)^\.{{10,}}$", output)
        if not block:
            pytest.fail(f"report_dcalc has no arc CLK ^ -> Q {edge}:\n{output[-3000:]}")
        transition = re.search(r"input_net_transition = ([\d.]+)", block[1])
        load = re.search(r"total_output_net_capacitance = ([\d.]+)", block[1])
        delays = re.findall(r"(?m)^Delay = ([\d.]+)$", block[1])
        if not transition or not load or len(delays) != 1:
            pytest.fail(f"report_dcalc of CLK ^ -> Q {edge} has no single transition, load and delay:\n{block[1]}")
        assert float(transition[1]) == pytest.approx(slew, abs=ROUNDING), "the clock slew did not reach first/CLK"
        found[edge] = {"delay": float(delays[0]), "load": float(load[1])}

    # Match the path's first/Q line with the report_dcalc delay of its edge
    path = re.search(r"(?m)^\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^]) first/Q \(", output)
    if not path:
        pytest.fail(f"report_checks has no line for first/Q:\n{output[-3000:]}")
    assert float(path[3]) == pytest.approx(found[path[5]]["delay"], abs=1e-6), "report_checks and report_dcalc disagree"
    return found


def libraries():
    kit = adapter("sky130")
    return Path(kit.reference_library()), ROOT / "build/lib/sky130" / f"{kit.reference_corner}.lib"


def test_bilinear_off_grid():
    # Check a bilinear surface with unequal corners off the grid, on it, in the last interval and outside it
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    surface = lambda slew, load: 3 + 2 * slew + 0.5 * load + 0.1 * slew * load
    values = [[surface(slew, load) for load in loads] for slew in slews]
    for slew, load in ((1.5, 15.0), (3.0, 35.0), (2.0, 35.0), (4.0, 50.0)):
        print(f"bilinear at slew {slew}, load {load}")
        assert bilinear(slews, loads, values, slew, load) == pytest.approx(surface(slew, load), abs=1e-12)
    with pytest.raises(pytest.fail.Exception):
        bilinear(slews, loads, values, 4.5, 20.0)
    with pytest.raises(pytest.fail.Exception):
        bilinear(slews, loads, values, 2.0, 9.0)


def test_written_library_read_last(tmp_path):
    kit_path, written_path = libraries()
    written = flop_tables(written_path)

    # Time the flop at the third point of the written slew index
    slew = written["^"]["slews"][2]
    expected = clock_to_q(written, slew)
    found = reported(run_sta(tmp_path, kit_path, written_path, slew), slew)
    for edge, figure in found.items():
        print(f"kit first, written last: CLK ^ -> Q {edge} {figure['delay'] * 1e3:.4f} ps, "
              f"written table {expected[edge] * 1e3:.4f} ps at {slew * 1e3:.4f} ps and {written[edge]['load'] * 1e3:.6f} fF")
        assert figure["load"] == pytest.approx(written[edge]["load"], abs=ROUNDING), f"load of Q {edge}"
        assert figure["delay"] == pytest.approx(expected[edge], abs=TOLERANCE), f"clock-to-Q {edge}"


def test_kit_library_read_last(tmp_path):
    kit_path, written_path = libraries()
    written, kit = flop_tables(written_path), flop_tables(kit_path)
    slew = written["^"]["slews"][2]
    own, shipped = clock_to_q(written, slew), clock_to_q(kit, slew)

    # Require the two figures to lie apart, or this order could not be told from the other
    for edge in EDGES:
        print(f"CLK ^ -> Q {edge}: written {own[edge] * 1e3:.4f} ps, kit {shipped[edge] * 1e3:.4f} ps")
        assert abs(own[edge] - shipped[edge]) > 2 * TOLERANCE, f"written and kit clock-to-Q {edge} are too close to tell apart"

    # Swap the libraries, so that OVERT's is read first and the kit's last
    found = reported(run_sta(tmp_path, written_path, kit_path, slew), slew)
    for edge, figure in found.items():
        print(f"written first, kit last: CLK ^ -> Q {edge} {figure['delay'] * 1e3:.4f} ps")
        assert figure["load"] == pytest.approx(kit[edge]["load"], abs=ROUNDING), f"load of Q {edge}"
        assert figure["delay"] == pytest.approx(shipped[edge], abs=TOLERANCE), f"clock-to-Q {edge}"
        assert abs(figure["delay"] - own[edge]) > TOLERANCE


@pytest.mark.parametrize("setting, value, message", [
    ("KIT_LIBERTY", "", "KIT_LIBERTY is not set"),
    ("OVERT_LIBERTY", "missing.lib", "OVERT_LIBERTY = missing.lib is not a readable file"),
    ("CLOCK_SLEW", "fast", "CLOCK_SLEW = fast is not a positive number"),
    ("CLOCK_SLEW", "0", "CLOCK_SLEW = 0 is not a positive number"),
])
def test_script_refuses_bad_setting(tmp_path, setting, value, message):
    kit_path, written_path = libraries()
    print(f"{setting} = {value!r}")
    settings = {"KIT_LIBERTY": str(kit_path), "OVERT_LIBERTY": str(written_path), setting: value}
    refused(run_script(tmp_path, **settings), message)


def test_script_refuses_library_without_flop(tmp_path):
    # Give a written library without the flop, which would leave it timed from the kit alone
    kit_path, _ = libraries()
    other = ROOT / "build/lib/ihp-sg13g2" / f"{adapter('ihp-sg13g2').reference_corner}.lib"
    if not other.is_file():
        pytest.fail(f"{other} is missing: run make first")
    print(f"OVERT_LIBERTY = {other}")
    refused(run_script(tmp_path, KIT_LIBERTY=str(kit_path), OVERT_LIBERTY=str(other)), f"holds no {FLOP}")


def test_script_refuses_library_read_twice(tmp_path):
    # Read one library twice, which OpenSTA only warns about
    _, written_path = libraries()
    print(f"KIT_LIBERTY and OVERT_LIBERTY = {written_path}")
    refused(run_script(tmp_path, KIT_LIBERTY=str(written_path), OVERT_LIBERTY=str(written_path)),
            "OVERT_LIBERTY", "adds no library")
