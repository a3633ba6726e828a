# Scan-enable setup against a second, hand-written simulation

import pytest
from liberty.parser import parse_liberty

from afterbuild import ROOT, ramp, simulate, table

CELL = "sky130_fd_sc_hd__sdfxtp_1"
LIBRARY = ROOT / "build/lib/sky130/tt_025C_1v80" / f"{CELL}.lib"
REPORT = ROOT / "build/report/sky130/tt_025C_1v80.md"
NETLIST = ROOT / "build/extracted" / f"{CELL}.spice"
VDD = 1.8
LOAD = 0.5e-15
NS = 1e-9

# Each instance starts from an operating point at t=0 and needs about 2 ns before its first clock edge.
STORE = 2e-9
PULSE = 0.5e-9
CLOCK = 9e-9
FAR = 3.5e-9
STOP = 11e-9

# The two points cover both orders, D=1 SCD=0 being the later search at the first and D=0 SCD=1 at the second.
POINTS = pytest.mark.parametrize("row, column, written, other", [(0, 0, (1, 0), (0, 1)), (0, 2, (0, 1), (1, 0))],
                                 ids=["clock-10ps-sce-10ps", "clock-10ps-sce-1500ps"])


def check(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    return path


def sides(pairing):
    d, scd = pairing
    return f"D={d} SCD={scd}"


def written_setup(row, column):
    """SCE setup_rising rise_constraint of the per-cell Liberty at one point, with its clock and SCE slews."""
    cell = parse_liberty(check(LIBRARY).read_text()).get_groups("cell")[0]
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "SCE")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == "setup_rising")
    constraint = timing.get_groups("rise_constraint")[0]
    clock_slews = table({"values": constraint["index_1"]})[0] * NS
    data_slews = table({"values": constraint["index_2"]})[0] * NS
    return table(constraint)[row][column] * NS, clock_slews[row], data_slews[column]


def searched(pairing, clock_slew, data_slew):
    """Value and written flag of one SCE setup search of a rising edge in the report's table."""
    text = check(REPORT).read_text()
    section = text.split(f"## Setup and hold of {CELL}", 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in section.splitlines()
            if line.startswith("|")]
    header = rows[0]
    for row in rows[2:]:
        entry = dict(zip(header, row))
        if (entry["pin"], entry["side levels"], entry["kind"], entry["data edge"]) != ("SCE", sides(pairing), "setup", "rise"):
            continue
        slews = float(entry["clock slew"].split()[0]) * 1e-12, float(entry["data slew"].split()[0]) * 1e-12
        if abs(slews[0] - clock_slew) < 0.5e-12 and abs(slews[1] - data_slew) < 0.5e-12:
            return float(entry["value"].split()[0]) * 1e-12, entry["written"] == "yes"
    pytest.fail(f"{REPORT} has no SCE setup search with {sides(pairing)} at clock slew {clock_slew * 1e12:g} ps, "
                f"SCE slew {data_slew * 1e12:g} ps")


def point(row, column, written, other):
    """Written setup, slews and the other pairing's searched value at one point, checked against the report."""
    setup, clock_slew, data_slew = written_setup(row, column)
    print(f"clock slew {clock_slew * 1e12:g} ps, SCE slew {data_slew * 1e12:g} ps: written setup {setup * 1e12:.2f} ps")
    value, flagged = searched(written, clock_slew, data_slew)
    assert flagged and abs(value - setup) <= 0.01e-12, f"the report does not write {sides(written)} at this point"
    wrong, flagged = searched(other, clock_slew, data_slew)
    assert not flagged and wrong < setup
    print(f"  report: {sides(other)} searched {wrong * 1e12:.2f} ps, not written")
    return setup, clock_slew, data_slew, wrong


