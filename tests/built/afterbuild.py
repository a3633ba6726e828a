# Parts shared by the after-build tests

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from overt import config, pool
from overt.characterise import context_of
from overt.measure import settle

ROOT = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
CELLS = {"sky130": "sky130_fd_sc_hd__dfxtp_1", "ihp-sg13g2": "sg13g2_dfrbp_1"}
# the ASAP7 cell, for the tests that take their benches from the adapter
ADAPTED = {**CELLS, "asap7": "DFFHQNx1_ASAP7_75t_R"}

# models, cell netlist and start-up lines of each kit, written out here rather than taken from the adapters
KITS = {
    "sky130": {
        "models": f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "netlist": ROOT / "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice",
        "spiceinit": "set ngbehavior=hsa\nset num_threads=1\n",
        "env": {},
    },
    "ihp-sg13g2": {
        "models": f".lib {PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        "netlist": PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "spiceinit": None,
        "env": {"PDK": "ihp-sg13g2"},
    },
}


def simulate(folder, kit, body, control, options=OPTIONS, netlist=None):
    """Run one deck of body lines and control lines on the kit's typical models; return {name: value}.

    The deck includes the kit's own cell netlist unless another is given."""
    setting = KITS[kit]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = setting["spiceinit"]
    if spiceinit is None:
        spiceinit = (PDK / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    deck = folder / "check.sp"
    included = netlist or setting["netlist"]
    deck.write_text("\n".join(["* hand-written check", setting["models"], f".include {included}", ".temp 25",
                               options, *body, ".control", *control, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK_ROOT": str(PDK), **setting["env"]})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?im)^\s*error", done.stdout + done.stderr), (done.stdout + done.stderr)[-2000:]
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout))
    return {key.lower(): float(value) for key, value in found.items()}


def ramp(t50, slew, start, end, span=0.6):
    """PWL points of a straight edge whose 20 to 80 % slew is slew, crossing half swing at t50."""
    full = slew / span
    return f"{t50 - full / 2:.6g} {start:.6g} {t50 + full / 2:.6g} {end:.6g}"


def context(kit, cell=None):
    """The measurement context of a cell, by default the kit's first, at the kit's default corner."""
    corners, _ = config.load(ROOT, None, None)
    own = context_of(next(corner for corner in corners if corner.kit == kit), cell or ADAPTED[kit], ROOT)

    # Take the pace from the settling run that make cached, so the decks are those of the build
    own.settle, own.pace = settle.parse(own, pool.run([settle.deck(own)], ROOT / "build", progress=print)[0])
    return own


def written_cell(own):
    """The cell group of the per-cell Liberty that make wrote."""
    path = ROOT / "build/lib" / own.corner.kit / own.corner.name / f"{own.cell.name}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    return parse_liberty(path.read_text()).get_groups("cell")[0]


def table(group):
    """The values of a Liberty table group as an array, one row a line."""
    rows = group["values"] if isinstance(group["values"], list) else [group["values"]]
    return np.array([[float(entry) for entry in str(row).strip('"').split(",")] for row in rows])
