# Index grids of each corner and the shipped neighbour of an absent one

import re
from pathlib import Path

import pytest

from overt import liberty, report
from overt.characterise import context_of
from overt.cli import main
from overt.corner import Corner
from overt.errors import ConfigError
from overt.kits import adapter
from overt.kits.base import Kit
from overt.kits.liberty_header import ShippedCorner, cell_text, header_text, read_header
from test_liberty import made_up_result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/config"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"

NEIGHBOURS = [
    (Corner("ss_125C_1v60", "sky130", "ss", 1.60, 125.0), "ss_100C_1v60"),
    (Corner("ff_n40C_1v80", "sky130", "ff", 1.80, -40.0), "ff_n40C_1v76"),
    (Corner("tt_125C_1v80", "sky130", "tt", 1.80, 125.0), "tt_100C_1v80"),
    (Corner("slow_1p08V_m40C", "ihp-sg13g2", "ss", 1.08, -40.0), "slow_1p08V_125C"),
    (Corner("fast_1p32V_125C", "ihp-sg13g2", "ff", 1.32, 125.0), "fast_1p32V_m40C"),
    (Corner("ss_0p63V_125C", "asap7", "ss", 0.63, 125.0), "ss_0p63V_100C"),
    (Corner("ff_0p77V_m40C", "asap7", "ff", 0.77, -40.0), "ff_0p77V_0C"),
]


# Neighbours on the kits

@pytest.mark.parametrize("corner, expected", NEIGHBOURS, ids=[corner.label for corner, _ in NEIGHBOURS])
def test_an_absent_corner_takes_its_shipped_neighbour(corner, expected):
    kit = adapter(corner.kit)
    found = kit.neighbour(corner)
    print(f"{corner.label} takes the grids of {found.name}")
    assert kit.shipped_match(corner) is None
    assert found.name == expected


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2", "asap7"])
def test_a_shipped_corner_takes_its_own_grids(kit_name):
    kit = adapter(kit_name)
    for shipped in kit.shipped:
        corner = Corner(shipped.name, kit_name, shipped.process, shipped.vdd, shipped.temp)
        assert kit.neighbour(corner) == shipped, shipped.name

    # 0.6 C past the match of 0.5 C the corner is absent, and still takes the same file
    corner = Corner("ss_100p6C_1v60", "sky130", "ss", 1.60, 100.6) if kit_name == "sky130" else None
    if corner is not None:
        assert kit.shipped_match(corner) is None and kit.neighbour(corner).name == "ss_100C_1v60"


@pytest.mark.parametrize("corner, expected", [
    (Corner("sf_100C_1v60", "sky130", "sf", 1.60, 100.0), "tt_100C_1v80"),
    (Corner("fs_025C_1v70", "sky130", "fs", 1.70, 25.0), "tt_025C_1v80"),
    (Corner("sf_1p20V_25C", "ihp-sg13g2", "sf", 1.20, 25.0), "typ_1p20V_25C"),
    (Corner("fs_1p45V_125C", "ihp-sg13g2", "fs", 1.45, 125.0), "typ_1p50V_25C"),
], ids=lambda value: value.label if isinstance(value, Corner) else value)
def test_a_process_without_tables_takes_typical(corner, expected):
    assert adapter(corner.kit).neighbour(corner).name == expected


# Neighbours on made-up kits

class MadeUp(Kit):
    name = "nokit"


def made_up_kit(*shipped):
    kit = MadeUp()
    kit.shipped = [ShippedCorner(name, process, vdd, temp, Path(f"{name}.lib")) for name, process, vdd, temp in shipped]
    return kit


NEAR_SUPPLY = ("tt_100C_1v78", "tt", 1.78, 100.0)
NEAR_TEMPERATURE = ("tt_025C_1v70", "tt", 1.70, 25.0)


@pytest.mark.parametrize("order", [(NEAR_SUPPLY, NEAR_TEMPERATURE), (NEAR_TEMPERATURE, NEAR_SUPPLY)], ids=["supply first", "supply last"])
def test_nearest_supply_comes_before_nearest_temperature(order):
    # 0.02 V and 75 C from the one, 0.08 V and 0 C from the other
    corner = Corner("tt_025C_1v76", "nokit", "tt", 1.76, 25.0)
    assert made_up_kit(*order).neighbour(corner).name == "tt_100C_1v78"


@pytest.mark.parametrize("order", [(("tt_050C_1v80", "tt", 1.80, 50.0), ("tt_000C_1v80", "tt", 1.80, 0.0)),
                                   (("tt_000C_1v80", "tt", 1.80, 0.0), ("tt_050C_1v80", "tt", 1.80, 50.0))])
def test_a_tie_goes_to_the_first_name(order):
    # the same supply and 25 C either side; the file at 25 C lies 0.15 V off
    corner = Corner("tt_025C_1v80", "nokit", "tt", 1.80, 25.0)
    assert made_up_kit(*order, ("tt_025C_1v95", "tt", 1.95, 25.0)).neighbour(corner).name == "tt_000C_1v80"


