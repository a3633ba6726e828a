# Written libraries against the kit

import time
import tomllib

import pytest

from afterbuild import ROOT
from overt.kit_error import kit_errors, markdown, read_tables
from overt.kits.base import pdk_root

# sky130hd-ss judges no library at ss_100C_1v60, which is left out of it and listed in signoff/pending
CONFIGURATIONS = [
    ("sky130hd", "sky130", "tt_025C_1v80", pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ihp-sg13g2", "ihp-sg13g2", "typ_1p20V_25C", pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
]


@pytest.mark.parametrize("name, kit, corner, kit_path", CONFIGURATIONS, ids=[entry[0] for entry in CONFIGURATIONS])
def test_written_libraries_against_the_kit(name, kit, corner, kit_path):
    folder = ROOT / "build/signoff" / name
    cells = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())["library"]["cells"]

    # Check every input before reading any
    for cell in cells:
        own_path = ROOT / "build/lib" / kit / corner / f"{cell}.lib"
        if not own_path.is_file():
            pytest.fail(f"{own_path} is missing: run make to write the libraries")
    if not (folder / "report.json").is_file():
        pytest.fail(f"{folder / 'report.json'} is missing: run make, then signoff run signoff/{name}.toml")
    if not kit_path.is_file():
        pytest.fail(f"{kit_path} is missing: the kit's Liberty is not under PDK_ROOT {pdk_root()}")

    for cell in cells:
        own_path = ROOT / "build/lib" / kit / corner / f"{cell}.lib"

        # Time the reader on the kit's file
        start = time.process_time()
        kit_tables = read_tables(kit_path, cell)
        print(f"{kit_path.name}: cell {cell} read in {time.process_time() - start:.3f} CPU s")

        errors = kit_errors(own_path, kit_path, cell, corner, folder)
        print("\n".join(markdown(errors)))
        assert errors.summaries and errors.signoff
