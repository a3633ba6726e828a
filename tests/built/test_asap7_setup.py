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

LIBRARY = ROOT / "build/lib/asap7/tt_0p70V_25C.lib"
CELL = "DFFHQNx1_ASAP7_75t_R"
VDD = 0.7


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


def test_setup_is_a_ten_percent_push_out(tmp_path):
    # setup of a rising D at the smallest clock and data slews, 5 ps, where the kit's curved driver waveform
    # and a straight ramp of the same slew differ by well under a picosecond
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: run make first")
    cell = next(group for group in parse_liberty(LIBRARY.read_text()).get_groups("cell") if group.args[0] == CELL)
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "D")
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == "setup_rising")
    setup = table(timing.get_groups("rise_constraint")[0])[0][0] * 1e-12
    slew, clock = 5e-12, 2e-9

    body = [f"vdd vdd 0 {VDD}"]
    for name, offset in (("far", 1e-9), ("at", setup)):
        body += [f"vclk_{name} clk_{name} 0 pwl(0 0 {straight(0.3e-9, slew, 0, VDD)} {straight(0.8e-9, slew, VDD, 0)} "
                 f"{straight(clock, slew, 0, VDD)})",
                 f"vd_{name} d_{name} 0 pwl(0 0 {straight(clock - offset, slew, 0, VDD)})",
                 f"x_{name} 0 vdd clk_{name} d_{name} qn_{name} {CELL}", f"cqn_{name} qn_{name} 0 0.72f"]
    control = ["tran 0.1p 2.6n"] + [f"meas tran cq_{name} trig v(clk_{name}) val=0.35 td=1.5n rise=1 targ v(qn_{name}) val=0.35 "
                                    f"td=1.5n fall=1" for name in ("far", "at")]
    (tmp_path / ".spiceinit").write_text(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    (tmp_path / "check.sp").write_text("\n".join([
        "* hand-written check", f".include {PDK}/asap7/models/ngspice/7nm_TT.pm", netlist(), ".temp 25",
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", *body, ".control", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:]
    found = {key.lower(): float(value) for key, value in re.findall(r"(?m)^(cq_\w+)\s*=\s*([-+\d.eE]+)", done.stdout)}
    assert set(found) == {"cq_far", "cq_at"}, done.stdout[-2000:]

    push_out = found["cq_at"] / found["cq_far"] - 1
    print(f"setup {setup * 1e12:.2f} ps: clock-to-QN {found['cq_at'] * 1e12:.2f} ps against {found['cq_far'] * 1e12:.2f} ps, "
          f"push-out {100 * push_out:.2f} %")
    # a band of 10 % give or take 3, as for the IHP cell; a doubled push-out or a hold value falls outside it
    assert 0.07 <= push_out <= 0.13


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