def measure(folder, pairings, offset, clock_slew, data_slew):
    """{pairing: (reference clock-to-Q, clock-to-Q at offset or None)} of one deck, SCE rising offset before CLK.

    The stack nodes of the scan mux (a_657_47, a_640_369) float while SCE is low, and here they keep the level
    that the operating point at t=0 gives them."""
    body, control = [f"vdd vdd 0 {VDD}"], [f"tran 1p {STOP:.6g}"]
    for d, scd in pairings:
        pair = f"d{d}"
        body += [f"vd_{pair} d_{pair} 0 {d * VDD:g}", f"vscd_{pair} scd_{pair} 0 {scd * VDD:g}"]
        for position, lead in (("far", FAR), ("at", offset)):
            name = f"{pair}_{position}"
            body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {ramp(STORE, clock_slew, 0, VDD)} "
                     f"{ramp(STORE + PULSE, clock_slew, VDD, 0)} {ramp(CLOCK, clock_slew, 0, VDD)})",
                     f"vsce_{name} sce_{name} 0 pwl(0 0 {ramp(CLOCK - lead, data_slew, 0, VDD)})",
                     f"x_{name} clk_{name} d_{pair} scd_{pair} sce_{name} 0 0 vdd vdd q_{name} {CELL}",
                     f"cq_{name} q_{name} 0 {LOAD:g}"]

            # measure clock-to-Q only where Q ends at the captured level, so a failed capture leaves it out
            edge = "rise" if scd else "fall"
            control += [f"meas tran before_{name} find v(q_{name}) at={CLOCK - 0.2e-9:.6g}",
                        f"meas tran after_{name} find v(q_{name}) at={STOP:.6g}",
                        f"if abs(after_{name} - {scd * VDD:g}) lt {VDD / 2:g}",
                        f"meas tran cq_{name} trig v(clk_{name}) val={VDD / 2:g} td={CLOCK - PULSE:.6g} rise=1 "
                        f"targ v(q_{name}) val={VDD / 2:g} td={CLOCK - PULSE:.6g} {edge}=1",
                        "end"]
    found = simulate(folder, "sky130", body, control, netlist=check(NETLIST))

    results = {}
    for d, scd in pairings:
        for position in ("far", "at"):
            stored = found[f"before_d{d}_{position}"]
            assert abs(stored - d * VDD) < 0.1 * VDD, f"{sides((d, scd))} {position}: Q {stored:.3f} V before the clock, not D"
        results[d, scd] = found.get(f"cq_d{d}_far"), found.get(f"cq_d{d}_at")
        assert results[d, scd][0] is not None, f"{sides((d, scd))}: the reference instance did not capture SCD"
    return results


def push_out(far, at):
    return None if at is None else at / far - 1


def show(pairing, far, at):
    if at is None:
        print(f"  {sides(pairing)}: reference clock-to-Q {far * 1e12:.2f} ps, no capture")
    else:
        print(f"  {sides(pairing)}: clock-to-Q {at * 1e12:.2f} ps against {far * 1e12:.2f} ps, "
              f"push-out {100 * push_out(far, at):.2f} %")


@POINTS
def test_written_setup_is_the_later_pairing(tmp_path, row, column, written, other):
    setup, clock_slew, data_slew, _ = point(row, column, written, other)

    # simulate both pairings at the written setup
    results = measure(tmp_path, (written, other), setup, clock_slew, data_slew)
    for pairing in (written, other):
        show(pairing, *results[pairing])

    # The band is 10 % give or take 3, as in test_second_simulation, because the decks take different time steps.
    assert results[written][1] is not None, f"{sides(written)} did not capture at the written setup"
    assert 0.07 <= push_out(*results[written]) <= 0.13
    assert results[other][1] is not None and push_out(*results[other]) <= 0.13


@POINTS
def test_other_pairings_value_is_caught(tmp_path, row, column, written, other):
    # a search made in the other side state would have written its own value, which the written pairing must fail
    _, clock_slew, data_slew, wrong = point(row, column, written, other)
    print(f"at the {sides(other)} search value {wrong * 1e12:.2f} ps:")
    results = measure(tmp_path, (written, other), wrong, clock_slew, data_slew)
    for pairing in (written, other):
        show(pairing, *results[pairing])
    late = push_out(*results[written])
    assert late is None or late > 0.13, f"{sides(written)} is not pushed out past 13 % at {wrong * 1e12:.2f} ps"
