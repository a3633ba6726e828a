# Report figures against a hand count

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build/report/ihp-sg13g2/typ_1p20V_25C.md"


def test_transients_of_the_ihp_cell():
    row = next(line for line in REPORT.read_text().splitlines() if line.startswith("| sg13g2_dfrbp_1 |"))
    counted = int(row.strip("|").split("|")[-1])
    # seven slews for clock-to-Q, clear and pins, one leakage run, and the search: a run at each end of the
    # bracket and one a step, the widest bracket being 2 (2.5074 ns / 0.6 + 1 ns) halved down to 1 ps
    steps = math.ceil(math.log2(2 * (2.5074e-9 / 0.6 + 1e-9) / 1e-12))
    expected = 7 + 7 + 7 + 1 + 2 + steps
    print(f"report: {counted} transients, hand count {expected} ({steps} bisection steps)")
    assert steps == 14 and counted == expected


def test_report_gives_the_search_resolution():
    text = REPORT.read_text()
    widest = float(re.search(r"widest final bracket is ([\d.]+) ps", text)[1])
    assert 0 < widest <= 1.0
