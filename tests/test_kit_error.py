# Error against the kit's tables

import statistics
from pathlib import Path

import pytest

from overt.kit_error import (ComparisonError, Entry, Summary, compare, condition, grid_table, kit_errors, line_table,
                             markdown, read_tables, signoff_errors, signoff_gate, worst)

CASES = Path(__file__).parent / "cases/kit_error"
OWN = CASES / "own_ps_ff.lib"
KIT = CASES / "kit_ns_pf.lib"
CORNER = "typ_1p00V_25C"
PS, FF = 1e-12, 1e-15


def refused(call, *fields):
    """Run a call that must refuse, and check its one-line message."""
    with pytest.raises(ComparisonError) as caught:
        call()
    message = str(caught.value)
    print("refused:", message)
    assert "\n" not in message
    for text in fields:
        assert text in message, message
    return message


# Interpolation

def corner_table():
    """3 by 3 over slew and load, the four corners of every interval all different."""
    return grid_table("test table", [10 * PS, 20 * PS, 40 * PS], [1 * FF, 3 * FF, 7 * FF], [[1, 2, 4], [3, 5, 9], [6, 11, 20]])


def test_bilinear_off_the_grid():
    # slew 12 ps is 0.2 of 10..20, load 2 fF is 0.5 of 1..3; corners 1, 2, 3, 5
    hand = (1 + 0.5 * (2 - 1)) + 0.2 * ((3 + 0.5 * (5 - 3)) - (1 + 0.5 * (2 - 1)))
    found = corner_table().at({"slew": 12 * PS, "load": 2 * FF})
    print(f"first interval: table {found:.6g}, hand calculation {hand:.6g}")
    assert found == pytest.approx(hand, abs=1e-9) and hand == pytest.approx(2.0, abs=1e-9)


def test_bilinear_in_the_last_interval():
    # slew 30 ps is 0.5 of 20..40, load 6 fF is 0.75 of 3..7; corners 5, 9, 11, 20
    hand = (5 + 0.75 * (9 - 5)) + 0.5 * ((11 + 0.75 * (20 - 11)) - (5 + 0.75 * (9 - 5)))
    found = corner_table().at({"slew": 30 * PS, "load": 6 * FF})
    print(f"last interval: table {found:.6g}, hand calculation {hand:.6g}")
    assert found == pytest.approx(hand, abs=1e-9) and hand == pytest.approx(12.875, abs=1e-9)


def test_grid_points_and_ends():
    table = corner_table()
    for slew, load, expected in ((10 * PS, 1 * FF, 1), (40 * PS, 7 * FF, 20), (40 * PS, 1 * FF, 6), (20 * PS, 7 * FF, 9)):
        found = table.at({"slew": slew, "load": load})
        print(f"grid point {slew / PS:g} ps, {load / FF:g} fF: {found:g}, written {expected}")
        assert found == pytest.approx(expected, abs=1e-9)


def test_past_the_range_is_refused():
    table = corner_table()
    refused(lambda: table.at({"slew": 41 * PS, "load": 2 * FF}), "test table", "slew 41 ps", "10 ps to 40 ps")
    refused(lambda: table.at({"slew": 15 * PS, "load": 0.5 * FF}), "test table", "load 0.5 fF", "1 fF to 7 fF")
    refused(lambda: table.at({"slew": 15 * PS}), "test table", "no load")

    # Just past the end by print rounding counts as on it, twice that is refused
    on_end = table.at({"slew": 40 * PS * (1 + 5e-6), "load": 7 * FF})
    print(f"slew 5 ppm past the end: {on_end:g}")
    assert on_end == pytest.approx(20, abs=1e-9)
    refused(lambda: table.at({"slew": 40 * PS * (1 + 20e-6), "load": 7 * FF}), "slew 40.0008 ps")

    # the kit's delay index end against its power index end of one cell, 1.2 ppm apart
    assert table.at({"slew": 40 * PS, "load": 7 * FF * 0.162974 / 0.1629738}) == pytest.approx(20, abs=1e-9)


