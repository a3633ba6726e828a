# ASAP7 adapter: netlist conversion, model cards, corners and start-up

import os
import re
import subprocess
from pathlib import Path

import pytest

from overt import bench, config, pool, startup
from overt.characterise import context_of
from overt.cell import describe
from overt.cli import main
from overt.errors import ConfigError, SpiceError
from overt.kits import adapter
from overt.kits.asap7 import UNDEFINED, convert, model_cards
from overt.measure import nldm, suffixed
from overt.measure.pins import when

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
KIT = adapter("asap7")


@pytest.fixture(scope="module")
def own():
    corners, _ = config.load(ROOT, None, None)
    corner = next(corner for corner in corners if corner.kit == "asap7")
    return context_of(corner, CELL, ROOT)


# Netlist conversion

def test_a_device_card_becomes_an_osdi_instance():
    card = "M15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.341\n+ $Y=0.162\n"
    converted = convert(card)
    print(converted)
    assert converted == "N15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3\n"


def test_the_cell_netlist_is_converted_whole():
    path, text = KIT.cell_netlist(CELL, ROOT)
    assert path.name == "asap7sc7p5t_28_R.sp"
    devices = [line for line in text.splitlines() if line[:1] in "MmNn"]
    print(f"{len(devices)} device cards, first {devices[0]!r}")
    assert len(devices) == 24 and all(line.startswith("N") for line in devices)
    assert "N0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2" in devices
    assert not re.search(r"(?i)\bw=|\$", text)

    # Keep every parasitic block the cell calls, ahead of the cell itself
    called = set(re.findall(r"(?m)^x\S+ .* (PM_\S+)$", text))
    defined = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert called and called <= set(defined[:-1]) and defined[-1] == CELL


def test_a_missing_cell_is_refused():
    with pytest.raises(ConfigError) as caught:
        KIT.cell_netlist("nokit_dff", ROOT)
    assert "nokit_dff" in str(caught.value) and "\n" not in str(caught.value)


# Model cards

def test_model_cards_leave_out_only_the_undefined_parameters():
    path = KIT.folder / "models/ngspice/7nm_TT.pm"
    cards = model_cards(path, ("nmos_rvt", "pmos_rvt"))
    kit_text = re.sub(r"\n\+", " ", "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*")))
    for card in cards:
        name = card.split()[1]
        original = next(line for line in kit_text.splitlines() if line.lower().startswith(f".model {name} "))
        kept = dict(re.findall(r"(\w+)=(\S+)", card))
        given = dict(re.findall(r"(\w+)\s*=\s*(\S+)", original))
        print(f"{name}: {len(kept)} parameters kept of {len(given)}")
        assert set(given) - set(kept) == set(UNDEFINED)
        assert all(given[key] == value for key, value in kept.items())


def test_a_missing_model_is_refused():
    with pytest.raises(ConfigError) as caught:
        model_cards(KIT.folder / "models/ngspice/7nm_TT.pm", ("nokit_nmos",))
    assert "nokit_nmos" in str(caught.value)


def test_written_cards_simulate_as_the_kit_file(tmp_path):
    # the same operating point from the kit's own file and from the cards written into decks
    corner = type("Corner", (), {"process": "tt"})
    _, netlist = KIT.cell_netlist(CELL, ROOT)
    body = [".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15", netlist, "vdd vdd 0 0.7", "vclk clk 0 0", "vd d 0 0",
            f"x1 0 vdd clk d qn {CELL}",
            ".control", "op", "print i(vdd) v(qn)", ".endc", ".end"]
    found = {}
    for name, models in (("kit", [f".include {KIT.folder / 'models/ngspice/7nm_TT.pm'}"]), ("written", KIT.model_lines(corner))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(KIT.spiceinit())
        (folder / "deck.sp").write_text("\n".join([f"* {name} models", *models, ".temp 25", *body, ""]))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        assert done.returncode == 0, done.stdout[-2000:]
        found[name] = re.findall(r"(?m)^\S+\s*=\s*(\S+)$", done.stdout)
        print(name, found[name], "unrecognized parameters:", done.stdout.count("unrecognized parameter"))
        if name == "written":
            assert "unrecognized parameter" not in done.stdout
    assert found["kit"] and found["kit"] == found["written"]


# Corners

def test_the_shipped_corners_are_named_by_process_supply_and_temperature(capsys):
    assert {corner.name for corner in KIT.shipped} == {"tt_0p70V_25C", "ss_0p63V_100C", "ff_0p77V_0C"}
    assert main(["--root", str(ROOT), "corners", "asap7"]) == 0
    text = capsys.readouterr().out
    print(text)
    for name in ("tt_0p70V_25C", "ss_0p63V_100C", "ff_0p77V_0C"):
        assert name in text


def test_a_missing_flow_is_refused_naming_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ConfigError) as caught:
        KIT.require_install("corner[1].kit")
    message = str(caught.value)
    print(message)
    assert "FLOW_HOME" in message and str(tmp_path) in message and "\n" not in message


