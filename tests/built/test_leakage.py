# Written leakage against a second, hand-written simulation

import pytest
from liberty.parser import parse_liberty

from afterbuild import ROOT, context, ramp, simulate
from overt.kits.liberty_header import unit_scale

# The second simulation runs at a gmin 10^6 below ngspice's default of 1e-12 S, whose conductances alone
# added about 44 pW to every state of dfxtp_1. Its floating stack nodes then settle over hundreds of
# microseconds, so the state is held for 2 ms and must have stopped moving by 1.5 ms.
GMIN = 1e-18
HOLD = 2e-3
EARLY = 1.5e-3
SLEW = 50e-12

# one state of each kit's cell, stored by a clock edge and then held with the data input moved
STATES = {
    "sky130": {
        "when": "!CLK&!D&Q",
        "instance": "x1 clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
        "sources": {"vdd": 1, "vclk": 0, "vd": 0},
        "waves": lambda vdd: [f"vclk clk 0 pwl(0 0 {ramp(1e-9, SLEW, 0, vdd)} {ramp(3e-9, SLEW, vdd, 0)})",
                              f"vd d 0 pwl(0 {vdd:g} {ramp(5e-9, SLEW, vdd, 0)})"],
        "stored": {"q": 1},
    },
    "ihp-sg13g2": {
        "when": "CLK&!D&RESET_B&Q",
        "instance": "x1 q qn clk d rb vdd 0 sg13g2_dfrbp_1",
        "sources": {"vdd": 1, "vclk": 1, "vd": 0, "vr": 1},
        "waves": lambda vdd: [f"vclk clk 0 pwl(0 0 {ramp(1e-9, SLEW, 0, vdd)})",
                              f"vd d 0 pwl(0 {vdd:g} {ramp(3e-9, SLEW, vdd, 0)})", f"vr rb 0 {vdd:g}"],
        "stored": {"q": 1, "qn": 0},
    },
}


def written_leakage(own, when):
    """Watts of one leakage_power group of the per-cell Liberty that make wrote."""
    path = ROOT / "build/lib" / own.corner.kit / own.corner.name / f"{own.cell.name}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    library = parse_liberty(path.read_text())
    scale = unit_scale(str(library["leakage_power_unit"]).strip('"'), "W")
    if scale is None:
        pytest.fail(f"{path}: leakage_power_unit {library['leakage_power_unit']} is not a power unit")
    cell = library.get_groups("cell")[0]
    found = [float(group["value"]) for group in cell.get_groups("leakage_power") if str(group["when"]).strip('"') == when]
    if len(found) != 1:
        pytest.fail(f"{path}: {len(found)} leakage_power groups for {when}, not 1")
    return found[0] * scale


@pytest.mark.parametrize("kit", list(STATES))
def test_leakage_of_a_held_state(kit, tmp_path):
    own, state = context(kit), STATES[kit]
    vdd = own.vdd
    stated = written_leakage(own, state["when"])

    # Store the value, hold it and read every source at two times
    body = [f"vdd vdd 0 {vdd:g}", state["instance"], *state["waves"](vdd)]
    control = [f"tran 10n {HOLD:g} 0 {HOLD / 40:g}"]
    for source in state["sources"]:
        control += [f"meas tran early_{source} find i({source}) at={EARLY:g}", f"meas tran late_{source} find i({source}) at={HOLD:g}"]
    control += [f"meas tran level_{net} find v({net}) at={HOLD:g}" for net in state["stored"]]
    found = simulate(tmp_path, kit, body, control, options=f".option klu method=gear reltol=1e-4 gmin={GMIN:g}")

    # Check the state and that no current still moves
    for net, level in state["stored"].items():
        print(f"{net} at {HOLD * 1e3:g} ms: {found[f'level_{net}']:.4f} V, stored {level}")
        assert found[f"level_{net}"] == pytest.approx(level * vdd, abs=0.05 * vdd)
    for source in state["sources"]:
        early, late = found[f"early_{source}"], found[f"late_{source}"]
        print(f"{source}: {early:.5g} A at {EARLY * 1e3:g} ms, {late:.5g} A at {HOLD * 1e3:g} ms")
        assert abs(early - late) <= 0.002 * abs(late) + 1e-15

    # Compare the power of every source with the written figure
    watts = -sum(level * vdd * found[f"late_{source}"] for source, level in state["sources"].items())
    print(f"{own.cell.name} {state['when']}: Liberty {stated * 1e12:.3f} pW, second simulation at gmin {GMIN:g} "
          f"{watts * 1e12:.3f} pW")
    # 2 % is twice the drift the product accepts, and a gmin share at 1e-14 S on sky130 would already exceed it
    assert watts == pytest.approx(stated, rel=0.02, abs=0)
