# Written libraries against the kit

import csv
import statistics
import time
import tomllib

import pytest

from afterbuild import ROOT
from overt.kit_error import kit_errors, markdown, read_tables
from overt.kits.base import pdk_root

PS = 1e-12
CONFIGURATIONS = [
    ("sky130hd", "sky130", "tt_025C_1v80", pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ihp-sg13g2", "ihp-sg13g2", "typ_1p20V_25C", pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
]


@pytest.mark.parametrize("name, kit, corner, kit_path", CONFIGURATIONS, ids=[entry[0] for entry in CONFIGURATIONS])
def test_written_libraries_against_the_kit(name, kit, corner, kit_path):
    folder = ROOT / "build/signoff" / name
    reference = folder / "models" / f"reference.{corner}.csv"
    cells = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"]

    # Check every input before reading any
    for cell in cells:
        own_path = ROOT / "build/lib" / kit / corner / f"{cell}.lib"
        if not own_path.is_file():
            pytest.fail(f"{own_path} is missing: run make to write the libraries")
    for path in (folder / "report.json", reference):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make, then signoff run signoff/{name}.toml")
    if not kit_path.is_file():
        pytest.fail(f"{kit_path} is missing: the kit's Liberty is not under PDK_ROOT {pdk_root()}")

    magnitudes = []
    for cell in cells:
        own_path = ROOT / "build/lib" / kit / corner / f"{cell}.lib"

        # Time the reader on the kit's file
        start = time.process_time()
        kit_tables = read_tables(kit_path, cell)
        print(f"{kit_path.name}: cell {cell} read in {time.process_time() - start:.3f} CPU s")

        errors = kit_errors(own_path, kit_path, cell, corner, folder)
        print("\n".join(markdown(errors)))
        assert errors.summaries and errors.signoff

        # Check the reader against signoff's own kit values at its constraint rows
        own = read_tables(own_path, cell)
        largest, rows = 0.0, 0
        with open(reference, newline="") as stream:
            for row in csv.DictReader(stream):
                if row["cell"] != cell or not row["table"].endswith("_constraint"):
                    continue
                related, _, pin = row["arc"].partition("-")
                key = (pin, related, row["timing_type"], frozenset(), row["table"].removesuffix("_constraint"))
                point = own.constraints[key].index_point([int(word) for word in row["index"].split()])
                for table, column in ((own.constraints[key], "own_ps"), (kit_tables.constraints[key], "kit_ps")):
                    largest = max(largest, abs(table.at(point) / PS - float(row[column])) / max(abs(float(row[column])), 1.0))
                rows += 1
        print(f"{cell}: {rows} constraint rows of signoff's CSV, largest difference from the reader {largest:.2g} of the value")
        assert rows > 0 and largest < 1e-5
        magnitudes += [abs(entry.error) for summary in errors.signoff for entry in summary.entries]

    # Check that the CSV's delay and slew rows of every cell give signoff's gated median of the corner
    print(f"median magnitude from the CSV over {len(cells)} cells {statistics.median(magnitudes):.4f} %, "
          f"report.json {errors.gate.median:.4f} %")
    assert statistics.median(magnitudes) == pytest.approx(errors.gate.median, rel=1e-4)
