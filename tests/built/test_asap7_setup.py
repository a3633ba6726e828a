# ASAP7 setup against a second, hand-written simulation
#
# The deck loads the kit's model file itself and converts the kit's device cards with its own few lines, so
# neither the adapter's model cards nor its netlist conversion take part.

import os
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from afterbuild import PDK, ROOT, table
from overt.measure.constraints import RESOLUTION

LIBRARY = ROOT / "build/lib/asap7/tt_0p70V_25C.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7
LOAD = 0.72e-15

# Times of the bench that stores the old value: a quick clock pulse, D moved to its level before the measured
# edge, and the measured clock edge 10 ns later, the settling time of the search's preparation
PULSE, MOVED, CLOCK = 2e-9, 3e-9, 13e-9

# The written value is the passing end of a bracket of RESOLUTION. This deck drives straight ramps, which moved
# the 10 % point by up to 0.16 ps against the kit's driver waveform at these slews, so each end is tried this
# margin outside the bracket. The two ends lie 1.8 ps apart, so a value 2 ps off its crossing fails one of them.
HAND_MARGIN = 0.4e-12


def netlist():
    """The cell and its parasitic blocks from the kit's .sp, MOS cards as BSIM-CMG instances."""
    text = re.sub(r"\n\+", " ", (PDK / "asap7/netlist/asap7sc7p5t_28_R.sp").read_text())
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == CELL or words[1].startswith(f"PM_{CELL}%")
        if inside:
            line = re.sub(r"\s\$\S*", "", line)
            if line[:1] == "M":
                line = "N" + re.sub(r"\sW=\S+", "", line[1:])
            found.append(line)
    return "\n".join(found)


def straight(t50, slew, start, end):
    """PWL points of a straight edge whose 10 to 90 % slew is slew, crossing half swing at t50."""
    full = slew / 0.8
    return f"{t50 - full / 2:.6g} {start:.6g} {t50 + full / 2:.6g} {end:.6g}"


def written(kind, edge):
    """The written setup or hold of D at the smallest clock and data slews, in seconds."""
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: run make first")
    cell = next(group for group in parse_liberty(LIBRARY.read_text()).get_groups("cell") if group.args[0] == CELL)
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "D")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == f"{kind}_rising")
    return table(timing.get_groups(f"{edge}_constraint")[0])[0][0] * 1e-12