# Cell roles

def test_qn_carries_the_inverse_of_the_data(own):
    cell = own.cell
    assert cell.outputs == ["QN"] and cell.inverted == {"QN": True} and cell.data == ["D"]
    assert when(cell, {"CLK": 1, "D": 1, "stored": 1}) == "CLK&D&!QN"
    assert when(cell, {"CLK": 0, "D": 1, "stored": 0}) == "!CLK&D&QN"


# Start-up

def test_the_slave_latch_is_found(own):
    found = startup.latch(own.cell, "QN")
    print(found)
    assert found == (("N_M7_d", True), ("N_M9_g", False))
    assert startup.initial(own, 3, 1) == [".ic v(x3.N_M7_d)=0.7", ".ic v(x3.N_M9_g)=0"]
    assert startup.initial(own, 3, 0) == [".ic v(x3.N_M7_d)=0", ".ic v(x3.N_M9_g)=0.7"]


def test_a_cell_with_no_latch_is_refused(own):
    text = (CASES / "startup/no_latch.sp").read_text()
    cell = own.cell.__class__(**{**own.cell.__dict__, "name": "made_up_buffer", "netlist": text, "support": "", "outputs": ["Y"],
                                 "inverted": {"Y": False}})
    with pytest.raises(ConfigError) as caught:
        startup.latch(cell, "Y")
    print(caught.value)
    assert "made_up_buffer" in str(caught.value) and "Y" in str(caught.value) and "\n" not in str(caught.value)


def test_check_lines_follow_their_measure_in_a_batch():
    lines = ["meas tran start_qn_0 find v(qn_0) at=2.5e-10", "if abs(start_qn_0 - 0.7) gt 0.07", 'echo "error: x"', "quit 1", "end",
             "meas tran start_qn_01 find v(qn_01) at=2.5e-10"]
    renamed = suffixed(lines, "_r2")
    print(renamed)
    assert renamed[0].startswith("meas tran start_qn_0_r2 ") and renamed[1] == "if abs(start_qn_0_r2 - 0.7) gt 0.07"
    assert renamed[5].startswith("meas tran start_qn_01_r2 ")


PATCH = """\
This is a deliberate test bug: it swaps the levels that the .ic lines give the slave latch, so that each
bench of the rendered clock-to-Q deck starts with the other stored value.
"""


def wrong_start(text):
    """Apply PATCH to a copy of a deck's text."""
    swapped = {"0": "0.7", "0.7": "0"}
    return re.sub(r"(?m)^(\.ic v\(x\d+\.N_M(?:7_d|9_g)\)=)(\S+)$", lambda match: match[1] + swapped[match[2]], text)


def test_a_bench_started_in_the_wrong_state_fails(own, tmp_path):
    deck = nldm.decks(own)[0]
    assert deck.text.count(".ic v(x") == 2 * len(own.loads)
    broken = deck.__class__(**{**deck.__dict__, "name": deck.name + " with the wrong start", "text": wrong_start(deck.text)})
    assert broken.text != deck.text
    print(PATCH)

    # Run the deck as rendered, then the patched copy
    pool.run([deck], tmp_path, progress=print)
    with pytest.raises(SpiceError) as caught:
        pool.run([broken], tmp_path, progress=print)
    print(caught.value)
    assert "did not start with QN at" in str(caught.value) and "so it is not measured" in str(caught.value)


def start_deck(own, stored, volts):
    """A deck that holds QN of bench 0 at volts and runs the start check of a bench that stored stored."""
    lines = [f"* start check of QN held at {volts:.6g} V", f"v0 {bench.node('QN', 0)} 0 {volts:.6g}", ".control", "tran 1p 1n",
             *startup.checks(own, 0, stored, nldm.START_CHECK, bench.node), "echo start check passed", ".endc", ".end", ""]
    return pool.Deck(f"start check {stored} {volts:.6g} V", "\n".join(lines))


@pytest.mark.parametrize("stored", [0, 1], ids=["QN high", "QN low"])
def test_start_check_allows_a_tenth_of_the_supply_either_way(own, tmp_path, stored):
    level = (1 - stored) * own.vdd
    shares = {-0.101: False, -0.099: True, 0.099: True, 0.101: False}
    decks = [start_deck(own, stored, level + share * own.vdd) for share in shares]
    results = pool.run(decks, tmp_path, progress=print, keep_going=True)
    for (share, passes), deck, found in zip(shares.items(), decks, results):
        print(f"QN {share:+.3f} of the supply off {level:g} V: {found if isinstance(found, SpiceError) else 'passed'}")
        if passes:
            assert not isinstance(found, SpiceError) and "start check passed" in found.log
        else:
            assert isinstance(found, SpiceError)
            assert f"did not start with QN at {level:g} V, so it is not measured" in str(found)