def test_one_axis_table():
    table = line_table("test line", [10 * PS, 50 * PS, 100 * PS], [1, 3, 8])
    found = table.at({"slew": 75 * PS, "load": 5 * FF})
    print(f"slew 75 ps: table {found:g}, hand calculation {3 + 0.5 * (8 - 3):g}")
    assert found == pytest.approx(5.5, abs=1e-9)
    assert table.at({"slew": 10 * PS}) == pytest.approx(1, abs=1e-9)
    refused(lambda: table.at({"slew": 9 * PS}), "test line", "slew 9 ps")


# Reading

@pytest.fixture(scope="module")
def own():
    return read_tables(OWN, "nokit_dff")


@pytest.fixture(scope="module")
def kit():
    return read_tables(KIT, "nokit_dff")


def test_template_order_transposes(kit):
    setup = kit.constraints[("D", "CLK", "setup_rising", frozenset(), "rise")]
    print("held axes:", [(name, [f"{value / PS:g}" for value in index]) for name, index in setup.axes])
    print("held values, ps:", [f"{value / PS:g}" for value in setup.values])
    assert [name for name, _ in setup.axes] == ["related slew", "constrained slew"]
    assert setup.written_order == ("constrained slew", "related slew")

    # The file's rows are constrained slews, so row 0 column 1 (constrained 10 ps, related 100 ps) is held at row 1 column 0
    assert [value / PS for value in setup.values] == pytest.approx([22.2, -3, 69, 60], abs=0.001)


def test_units_ns_pf_against_ps_ff(own, kit):
    pairs = [
        ("CLK capacitance", own.capacitance[("CLK", "capacitance")], kit.capacitance[("CLK", "capacitance")], 2 * FF),
        ("D capacitance", own.capacitance[("D", "capacitance")], kit.capacitance[("D", "capacitance")], 1.5 * FF),
        ("cell leakage", own.cell_leakage, kit.cell_leakage, 80e-12),
        ("scalar fall_power of Q", own.power[("Q", "CLK", frozenset(), "fall")][1].values[0],
         kit.power[("Q", "CLK", frozenset(), "fall")][1].values[0], 4e-15),
    ]
    for name, mine, theirs, expected in pairs:
        print(f"{name}: ps/fF file {mine:.6g}, ns/pF file {theirs:.6g}, expected {expected:.6g} in SI")
        assert mine == pytest.approx(expected, rel=1e-9, abs=0) and theirs == pytest.approx(expected, rel=1e-9, abs=0)
    table = kit.power[("Q", "CLK", frozenset(), "rise")][1]
    print("kit rise_power axes:", table.axes, "values:", table.values)
    slews, loads = pytest.approx((10 * PS, 100 * PS), abs=0.001 * PS), pytest.approx((1 * FF, 10 * FF), abs=0.001 * FF)
    assert table.axes == (("slew", slews), ("load", loads))
    assert table.values == pytest.approx((5.7e-15, 10.2e-15, 7.5e-15, 12e-15), abs=0.001e-15)


def test_same_tables_in_other_units_give_no_error(own, kit):
    summaries = {summary.kind: summary for summary in compare(own, kit)}
    for summary in summaries.values():
        print(f"{summary.kind}: {len(summary.entries)} entries, worst {summary.worst}, not compared {summary.left_out}")
    counts = {"setup": 9, "hold": 9, "capacitance": 4, "energy, input pins": 6, "energy, output pins": 5,
              "leakage, states": 2, "leakage, cell": 1}
    assert summaries["energy, input pins"].error_unit == summaries["energy, output pins"].error_unit == "fJ"
    for kind, count in counts.items():
        assert len(summaries[kind].entries) == count, kind
        assert all(abs(entry.error) < 1e-9 for entry in summaries[kind].entries), kind


