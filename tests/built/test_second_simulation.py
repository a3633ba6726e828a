# Written figures against a second, hand-written simulation
#
# signoff judges setup, hold, energy, leakage and capacitance only within wide bounds, so each is simulated
# here again at one point of the IHP library, with decks written out in this file rather than rendered from the
# product's templates.

import pytest
from liberty.parser import parse_liberty

from afterbuild import ROOT, ramp, table
from afterbuild import simulate as simulate_on
from overt.measure.constraints import RESOLUTION

LIBRARY = ROOT / "build/lib/ihp-sg13g2/typ_1p20V_25C.lib"
VDD = 1.2
# The written hold is the passing end of a bracket of RESOLUTION. This deck takes 1 ps steps from a simulated
# capture, where the search takes 20 ps steps from a prepared state, so the 10 % point may lie up to this much
# outside the bracket.
HOLD_MARGIN = 1e-12


@pytest.fixture(scope="module")
def cell():
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: run make first")
    library = parse_liberty(LIBRARY.read_text())
    return next(group for group in library.get_groups("cell") if group.args[0] == "sg13g2_dfrbp_1")


def pin(cell, name):
    return next(group for group in cell.get_groups("pin") if group.args[0] == name)


def first_row(group):
    return list(table(group)[0])


def simulate(tmp_path, body, control):
    return simulate_on(tmp_path, "ihp-sg13g2", body, control)


def test_setup_is_a_ten_percent_push_out(cell, tmp_path):
    # setup of a rising D at the smallest clock and data slews, 18.6 ps
    timing = next(group for group in pin(cell, "D").get_groups("timing") if group["timing_type"] == "setup_rising")
    setup = first_row(timing.get_groups("rise_constraint")[0])[0] * 1e-9
    slew, clock = 18.6e-12, 4e-9
    body = [f"vdd vdd 0 {VDD}", "vr rb 0 1.2"]
    for name, offset in (("far", 2e-9), ("at", setup)):
        body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {ramp(0.5e-9, slew, 0, VDD)} {ramp(1.5e-9, slew, VDD, 0)} {ramp(clock, slew, 0, VDD)})",
                 f"vd_{name} d_{name} 0 pwl(0 0 {ramp(clock - offset, slew, 0, VDD)})",
                 f"x_{name} q_{name} qn_{name} clk_{name} d_{name} rb vdd 0 sg13g2_dfrbp_1",
                 f"cq_{name} q_{name} 0 1f", f"cqn_{name} qn_{name} 0 1f"]
    control = ["tran 1p 8n"] + [f"meas tran cq_{name} trig v(clk_{name}) val=0.6 td=3n rise=1 targ v(q_{name}) val=0.6 td=3n rise=1"
                                for name in ("far", "at")]
    found = simulate(tmp_path, body, control)
    push_out = found["cq_at"] / found["cq_far"] - 1
    print(f"setup {setup * 1e12:.2f} ps: clock-to-Q {found['cq_at'] * 1e12:.2f} ps against {found['cq_far'] * 1e12:.2f} ps, "
          f"push-out {100 * push_out:.2f} %")
    # The two decks take different time steps, which moves clock-to-Q by about 1 ps this close to the
    # limit, so the band is 10 % give or take 3; a doubled push-out or a hold value would fall outside it.
    assert 0.07 <= push_out <= 0.13


def test_hold_is_a_ten_percent_push_out(cell, tmp_path):
    # hold of a falling D at the smallest clock and data slews, 18.6 ps, where the old high level is stored
    timing = next(group for group in pin(cell, "D").get_groups("timing") if group["timing_type"] == "hold_rising")
    hold = first_row(timing.get_groups("fall_constraint")[0])[0] * 1e-9
    offsets = {"far": 2e-9, "early": hold - RESOLUTION - HOLD_MARGIN, "at": hold, "late": hold + HOLD_MARGIN}

    # D rises 10 ns before the measured clock edge, about as long as the search's preparation settles,
    # because nodes inside the cell drift for tens of ns after D moves and that moves hold by a few ps
    slew, moved, clock = 18.6e-12, 2e-9, 12e-9
    body = [f"vdd vdd 0 {VDD}", "vr rb 0 1.2"]
    for name, offset in offsets.items():
        body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {ramp(0.5e-9, slew, 0, VDD)} {ramp(1.5e-9, slew, VDD, 0)} {ramp(clock, slew, 0, VDD)})",
                 f"vd_{name} d_{name} 0 pwl(0 0 {ramp(moved, slew, 0, VDD)} {ramp(clock + offset, slew, VDD, 0)})",
                 f"x_{name} q_{name} qn_{name} clk_{name} d_{name} rb vdd 0 sg13g2_dfrbp_1",
                 f"cq_{name} q_{name} 0 1f", f"cqn_{name} qn_{name} 0 1f"]
    control = ["tran 1p 16n"]
    for name in offsets:
        control += [f"meas tran stored_{name} find v(q_{name}) at=15.9n",
                    f"meas tran cq_{name} trig v(clk_{name}) val=0.6 td=11n rise=1 targ v(q_{name}) val=0.6 td=11n rise=1"]
    found = simulate(tmp_path, body, control)

    # check that every instance stores the old level and that the push-out brackets the 10 % point
    for name, offset in offsets.items():
        print(f"D falls {offset * 1e12:.2f} ps after the clock: Q stored at {found[f'stored_{name}']:.3f} V, "
              f"clock-to-Q {found[f'cq_{name}'] * 1e12:.2f} ps")
        assert found[f"stored_{name}"] >= 0.9 * VDD, f"{name}: the old level was not stored"
    push_out = {name: found[f"cq_{name}"] / found["cq_far"] - 1 for name in ("early", "at", "late")}
    print(f"hold {hold * 1e12:.2f} ps: push-out {100 * push_out['early']:.2f} % at {offsets['early'] * 1e12:.2f} ps, "
          f"{100 * push_out['at']:.2f} % at the written value, {100 * push_out['late']:.2f} % at {offsets['late'] * 1e12:.2f} ps")
    assert push_out["early"] >= 0.10 >= push_out["late"]


