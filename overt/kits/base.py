# Common adapter parts

import functools
import hashlib
import os
import re
from pathlib import Path

from ..errors import ConfigError

POWER = re.compile(r"VDD|VPWR|VPB|KAPWR", re.I)
GROUND = re.compile(r"VSS|VGND|VNB", re.I)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def subcircuit(text, name):
    """The .subckt block of one cell, continuation lines joined, or None."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if inside:
            found.append(line)
            if head == ".ends":
                return "\n".join(found) + "\n"
    return None


def nets_of(block):
    """Nets of a .subckt block that are not its ports, in the order their devices name them."""
    ports = {port.lower() for port in ports_of(block)}
    found = []
    for line in block.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        letter = words[0][0].lower()
        terminals = [word for word in words[1:] if "=" not in word]
        if letter in "mnx":
            terminals = terminals[:-1]
        elif letter in "crlb":
            terminals = terminals[:2]
        else:
            raise ConfigError(f"device {words[0]} of a cell netlist is not a transistor, subcircuit, capacitor, resistor, "
                              "inductor or behavioural source")
        for net in terminals:
            if net.lower() not in ports and net.lower() not in found:
                found.append(net.lower())
    return found


def called(text, block):
    """The .subckt blocks of text that a block's instances call, each once, in the order they are called."""
    found, names = [], []
    for line in re.sub(r"\n\+", " ", block).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1].lower() not in names:
            names.append(words[-1].lower())
            inner = subcircuit(text, words[-1])
            if inner is not None:
                found.append(inner)
    return found


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def ports_of(block):
    """Port names of a .subckt block, in order."""
    words = block.splitlines()[0].split()[2:]
    return [word for word in words if "=" not in word]


@functools.cache
def digest(*paths):
    """A short content hash of the files, for the version line of each deck."""
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(Path(path).read_bytes())
    return hasher.hexdigest()[:12]


class Kit:
    name = ""
    signoff_kit = ""
    processes = ()
    temp_range = (-40.0, 125.0)
    install = ""           # folder under PDK_ROOT that holds the kit
    netlist_kind = ""
    extraction = ()   # folders under build/ that the netlist's extraction writes

    # Extrapolation limits; the user guide gives their reasons
    extreme_temp_range = (-55.0, 150.0)
    highest_vdd = 0.0
    lowest_vdd_share = 0.9
    reference_corner = ""
    search_split = "direction"
    runs_per_deck = 1

    # How a bench starts: "op" from the operating point, where the first capture stores the value, or "ic"
    # with the slave latch set by .ic and checked before the first clock edge
    start = "op"
    start_reason = ""
    leakage_bench = True

    # ngspice options the timing benches add to the project's own on this kit
    bench_options = ""

    # Liberty files of the kit

    def shipped_library_paths(self):
        raise NotImplementedError

    @functools.cached_property
    def shipped(self):
        """Shipped corners read from the kit's Liberty headers."""
        from .liberty_header import shipped_corners
        return shipped_corners(self.shipped_library_paths())

    def shipped_match(self, corner):
        """The shipped corner of the same process, supply and temperature, or None."""
        for found in self.shipped:
            if found.process == corner.process and abs(found.vdd - corner.vdd) < 1e-3 and abs(found.temp - corner.temp) < 0.5:
                return found
        return None

    def neighbour(self, corner):
        """The shipped corner whose index grids a corner takes: the corner itself where the kit ships it, else the
        shipped corner of the same process with the nearest supply, then the nearest temperature, then the first name.

        A process the kit ships no table of takes the typical (tt) corners by the same rule."""
        match = self.shipped_match(corner)
        if match is not None:
            return match
        if not self.shipped:
            raise ConfigError(f"kit = {self.name!r} has no shipped Liberty file, so corner {corner.name} has no shipped "
                              "corner to take its index grids from")
        candidates = [found for found in self.shipped if found.process == corner.process]
        candidates = candidates or [found for found in self.shipped if found.process == "tt"]
        if not candidates:
            raise ConfigError(f"process = {corner.process!r} of corner {corner.name}: kit {self.name} ships no table of "
                              "that process nor a typical one to take its index grids from")

        # Round the distances, so that equal steps of supply or temperature tie exactly and fall to the next key
        return min(candidates, key=lambda found: (round(abs(found.vdd - corner.vdd), 6), round(abs(found.temp - corner.temp), 6),
                                                  found.name))

    def vdd_range(self):
        volts = [found.vdd for found in self.shipped]
        return min(volts), max(volts)

    def extreme_vdd_range(self):
        """Supplies a corner may be extrapolated to: a tenth below the lowest shipped table, up to the devices' rating."""
        lowest, _ = self.vdd_range()
        return round(lowest * self.lowest_vdd_share, 6), self.highest_vdd

    def require_install(self, field="kit"):
        """Refuse a PDK_ROOT that does not hold the kit, naming the variable and the folder searched."""
        folder = pdk_root() / self.install
        if not folder.is_dir():
            raise ConfigError(f"PDK_ROOT = {pdk_root()} holds no {self.install} for {field} = {self.name!r}; "
                              f"set PDK_ROOT to the folder that holds {self.install}")

    def reference_library(self):
        for found in self.shipped:
            if found.name == self.reference_corner:
                return found.path
        raise ConfigError(f"kit {self.name}: its reference corner {self.reference_corner} is not among its shipped Liberty files")

    # Netlists

    def netlist_source(self):
        """The kit netlist that holds every cell, as a path."""
        raise NotImplementedError

    @functools.cached_property
    def netlist_text(self):
        return Path(self.netlist_source()).read_text(errors="replace")

    def has_cell(self, cell):
        return cell.lower() in subcircuit_names(self.netlist_text)

    def cell_netlist(self, cell, root):
        """(path, text) of the netlist that is characterised."""
        raise NotImplementedError

    def ports(self, cell, root):
        _, text = self.cell_netlist(cell, root)
        return ports_of(subcircuit(text, cell))

    def supply(self, port, corner):
        """Volts of a supply port, or None for a signal."""
        if POWER.fullmatch(port):
            return corner.vdd
        if GROUND.fullmatch(port):
            return 0.0
        return None

    # ngspice set-up

    def model_lines(self, corner):
        raise NotImplementedError

    def model_summary(self, corner):
        """The model lines as the report shows them."""
        return "; ".join(self.model_lines(corner))

    def model_files(self, corner):
        """The device model files that the corner's model lines load."""
        raise NotImplementedError

    def spiceinit(self):
        raise NotImplementedError

    def environment(self):
        return {"PDK_ROOT": str(pdk_root())}

    def version(self, corner):
        raise NotImplementedError