def test_when_in_another_order_matches_and_unmatched_is_named(own, kit):
    assert condition("A&!B") == condition("!B&A") == condition("(!B * A)") == condition("!B A")
    assert condition("A&!B") != condition("A&B")
    assert condition("QN&A", {"QN": "Q"}) == condition("A&!Q")
    assert condition("A|B") == ("text", "A|B") and condition("A|B") != condition("A")
    print("A&!B, !B&A, (!B * A) and !B A give", sorted(condition("A&!B")))

    summaries = {summary.kind: summary for summary in compare(own, kit)}
    inputs, leakage = summaries["energy, input pins"], summaries["leakage, states"]
    print("input energy not compared:", inputs.left_out)
    print("leakage not compared:", leakage.left_out)
    assert {entry.place.split(",")[0] for entry in inputs.entries} == {"CLK rise_power when !D&Q", "CLK fall_power when !D&Q"}
    assert inputs.left_out == ("D rise_power when CLK (own only)", "D rise_power when !CLK (kit only)")
    assert {entry.place for entry in leakage.entries} == {"when !CLK&D&Q", "when CLK&!D&!Q"}
    assert leakage.left_out == ("when CLK&D&Q (own only)", "when !CLK&!D&!Q (kit only)")


def test_state_given_twice_is_named(own, tmp_path):
    doubled = tmp_path / "kit_twice.lib"
    doubled.write_text(KIT.read_text().replace('when : "!CLK&!D&!Q";', 'when : "Q&!CLK&D";'))
    leakage = next(summary for summary in compare(own, read_tables(doubled, "nokit_dff")) if summary.kind == "leakage, states")
    print("leakage compared:", [entry.place for entry in leakage.entries], "not compared:", leakage.left_out)
    assert [entry.place for entry in leakage.entries] == ["when CLK&!D&!Q"]
    assert "when !CLK&D&Q (given twice in kit_twice.lib)" in leakage.left_out