def test_leakage_in_the_cleared_state(cell, tmp_path):
    # with RESET_B low the state is set by the inputs alone, so a plain operating point gives it
    stated = next(float(group["value"]) for group in cell.get_groups("leakage_power")
                  if str(group["when"]).strip('"') == "!CLK&!D&!RESET_B&!Q")
    body = [f"vdd vdd 0 {VDD}", "vclk clk 0 0", "vd d 0 0", "vr rb 0 0", "x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1"]
    found = simulate(tmp_path, body, ["op", "let watts = -i(vdd) * 1.2", "print watts"])
    watts = found["watts"] * 1e12
    print(f"leakage: Liberty {stated:.2f} pW, operating point {watts:.2f} pW")
    assert watts == pytest.approx(stated, abs=0.03 * abs(stated))


def test_clock_to_q_energy(cell, tmp_path):
    # Q rise_power from CLK at the first slew and load, and the Q_N fall_power of the same capture
    rise = next(group for group in pin(cell, "Q").get_groups("internal_power") if str(group["related_pin"]).strip('"') == "CLK")
    fall = next(group for group in pin(cell, "Q_N").get_groups("internal_power") if str(group["related_pin"]).strip('"') == "CLK")
    stated = (first_row(rise.get_groups("rise_power")[0])[0] + first_row(fall.get_groups("fall_power")[0])[0]) * 1e-12
    slew, load = 18.6e-12, 1e-15
    body = [f"vdd vdd 0 {VDD}", "vr rb 0 1.2",
            f"vclk clk 0 pwl(0 0 {ramp(0.5e-9, slew, 0, VDD)} {ramp(3e-9, slew, VDD, 0)} {ramp(10e-9, slew, 0, VDD)})",
            f"vd d 0 pwl(0 0 {ramp(5e-9, 50e-12, 0, VDD)})",
            "x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1", f"cq q 0 {load}", f"cqn qn 0 {load}"]
    control = ["tran 1p 17n", "meas tran charge integ i(vdd) from=9.9n to=16.9n", "meas tran standing find i(vdd) at=16.9n"]
    found = simulate(tmp_path, body, control)
    joules = -VDD * (found["charge"] - found["standing"] * 7e-9) - 2 * 0.5 * load * VDD ** 2
    print(f"capture energy: Liberty {stated * 1e15:.3f} fJ, second simulation {joules * 1e15:.3f} fJ")
    assert joules == pytest.approx(stated, abs=0.05 * abs(stated))


def test_clock_capacitance(cell, tmp_path):
    stated = float(pin(cell, "CLK")["rise_capacitance"]) * 1e-12
    body = [f"vdd vdd 0 {VDD}", "vr rb 0 1.2", "vd d 0 0",
            f"vclk clk 0 pwl(0 0 {ramp(0.5e-9, 20e-12, 0, VDD)} {ramp(2e-9, 20e-12, VDD, 0)} {ramp(6e-9, 100e-12, 0, VDD)})",
            "x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1", "cq q 0 1f", "cqn qn 0 1f"]
    control = ["tran 1p 10n", "meas tran charge integ i(vclk) from=5.8n to=9.9n", "meas tran standing find i(vclk) at=9.9n"]
    found = simulate(tmp_path, body, control)
    farads = -(found["charge"] - found["standing"] * 4.1e-9) / VDD
    print(f"CLK rise capacitance: Liberty {stated * 1e15:.3f} fF, at a 100 ps slew {farads * 1e15:.3f} fF")
    assert farads == pytest.approx(stated, abs=0.10 * abs(stated))