@pytest.mark.parametrize("order", [(("low_0p63V_25C", "tt", 0.63, 25.0), ("high_0p77V_25C", "tt", 0.77, 25.0)),
                                   (("high_0p77V_25C", "tt", 0.77, 25.0), ("low_0p63V_25C", "tt", 0.63, 25.0))])
def test_supplies_equally_far_in_volts_tie(order):
    # 0.70 - 0.63 and 0.77 - 0.70 differ in the last bits of a float, and must still tie
    corner = Corner("tt_0p70V_25C", "nokit", "tt", 0.70, 25.0)
    assert made_up_kit(*order).neighbour(corner).name == "high_0p77V_25C"


def test_the_same_process_comes_before_a_nearer_typical():
    kit = made_up_kit(("tt_025C_1v60", "tt", 1.60, 25.0), ("ss_n40C_1v28", "ss", 1.28, -40.0))
    assert kit.neighbour(Corner("ss_025C_1v60", "nokit", "ss", 1.60, 25.0)).name == "ss_n40C_1v28"


def test_a_kit_without_shipped_corners_is_refused():
    with pytest.raises(ConfigError) as caught:
        made_up_kit().neighbour(Corner("tt_025C_1v80", "nokit", "tt", 1.80, 25.0))
    print(caught.value)
    assert "kit = 'nokit'" in str(caught.value) and "\n" not in str(caught.value)


def test_a_process_without_tables_nor_typical_is_refused():
    with pytest.raises(ConfigError) as caught:
        made_up_kit(("ss_n40C_1v28", "ss", 1.28, -40.0)).neighbour(Corner("ff_025C_1v80", "nokit", "ff", 1.80, 25.0))
    print(caught.value)
    assert "process = 'ff'" in str(caught.value) and "\n" not in str(caught.value)


# Grids of a context

def in_units(context):
    """Slews in ps, loads in fF and constraint slews in ps."""
    return ([slew * 1e12 for slew in context.slews], [load * 1e15 for load in context.loads],
            [slew * 1e12 for slew in context.constraint_slews])


def test_a_shipped_ss_corner_takes_its_own_grids():
    slews, loads, constraint = in_units(context_of(Corner("ss_100C_1v60", "sky130", "ss", 1.60, 100.0), DFXTP, ROOT))
    print(slews, loads, constraint)
    assert slews[0] == pytest.approx(10, abs=0.01) and slews[-1] == pytest.approx(5000, abs=0.01)
    assert loads[0] == pytest.approx(0.5, abs=0.01) and loads[-1] == pytest.approx(346.38, abs=0.01)
    assert constraint == pytest.approx([10, 2500, 5000], abs=0.01)


def test_the_reference_corner_keeps_its_grids():
    slews, loads, constraint = in_units(context_of(Corner("tt_025C_1v80", "sky130", "tt", 1.80, 25.0), DFXTP, ROOT))
    print(slews, loads, constraint)
    assert slews[-1] == pytest.approx(1500, abs=0.01) and loads[-1] == pytest.approx(162.06, abs=0.01)
    assert constraint == pytest.approx([10, 500, 1500], abs=0.01)


def test_an_absent_corner_takes_the_grids_of_its_neighbour():
    absent = context_of(Corner("ss_125C_1v60", "sky130", "ss", 1.60, 125.0), DFXTP, ROOT)
    shipped = context_of(Corner("ss_100C_1v60", "sky130", "ss", 1.60, 100.0), DFXTP, ROOT)
    assert in_units(absent) == in_units(shipped)
    assert absent.header.path == shipped.header.path == adapter("sky130").reference_library()
    assert absent.grid.name == shipped.grid.name == "ss_100C_1v60"


def neighbour_file(monkeypatch, path):
    """Make every sky130 corner take its grids from the file at path."""
    kit = adapter("sky130")
    monkeypatch.setattr(kit, "neighbour", lambda corner: ShippedCorner("ss_100C_1v60", "ss", 1.6, 100.0, path))


def test_grids_are_read_in_the_units_of_their_own_file(monkeypatch, tmp_path):
    # The ss file's header and cell with the time unit in ps and the load unit in fF, so every index reads 1000 times smaller
    shipped = next(found.path for found in adapter("sky130").shipped if found.name == "ss_100C_1v60")
    text = shipped.read_text()
    head = header_text(shipped).rstrip().removesuffix("}")
    assert head.count('time_unit : "1ns"') == 1 and head.count("capacitive_load_unit(1.0000000000, \"pf\")") == 1
    head = head.replace('time_unit : "1ns"', 'time_unit : "1ps"').replace('capacitive_load_unit(1.0000000000, "pf")',
                                                                          'capacitive_load_unit(1.0000000000, "ff")')
    path = tmp_path / "scaled.lib"
    path.write_text(head + cell_text(text, DFXTP)[0] + "\n}\n")
    assert read_header(path).time_scale == 1e-12
    neighbour_file(monkeypatch, path)
    slews, loads, constraint = in_units(context_of(Corner("ss_125C_1v60", "sky130", "ss", 1.60, 125.0), DFXTP, ROOT))
    print(slews, loads, constraint)
    assert slews[-1] == pytest.approx(5, abs=0.00001) and loads[-1] == pytest.approx(0.34638, abs=0.00001)
    assert constraint == pytest.approx([0.01, 2.5, 5], abs=0.00001)


