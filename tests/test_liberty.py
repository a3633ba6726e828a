# Liberty writer and merge

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from overt import liberty
from overt.cell import describe
from overt.characterise import CellResult
from overt.corner import Corner
from overt.errors import ConfigError
from overt.kits import adapter
from overt.kits.liberty_header import read_cell, read_header

ROOT = Path(__file__).resolve().parents[1]
# every attribute and group the writer copies from the kit's Liberty, as the header comment must name it
KIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                  "capacitive_load_unit", "input_threshold_pct_*", "output_threshold_pct_*", "slew_lower_threshold_pct_*",
                  "slew_upper_threshold_pct_*", "slew_derate_from_library", "voltage_map", "normalized_driver_waveform", "area",
                  "cell_footprint", "pg_pin", "pg_type", "voltage_name", "ff", "clocked_on", "next_state", "clear", "preset",
                  "clear_preset_var1", "clear_preset_var2", "direction", "clock", "function", "driver_waveform_rise",
                  "driver_waveform_fall", "related_power_pin", "related_ground_pin")
# what the kit's file of the corner whose index grids were taken gave
GRID_ATTRIBUTES = ("index grids", "max_transition", "max_capacitance")


def made_up_result(slews=3, loads=2):
    """A cell result whose entries all differ, in seconds, farads, joules and watts."""
    kit = adapter("ihp-sg13g2")
    cell = describe(kit, "sg13g2_dfrbp_1", ROOT)
    corner = Corner("slow_1p08V_m40C", "ihp-sg13g2", "ss", 1.08, -40.0)
    result = CellResult(cell, corner, read_header(kit.reference_library()), list(np.geomspace(20e-12, 2e-9, slews)),
                        list(np.geomspace(1e-15, 100e-15, loads)), [20e-12, 1e-9, 2e-9])
    grid = np.arange(slews * loads, dtype=float).reshape(slews, loads)
    for pin in cell.outputs:
        result.clock_to_q[pin] = {kind: (grid + offset) * 1e-11 for offset, kind in enumerate(
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"), 1)}
        result.clock_to_q[pin]["rise_power"] = (grid + 1) * 1e-15
        result.clock_to_q[pin]["fall_power"] = (grid + 2) * 1e-15
        edge = "fall" if pin == "Q" else "rise"
        result.clear[pin] = {f"cell_{edge}": (grid + 7) * 1e-11, f"{edge}_transition": (grid + 8) * 1e-11, f"{edge}_power": (grid + 9) * 1e-15}
    for pin in cell.inputs:
        result.pins[pin] = {"capacitance": 2e-15, "rise_capacitance": 2.1e-15, "fall_capacitance": 1.9e-15,
                            "energy": [("CLK", np.arange(slews) * 1e-15, np.arange(slews) * 2e-15)]}
    result.leakage = [("!CLK&!D&!RESET_B&!Q", 400e-12), ("CLK&D&RESET_B&Q", 600e-12)]
    for kind in ("setup", "hold"):
        for edge in (0, 1):
            result.constraints[("D", kind, edge)] = np.arange(9, dtype=float).reshape(3, 3) * 1e-11 - 2e-11
    return result


def test_units_follow_the_kit_header(tmp_path):
    path = liberty.write(tmp_path / "cell.lib", made_up_result().corner, [made_up_result()])
    text = path.read_text()
    library = parse_liberty(text)
    assert library["time_unit"] == "1ns" and library["leakage_power_unit"] == "1pW"
    cell = library.get_groups("cell")[0]
    # 400 pW in pW, 2 fF in pF
    assert [float(group["value"]) for group in cell.get_groups("leakage_power")] == pytest.approx([400, 600], abs=0.01)
    clock = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "CLK")
    assert float(clock["capacitance"]) == pytest.approx(0.002, abs=0.00001)
    assert library["nom_voltage"] == pytest.approx(1.08, abs=0.001) and library["nom_temperature"] == pytest.approx(-40, abs=0.01)
    # a table in ns, first entry 1e-11 s
    assert re.search(r'cell_rise \(overt_delay_3x2\) \{\s*index_1 \("0\.02, 0\.2, 2"\);\s*index_2 \("0\.001, 0\.1"\);\s*values \( \\\s*"0\.01, 0\.02"', text)
    print(text[:400])


def test_opensta_and_yosys_read_it(tmp_path):
    path = liberty.write(tmp_path / "cell.lib", made_up_result().corner, [made_up_result()])
    sta = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n",
                         capture_output=True, text=True)
    print(sta.stdout, sta.stderr)
    assert "CELLS 1" in sta.stdout
    assert not re.search(r"(?im)^(warning|error)", sta.stdout + sta.stderr)
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stderr


def test_merge_keeps_every_cell_and_template(tmp_path):
    first, second = made_up_result(), made_up_result(slews=4, loads=3)
    second.cell.name = "sg13g2_dfrbp_copy"
    liberty.write(tmp_path / "corner/a.lib", first.corner, [first])
    liberty.write(tmp_path / "corner/b.lib", second.corner, [second])
    merged = liberty.merge(sorted((tmp_path / "corner").glob("*.lib")), tmp_path / "corner.lib")
    text = merged.read_text()
    library = parse_liberty(text)
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_copy"]
    assert "lu_table_template (overt_delay_3x2)" in text and "lu_table_template (overt_delay_4x3)" in text
    assert text.count("library (") == 1


def test_merge_refuses_an_empty_corner(tmp_path):
    with pytest.raises(ConfigError, match="none.lib"):
        liberty.merge([], tmp_path / "none.lib")


def test_merge_refuses_a_cut_cell(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text("library (x) {\n  cell (y) {\n    area : 1;\n")
    with pytest.raises(ConfigError, match="cut.lib"):
        liberty.merge([cut], tmp_path / "cut_merged.lib")
    assert not (tmp_path / "cut_merged.lib").exists()


def named(text, attribute):
    return re.search(rf"(?<![\w-]){re.escape(attribute)}(?![\w-])", text) is not None


def test_header_comment_names_what_the_kit_gave(tmp_path):
    first, second = made_up_result(), made_up_result(slews=4, loads=3)
    second.cell.name = "sg13g2_dfrbp_copy"
    written = [liberty.write(tmp_path / "corner/a.lib", first.corner, [first]),
               liberty.write(tmp_path / "corner/b.lib", second.corner, [second])]
    merged = liberty.merge(written, tmp_path / "corner.lib")
    for path in written + [merged]:
        text = path.read_text()
        comment = text[:text.index("*/")]
        print(f"{path.name}:", comment)
        assert "sg13g2_stdcell_typ_1p20V_25C.lib" in comment
        missing = [attribute for attribute in KIT_ATTRIBUTES + GRID_ATTRIBUTES if not named(comment, attribute)]
        assert not missing, f"{path.name} does not name {missing}"
        assert "nom_voltage, nom_temperature" in comment and "are the corner's" in comment


def test_named_kit_attributes_are_the_kit_s(tmp_path):
    result = made_up_result()
    path = liberty.write(tmp_path / "cell.lib", result.corner, [result])
    own, kit = read_cell(path, "sg13g2_dfrbp_1"), result.cell.view
    assert own.area == kit.area and own.footprint == kit.footprint and own.pg_pins == kit.pg_pins
    assert own.storage == kit.storage
    for name, pin in own.pins.items():
        print(name, pin)
        assert pin == kit.pins[name], name
    header = read_header(path)
    assert header.thresholds == result.header.thresholds and header.time_unit == result.header.time_unit
    assert set(header.voltage_map) == {pg["voltage_name"] for pg in kit.pg_pins.values()}
