# Report figures against a hand count

import hashlib
import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build/report/ihp-sg13g2/typ_1p20V_25C.md"
STEPS = ("settle", "clock-to-q", "clear", "pins", "leakage", "setup-hold")

# Corners whose merged library a signoff configuration judges; ss_100C_1v60 is left out of its configuration (signoff/pending)
BUILT = (("sky130", "tt_025C_1v80"), ("ihp-sg13g2", "typ_1p20V_25C"), ("asap7", "tt_0p70V_25C"))


def costs():
    """{step: (CPU seconds, transients)} of the IHP cell's row."""
    row = next(line for line in REPORT.read_text().splitlines() if line.startswith("| sg13g2_dfrbp_1 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")][2:]
    found = {}
    for step, cell in zip(STEPS + ("total",), cells):
        seconds, transients = re.fullmatch(r"([\d.]+) s, (\d+)", cell).groups()
        found[step] = float(seconds), int(transients)
    return found


def search_steps():
    text = REPORT.read_text()
    start = text.index("## Setup and hold of sg13g2_dfrbp_1")
    end = text.find("\n## ", start + 1)
    section = text[start:end if end > 0 else len(text)]
    rows = [line for line in section.splitlines() if re.match(r"\| D \| [^|]+ \| (setup|hold) \|", line)]
    return [int(row.strip("|").split("|")[-2]) for row in rows]


def judged_by(kit, corner):
    """The one signoff output folder whose report.json records the corner's library with its present sha256."""
    library = f"build/lib/{kit}/{corner}.lib"
    digest = hashlib.sha256((ROOT / library).read_bytes()).hexdigest()
    found = [path.parent.relative_to(ROOT) for path in sorted((ROOT / "build/signoff").glob("*/report.json"))
             if json.loads(path.read_text()).get("inputs", {}).get(library) == digest]
    print(f"{library} judged by {found}")
    assert len(found) == 1
    return found[0]


def test_transients_of_the_ihp_cell():
    found = costs()
    steps = search_steps()
    # one settling run, which settles in its first try at this corner; seven slews for clock-to-Q and pins; clear at two corner slews and then at all seven; one leakage run;
    # four search decks, each with a preparation run and three references, one more preparation in the two
    # setup decks (their data starts at the level opposite to the one captured), and the listed search steps
    expected = {"settle": 1, "clock-to-q": 7, "clear": 2 + 7, "pins": 7, "leakage": 1, "setup-hold": 4 * (1 + 3) + 2 + sum(steps)}
    print(f"report: {found}; hand count {expected} with {len(steps)} searches")
    assert len(steps) == 36
    for step, count in expected.items():
        assert found[step][1] == count, step
    assert found["total"][1] == sum(expected.values())


def test_report_gives_the_search_resolution():
    text = REPORT.read_text()
    widest = float(re.search(r"The widest final bracket is ([\d.]+) ps", text)[1])
    resolution = float(re.search(r"so the resolution is ([\d.]+) ps", text)[1])
    assert 0 < widest <= 1.0
    assert resolution >= widest


def test_merged_libraries_hold_the_per_cell_groups():
    # overt run merges each corner itself, so after make every merged library holds exactly its per-cell files' cells
    from overt.liberty import groups

    for kit, corner in BUILT:
        folder = ROOT / "build/lib" / kit / corner
        merged = groups(folder.with_suffix(".lib").read_text())[1]
        written = [group for path in sorted(folder.glob("*.lib")) for group in groups(path.read_text())[1]]
        print(f"{kit}/{corner}: {len(merged)} cells merged, {len(written)} per-cell files")
        assert written and merged == written


def test_report_gives_its_provenance_and_errors():
    for kit, corner in BUILT:
        text = (ROOT / "build/report" / kit / f"{corner}.md").read_text()
        section = text[text.index("## Provenance"):text.index("## Error against the kit")]
        for item in ("| project | OVERT", "| simulator | ngspice-", "| model file |", "netlist |", "kit Liberty |",
                     f"index grids | the kit's corner {corner}, the corner itself,", "slews |", "loads |", "bench start |"):
            assert item in section, item
        errors = text[text.index("## Error against the kit"):text.index("## CPU time")]
        print(errors.splitlines()[2][:200])
        assert "Not read yet" not in errors
        assert f"read from {judged_by(kit, corner)}, the output of the signoff run" in errors
        for kind in ("| delay, CLK-Q", "| slew, CLK-Q", "| setup |", "| hold |", "| capacitance |", "| energy, input pins |",
                     "| energy, output pins |", "| leakage, states |", "| leakage, cell |"):
            assert kind in errors, kind


def test_a_corner_left_out_of_signoff_names_its_pending_row():
    text = (ROOT / "build/report/sky130/ss_100C_1v60.md").read_text()
    section = text[text.index("## Error against the kit"):]
    print(section[:600])
    assert "left out of the signoff configuration sky130hd-ss" in section
    assert "signoff/pending lists the corner as missing: not met:" in section


def test_the_missed_corner_stands_outside_build_lib():
    # signoff/pending lists ss_100C_1v60 as missing from sky130hd-ss, so a flow that reads build/lib must not find it
    assert not (ROOT / "build/lib/sky130/ss_100C_1v60.lib").exists()
    assert not list((ROOT / "build/lib/sky130").glob("ss_100C_1v60/*.lib"))
    for path in (ROOT / "build/missed/sky130/ss_100C_1v60.lib", ROOT / "build/missed/sky130/ss_100C_1v60/sky130_fd_sc_hd__dfxtp_1.lib"):
        comment = path.read_text()[:path.read_text().index("*/")]
        print(f"{path.relative_to(ROOT)}:", [line for line in comment.splitlines() if "Left out" in line])
        assert "Left out of build/lib: signoff/pending lists it as missing (sky130hd-ss:liberty:ss_100C_1v60/present): not met:" in comment
    text = (ROOT / "build/report/sky130/ss_100C_1v60.md").read_text()
    assert "Summary: 0 cells written, 1 left out" in text
    assert ("written to build/missed/sky130/ss_100C_1v60/sky130_fd_sc_hd__dfxtp_1.lib, outside build/lib, because "
            "signoff/pending lists it as missing (sky130hd-ss:liberty:ss_100C_1v60/present)") in text
