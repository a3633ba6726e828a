# sky130A adapter

import re
import subprocess
from pathlib import Path

from ..errors import ConfigError, SpiceError
from .base import Kit, digest, pdk_root, subcircuit

SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


def section_files(library, section):
    """The files that one section of the combined model library includes, the library first."""
    text = library.read_text()
    body = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", text)
    found = [library]
    for name in re.findall(r'(?m)^\.include\s+"?([^"\s]+)', body[1]):
        found.append(library.parent / name)
    return found


class Sky130(Kit):
    name = "sky130"
    signoff_kit = "sky130hd"
    processes = tuple(SECTIONS)
    reference_corner = "tt_025C_1v80"
    config = "signoff/sky130hd.toml"
    install = "sky130A"
    netlist_kind = "Magic extraction of the kit layout by signoff extract"
    extraction = ("extracted", "signoff")
    highest_vdd = 1.95

    # The combined models take 5 to 8 s to load, several times one transient of a batch, so every slew of a
    # bench shares one deck.
    runs_per_deck = 7

    @property
    def library(self):
        return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"

    def shipped_library_paths(self):
        folder = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
        return sorted(path for path in folder.glob("sky130_fd_sc_hd__*.lib") if "ccsnoise" not in path.name)

    def netlist_source(self):
        return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    def cell_netlist(self, cell, root):
        """The Magic extraction of the kit layout that signoff writes, so both simulate the same parasitics."""
        path = Path(root) / "build/extracted" / f"{cell}.spice"
        if not path.exists():
            done = subprocess.run(["signoff", "extract", self.config, cell], cwd=root, capture_output=True, text=True)
            if done.returncode != 0 or not path.exists():
                last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
                raise SpiceError(f"signoff extract {cell} failed: {last[0]}")
        text = path.read_text()
        if subcircuit(text, cell) is None:
            raise ConfigError(f"{path} holds no .subckt {cell}")
        return path, text

    def model_lines(self, corner):
        return [f".lib {self.library} {SECTIONS[corner.process]}"]

    def spiceinit(self):
        return "set ngbehavior=hsa\nset num_threads=1\n"

    def model_files(self, corner):
        return section_files(self.library, SECTIONS[corner.process])

    def version(self, corner):
        files = self.model_files(corner)
        return f"sky130A combined models, section {SECTIONS[corner.process]}, files {digest(*map(str, files))}"