def simulate(folder, body, control):
    """Run a deck of the kit's models, the cell and the given lines; return {name: value} of its measures."""
    (folder / ".spiceinit").write_text(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    (folder / "check.sp").write_text("\n".join([
        "* hand-written check", f".include {PDK}/asap7/models/ngspice/7nm_TT.pm", netlist(), ".temp 25",
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", *body, ".control", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:]
    return {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout)}


def test_setup_is_a_ten_percent_push_out(tmp_path):
    # setup of a rising D at the smallest clock and data slews, 5 ps, where the kit's curved driver waveform
    # and a straight ramp of the same slew differ by well under a picosecond
    setup = written("setup", "rise")
    slew, clock = 5e-12, 2e-9

    body = [f"vdd vdd 0 {VDD}"]
    for name, offset in (("far", 1e-9), ("at", setup)):
        body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {straight(0.3e-9, slew, 0, VDD)} {straight(0.8e-9, slew, VDD, 0)} "
                 f"{straight(clock, slew, 0, VDD)})",
                 f"vd_{name} d_{name} 0 pwl(0 0 {straight(clock - offset, slew, 0, VDD)})",
                 f"x_{name} 0 vdd clk_{name} d_{name} qn_{name} {CELL}", f"cqn_{name} qn_{name} 0 0.72f"]
    control = ["tran 0.1p 2.6n"] + [f"meas tran cq_{name} trig v(clk_{name}) val=0.35 td=1.5n rise=1 targ v(qn_{name}) val=0.35 "
                                    f"td=1.5n fall=1" for name in ("far", "at")]
    found = simulate(tmp_path, body, control)
    assert {"cq_far", "cq_at"} <= set(found), found

    push_out = found["cq_at"] / found["cq_far"] - 1
    print(f"setup {setup * 1e12:.2f} ps: clock-to-QN {found['cq_at'] * 1e12:.2f} ps against {found['cq_far'] * 1e12:.2f} ps, "
          f"push-out {100 * push_out:.2f} %")
    # a band of 10 % give or take 3, as for the IHP cell; a doubled push-out or a hold value falls outside it
    assert 0.07 <= push_out <= 0.13


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise")])
def test_stored_one_is_replaced_within_the_written_time(kind, edge, tmp_path):
    # setup of a falling D and hold of a rising D at 5 ps clock and data slews; both store a 1 and capture a 0
    value = written(kind, edge)
    offsets = {"at": value + HAND_MARGIN, "short": value - RESOLUTION - HAND_MARGIN}
    slew, quick = 5e-12, 50e-12

    # Store a 1 from a zero start, then wait with D at its level before the measured edge. The reference
    # instance holds D low from MOVED, as the search's reference does.
    body = [f"vdd vdd 0 {VDD}"]
    for name in ("far", *offsets):
        if name == "far":
            data = straight(MOVED, quick, VDD, 0)
        elif kind == "setup":
            data = straight(CLOCK - offsets[name], slew, VDD, 0)
        else:
            data = f"{straight(MOVED, quick, VDD, 0)} {straight(CLOCK + offsets[name], slew, 0, VDD)}"
        body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {straight(PULSE, quick, 0, VDD)} {straight(PULSE + 0.5e-9, quick, VDD, 0)} "
                 f"{straight(CLOCK, slew, 0, VDD)})",
                 f"vd_{name} d_{name} 0 pwl(0 {VDD} {data})",
                 f"x_{name} 0 vdd clk_{name} d_{name} qn_{name} {CELL}", f"cqn_{name} qn_{name} 0 {LOAD:g}"]
    end = CLOCK + 0.3e-9
    control = [f"tran 1p {end:.6g} 0 1p uic"]
    for name in ("far", *offsets):
        control += [f"meas tran stored_{name} find v(qn_{name}) at={CLOCK - 0.1e-9:.6g}",
                    f"meas tran final_{name} find v(qn_{name}) at={end - 1e-12:.6g}",
                    f"meas tran crossing_{name} when v(qn_{name})={VDD / 2:g} cross=LAST"]
    found = simulate(tmp_path, body, control)

    # Check the stored state of every instance, then the capture and the push-out at both offsets
    for name in ("far", *offsets):
        assert found.get(f"stored_{name}", VDD) <= 0.1 * VDD, f"{name}: the 1 was not stored"
    assert found.get("final_far", 0) >= 0.9 * VDD and "crossing_far" in found, "the reference instance did not capture the 0"
    reference = found["crossing_far"] - CLOCK
    push_out = {}
    for name, offset in offsets.items():
        captured = found.get(f"final_{name}", 0) >= 0.9 * VDD and f"crossing_{name}" in found
        push_out[name] = (found[f"crossing_{name}"] - CLOCK) / reference - 1 if captured else None
        shown = f"push-out {100 * push_out[name]:.2f} %" if captured else "no capture"
        print(f"{kind} of a {'rising' if edge == 'rise' else 'falling'} D, written {value * 1e12:.2f} ps: {shown} at {offset * 1e12:.2f} ps "
              f"against {reference * 1e12:.2f} ps of reference clock-to-QN")
    assert push_out["at"] is not None and push_out["at"] <= 0.10, f"the cell does not capture within 10 % at {offsets['at'] * 1e12:.2f} ps"
    assert push_out["short"] is None or push_out["short"] > 0.10, f"the cell already captures within 10 % at {offsets['short'] * 1e12:.2f} ps"


def test_written_library_drives_with_the_kits_waveform():
    # signoff drives its arcs with the written library's waveform, so it must be the one the benches used
    from overt.kits import adapter
    from overt.kits.liberty_header import read_cell, read_header

    kit = adapter("asap7")
    shipped, written = read_header(kit.reference_library()), read_header(LIBRARY)
    pins = read_cell(LIBRARY, CELL).pins
    names = {pins[pin].driver_waveform_rise for pin in ("CLK", "D")} | {pins[pin].driver_waveform_fall for pin in ("CLK", "D")}
    print(f"written waveforms {sorted(written.driver_waveforms, key=str)}, named by CLK and D: {sorted(names)}")
    assert names == {"PreDriver20.5:rise", "PreDriver20.5:fall"}
    for name in names:
        ours, theirs = written.driver_waveforms[name], shipped.driver_waveforms[name]
        assert ours.voltages == theirs.voltages and ours.slews == pytest.approx(theirs.slews, rel=1e-9, abs=0)
        assert all(mine == pytest.approx(kits, rel=1e-9, abs=0) for mine, kits in zip(ours.rows, theirs.rows))