def test_a_cell_missing_from_the_neighbour_file_is_refused(monkeypatch, tmp_path):
    path = tmp_path / "other.lib"
    path.write_text("library (other) {\n}\n")
    neighbour_file(monkeypatch, path)
    with pytest.raises(ConfigError) as caught:
        context_of(Corner("ss_125C_1v60", "sky130", "ss", 1.60, 125.0), DFXTP, ROOT)
    message = str(caught.value)
    print(message)
    assert DFXTP in message and str(path) in message and "\n" not in message


@pytest.mark.parametrize("index", ["index_1", "index_2"], ids=["slews swapped", "load repeated"])
def test_a_garbled_grid_index_is_refused(monkeypatch, tmp_path, index):
    shipped = next(found.path for found in adapter("sky130").shipped if found.name == "tt_025C_1v80")
    cell = cell_text(shipped.read_text(), DFXTP)[0]
    found = re.search(r'cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\(("[^"]*")\);\s*index_2\s*\(("[^"]*")\)', cell)
    original = found[1] if index == "index_1" else found[2]
    values = original.strip('"').split(", ")

    # The first two slews swapped, or the last load repeated
    values = [values[1], values[0], *values[2:]] if index == "index_1" else values[:-1] + values[-2:-1]
    cell = cell.replace(original, '"' + ", ".join(values) + '"')
    path = tmp_path / "garbled.lib"
    path.write_text(header_text(shipped).rstrip().removesuffix("}") + cell + "\n}\n")
    neighbour_file(monkeypatch, path)
    with pytest.raises(ConfigError) as caught:
        context_of(Corner("ss_125C_1v60", "sky130", "ss", 1.60, 125.0), DFXTP, ROOT)
    message = str(caught.value)
    print(message)
    assert f"the cell_rise {index} of garbled.lib is not a rising list" in message and "\n" not in message


def test_every_shipped_file_has_the_units_and_thresholds_of_the_reference():
    for kit_name in ("sky130", "ihp-sg13g2", "asap7"):
        kit = adapter(kit_name)
        reference = read_header(kit.reference_library())
        for shipped in kit.shipped:
            header = read_header(shipped.path)
            for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
                        "capacitive_load_unit", "thresholds", "slew_derate_from_library"):
                assert getattr(header, key) == getattr(reference, key), f"{shipped.path.name}: {key}"
        print(f"{kit_name}: {len(kit.shipped)} files agree with {reference.path.name}")


# The grid's corner in the written files

def test_the_header_comment_names_the_grid_corner(tmp_path):
    absent = made_up_result()
    shipped = made_up_result()
    shipped.corner = Corner("typ_1p20V_25C", "ihp-sg13g2", "tt", 1.20, 25.0)
    shipped.grid = adapter("ihp-sg13g2").neighbour(shipped.corner)
    for result, name in ((absent, "slow_1p08V_125C"), (shipped, "typ_1p20V_25C")):
        text = liberty.write(tmp_path / f"{result.corner.name}.lib", result.corner, [result]).read_text()
        comment = " ".join(text[:text.index("*/")].split())
        print(comment)
        assert result.grid.name == name
        assert f"The index grids come from the kit's Liberty sg13g2_stdcell_{name}.lib" in comment
        assert f"the kit's index of corner {name}" in comment and f"the setup index of corner {name}" in comment


def test_the_corner_report_names_the_grid_corner():
    result = made_up_result()
    text = report.corner_text(result.corner, [result])
    line = next(line for line in text.splitlines() if line.startswith("- sg13g2_dfrbp_1: written"))
    print(line)
    assert line.endswith("from the kit's index of corner slow_1p08V_125C.")


# The corners command

def test_corners_names_the_neighbour_of_every_listed_corner(capsys):
    for kit_name in ("sky130", "ihp-sg13g2", "asap7"):
        assert main(["--root", str(ROOT), "corners", kit_name, "--corners", str(CASES / "corners_neighbours.toml")]) == 0
        lines = capsys.readouterr().out.splitlines()
        print("\n".join(lines))
        assert lines[0].split()[:6] == ["corner", "process", "vdd", "temp", "grids", "of"]
        rows = {line.split()[0]: line.split() for line in lines[1:] if "listed" in line}
        for corner, expected in NEIGHBOURS:
            if corner.kit == kit_name:
                assert rows[corner.name][4] == expected and rows[corner.name][5:] == ["listed,", "absent", "from", "the", "kit"]
        if kit_name == "sky130":
            assert rows["ss_100C_1v60"][4:] == ["ss_100C_1v60", "listed,", "shipped", "as", "ss_100C_1v60"]