def test_slew_thresholds_must_agree(own, kit, tmp_path):
    changed = tmp_path / "kit_30_70.lib"
    changed.write_text(KIT.read_text().replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 30"))
    refused(lambda: compare(own, read_tables(changed, "nokit_dff")), "slew_lower_threshold_pct_rise", "20.0 and 30.0")


def test_missing_cell_and_garbled_values(tmp_path):
    refused(lambda: read_tables(OWN, "nokit_latch"), "own_ps_ff.lib", "cell nokit_latch is not in the library")
    refused(lambda: read_tables(tmp_path / "none.lib", "nokit_dff"), "none.lib", "no such Liberty file")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(OWN.read_text().replace('values ("2.1, 2.5, 3")', 'values ("2.1, 2.5x, 3")'))
    refused(lambda: read_tables(garbled, "nokit_dff"), "garbled.lib", "pin CLK internal_power when !D&Q rise_power", "values")
    short = tmp_path / "short.lib"
    short.write_text(OWN.read_text().replace('values ("2.1, 2.5, 3")', 'values ("2.1, 2.5")'))
    refused(lambda: read_tables(short, "nokit_dff"), "short.lib", "2 values for a table of 3")
    unitless = tmp_path / "unitless.lib"
    unitless.write_text(OWN.read_text().replace('  voltage_unit : "1V";\n', ""))
    refused(lambda: read_tables(unitless, "nokit_dff"), "unitless.lib", "voltage_unit is missing")


# Internal power conditions

@pytest.fixture(scope="module")
def energy_by_condition():
    summaries = compare(read_tables(CASES / "own_when.lib", "nokit_dff"), read_tables(CASES / "kit_when.lib", "nokit_dff"))
    inputs = next(summary for summary in summaries if summary.kind == "energy, input pins")
    for entry in inputs.entries:
        print(f"{entry.place}: own {entry.own / FF:g} fJ, kit {entry.kit / FF:g} fJ, error {entry.error:+.4f} {inputs.error_unit}")
    print("not compared:", inputs.left_out)
    return {entry.place: entry for entry in inputs.entries}, inputs.left_out


def test_kit_group_without_when_covers_two_own_groups(energy_by_condition):
    entries, left = energy_by_condition

    # Own 2.591 fJ against the kit's -0.8643 fJ crosses zero, so the error is a difference in fJ
    assert entries["CLK rise_power when D&Q (kit without when)"].error == pytest.approx(2.591 + 0.8643, abs=1e-6)
    assert entries["CLK rise_power when !D&!Q (kit without when)"].error == pytest.approx(0.5 + 0.8643, abs=1e-6)
    assert not [text for text in left if text.startswith("CLK ")]


def test_two_kit_groups_of_equal_size_leave_own_ambiguous(energy_by_condition):
    entries, left = energy_by_condition
    assert not [place for place in entries if place.startswith("D ")]
    assert "D rise_power when CLK&RB (ambiguous, the kit's groups when CLK and when RB cover it alike)" in left
    for name in ("D rise_power when CLK", "D rise_power when RB", "D rise_power"):
        assert f"{name} (kit only, the closest cover of no own group)" in left


@pytest.mark.parametrize("pin, specific", [("RB", 5.5), ("SB", 0.0)], ids=["specific_first", "general_first"])
def test_more_specific_kit_group_is_preferred(energy_by_condition, pin, specific):
    entries, left = energy_by_condition
    entry = entries[f"{pin} rise_power when CLK&D&Q (kit when CLK&D)"]
    assert entry.kit / FF == pytest.approx(specific, abs=1e-6) and entry.error == pytest.approx(6 - specific, abs=1e-6)
    assert f"{pin} rise_power (kit only, the closest cover of no own group)" in left
    assert len(entries) == 4 and len(left) == 6


# Output energy with the load added

@pytest.mark.parametrize("volts", [1.0, 1.2])
def test_half_cv2_added_to_own_output_energy(tmp_path, volts):
    changed = tmp_path / "own_nom_voltage.lib"
    changed.write_text(OWN.read_text().replace("nom_voltage : 1;", f"nom_voltage : {volts};"))
    summaries = {summary.kind: summary for summary in compare(read_tables(changed, "nokit_dff"), read_tables(KIT, "nokit_dff"))}
    loaded = summaries["energy, output pins, with the load's half CV^2 added to own"]

    # Own and kit rise_power of Q are the same table, so the error is the added 0.5 C V^2 alone
    entries = {entry.place: entry for entry in loaded.entries}
    for where, written, load in (("slew 10 ps, load 1 fF", 5.7, 1), ("slew 10 ps, load 10 fF", 10.2, 10),
                                 ("slew 100 ps, load 1 fF", 7.5, 1), ("slew 100 ps, load 10 fF", 12, 10)):
        entry = entries[f"Q rise_power from CLK, {where}"]
        hand = 0.5 * load * volts ** 2
        print(f"{entry.place}: own {entry.own / FF:.4g} fJ, kit {entry.kit / FF:.4g} fJ, error {entry.error:+.4f} fJ, "
              f"hand {written:g} + 0.5 x {load} fF x {volts:g} V squared = {written + hand:.4g} fJ")
        assert entry.own / FF == pytest.approx(written + hand, abs=1e-6) and entry.kit / FF == pytest.approx(written, abs=1e-6)
        assert entry.error == pytest.approx(hand, abs=1e-6)
    assert len(loaded.entries) == 4
    assert loaded.left_out == ("Q fall_power from CLK (own table has no load index)",)
    assert all(abs(entry.error) < 1e-9 for entry in summaries["energy, output pins"].entries)


def test_nom_voltage_missing_or_garbled(kit, tmp_path):
    missing = tmp_path / "no_nom_voltage.lib"
    missing.write_text(OWN.read_text().replace("  nom_voltage : 1;\n", ""))
    refused(lambda: compare(read_tables(missing, "nokit_dff"), kit), "no_nom_voltage.lib", "nom_voltage is missing")
    garbled = tmp_path / "garbled_nom_voltage.lib"
    garbled.write_text(OWN.read_text().replace("nom_voltage : 1;", "nom_voltage : 1.2x;"))
    refused(lambda: read_tables(garbled, "nokit_dff"), "garbled_nom_voltage.lib", "nom_voltage", "1.2x")


# Worst pick

@pytest.mark.parametrize("errors, expected", [
    ([5.0, -3.0, 1.0], 5.0), ([-3.0, 1.0, 5.0], 5.0),
    ([-5.0, 3.0, 1.0], -5.0), ([1.0, 3.0, -5.0], -5.0),
])
def test_worst_is_the_largest_magnitude_with_its_sign(errors, expected):
    entries = tuple(Entry(f"entry {at}", 0.0, 1.0, error, "F") for at, error in enumerate(errors))
    summary = Summary("capacitance", "own reader", "%", entries)
    print(f"errors {errors}: worst {summary.worst.error:+g} at {summary.worst.place}, median {summary.median:+g}")
    assert summary.worst.error == expected and worst(entries) is summary.worst
    assert summary.median == statistics.median(errors)


# Signoff figures

def test_signoff_reference_csv(own):
    summaries, constraints = signoff_errors(CASES / f"signoff/models/reference.{CORNER}.csv", "nokit_dff", own)
    for summary in summaries:
        print(f"{summary.kind}: median {summary.median:+g} %, worst {summary.worst.error:+g} % at {summary.worst.place}")
    found = {summary.kind: summary for summary in summaries}
    delay, slew = found["delay, CLK-Q rising_edge cell_rise"], found["slew, CLK-Q rising_edge rise_transition"]
    assert [entry.error for entry in delay.entries] == pytest.approx([25.0, 0.0], abs=1e-6)
    assert [entry.error for entry in slew.entries] == pytest.approx([-20.0, 5.0], abs=1e-6)
    assert delay.worst.place == "index 0 0 (slew 10 ps, load 1 fF)"
    assert slew.worst.place == "index 0 1 (slew 10 ps, load 10 fF)"
    assert constraints == 1 and len(summaries) == 2


def test_signoff_report_json():
    gate = signoff_gate(CASES / "signoff/report.json", CORNER)
    print(gate)
    assert (gate.kind, gate.median, gate.status, gate.constraints) == ("plain", 12.5, "pass", 0.0)


def test_bad_signoff_files_fail_in_one_line(tmp_path):
    refused(lambda: signoff_errors(CASES / "bad/reference.missing_column.csv", "nokit_dff"), "reference.missing_column.csv", "column kit_ps")
    refused(lambda: signoff_errors(CASES / "bad/reference.garbled.csv", "nokit_dff"), "reference.garbled.csv", "line 3", "own_ps", "6o")
    refused(lambda: signoff_gate(CASES / "bad/report.no_figure.json", CORNER), "report.no_figure.json",
            f"figures.kit_median_error_{CORNER}_extracted_pct or figures.kit_median_error_{CORNER}_plain_pct is missing")
    refused(lambda: signoff_errors(CASES / f"signoff/models/reference.{CORNER}.csv", "nokit_latch"), "no delay or slew row for cell nokit_latch")
    refused(lambda: signoff_errors(tmp_path / "reference.csv", "nokit_dff"), "reference.csv", "no such reference CSV")
    refused(lambda: signoff_gate(tmp_path / "report.json", CORNER), "report.json", "no such signoff report")


def test_markdown_of_the_cases():
    errors = kit_errors(OWN, KIT, "nokit_dff", CORNER, CASES / "signoff")
    lines = markdown(errors)
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("| ")]
    assert len(rows) == 1 + 2 + 8
    assert "| delay, CLK-Q rising_edge cell_rise | signoff | 2 | +12.5 % | +25.0 % |" in "\n".join(rows)
    assert "| energy, output pins, with the load's half CV^2 added to own | own reader | 4 | +2.75 fJ | +5.00 fJ |" in "\n".join(rows)
    assert "- energy, input pins: D rise_power when !CLK (kit only)" in lines

    # The histogram counts every delay and slew entry once
    histogram = lines[lines.index("```") + 2: lines.index("```", lines.index("```") + 1)]
    counts = [line[14:].split()[:2] for line in histogram]
    assert sum(int(delay) + int(slew) for delay, slew in counts) == 4

