# Search decks start in the state that their preparation run leaves; their reference clock-to-Q against
# a hand-written bench that simulates the first capture

import pytest

from afterbuild import CELLS, ROOT, context, ramp, simulate
from overt import pool
from overt.measure import constraints
from overt.pool import value

EDGE = 6e-9


def references(kit):
    """{(captured value, clock slew index): reference clock-to-Q} read from the search decks that make ran."""
    own = context(kit)
    decks = constraints.decks(own)
    results = pool.run(decks, ROOT / "build", jobs=len(decks), progress=print)
    found = {}
    for group, result in zip(constraints.groups(own), results):
        for row in range(len(own.constraint_slews)):
            found.setdefault((group[0].captured, row), []).append(value(result, f"reference_{row}"))
    return own, found


def instance(kit, index, load):
    if kit == "sky130":
        return [f"x{index} clk{index} d{index} 0 0 vdd vdd q{index} {CELLS[kit]}", f"cq{index} q{index} 0 {load:g}"]
    return [f"x{index} q{index} qn{index} clk{index} d{index} vdd vdd 0 {CELLS[kit]}", f"cq{index} q{index} 0 {load:g}",
            f"cqn{index} qn{index} 0 {load:g}"]


@pytest.mark.parametrize("kit", list(CELLS))
def test_reference_clock_to_q_matches_a_first_capture(kit, tmp_path):
    own, found = references(kit)
    vdd = own.vdd
    body, control, cases = [f"vdd vdd 0 {vdd:g}"], [f"tran 1p {EDGE + 3e-9:.6g} 0 5p"], []
    for index, ((captured, row), values) in enumerate(sorted(found.items())):
        stored = 1 - captured
        slew = own.constraint_slews[row]
        body += [f"vclk{index} clk{index} 0 pwl(0 0 {ramp(0.5e-9, 50e-12, 0, vdd)} {ramp(1.5e-9, 50e-12, vdd, 0)} "
                 f"{ramp(EDGE, slew, 0, vdd)})",
                 f"vd{index} d{index} 0 pwl(0 {stored * vdd:g} {ramp(2.5e-9, 50e-12, stored * vdd, captured * vdd)})"]
        body += instance(kit, index, own.loads[0])
        edge = "rise" if captured else "fall"
        control.append(f"meas tran cq{index} trig v(clk{index}) val={vdd / 2:g} td={EDGE - 3e-9:.6g} rise=1 "
                       f"targ v(q{index}) val={vdd / 2:g} td={EDGE - 3e-9:.6g} {edge}=1")
        cases.append((index, captured, slew, values))
    measured = simulate(tmp_path, kit, body, control)
    for index, captured, slew, values in cases:
        simulated = measured[f"cq{index}"]
        print(f"{kit} Q {'rise' if captured else 'fall'} at clock slew {slew * 1e12:.4g} ps: stored start "
              f"{', '.join(f'{entry * 1e12:.3f}' for entry in values)} ps, first capture simulated {simulated * 1e12:.3f} ps")
        for entry in values:
            assert abs(entry - simulated) <= 1e-12
