# ASAP7 adapter

import functools
import os
import re
from pathlib import Path

from ..errors import ConfigError, HeaderError
from .base import Kit, called, digest, pdk_root, subcircuit
from .liberty_header import ShippedCorner, read_header

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
PROCESS_WORDS = {"TT": "tt", "SS": "ss", "FF": "ff"}

# Parameters of the kit's model cards that the compiled BSIM-CMG does not define. ngspice warns and drops
# them, so they are left out of the cards written into each deck, which simulate exactly as the kit's file.
UNDEFINED = ("version", "nseg", "capmod", "coremod")

CONTINUATION = re.compile(r"\n\+")
ANNOTATION = re.compile(r"\s\$\S*")
PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def corner_name(process, vdd, temp):
    """Liberty-style name of an ASAP7 corner, for example tt_0p70V_25C or ff_0p77V_m40C."""
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{process}_{volts}V_{degrees}C"


def convert(block):
    """A .subckt block of the kit's .sp with continuation lines joined, layout annotations and comments dropped,
    and each MOS card turned into an instance of the OSDI model: letter N, no w, nfin and l kept."""
    found = []
    for line in CONTINUATION.sub(" ", block).splitlines():
        line = ANNOTATION.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Mm":
            words = ["N" + words[0][1:]] + [word for word in words[1:] if not word.lower().startswith("w=")]
        found.append(" ".join(words))
    return "\n".join(found) + "\n"


@functools.cache
def model_cards(path, names):
    """The .model cards of the named models, continuation lines joined, less the parameters in UNDEFINED."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
    text = CONTINUATION.sub(" ", "\n".join(lines))
    cards = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() in names:
            head = " ".join(words[:3])
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            kept = [f"{key}={value}" for key, value in PAIR.findall(body) if key.lower() not in UNDEFINED]
            cards[words[1].lower()] = f"{head} " + " ".join(kept)
    missing = sorted(set(names) - set(cards))
    if missing:
        raise ConfigError(f"{path}: holds no .model {', '.join(missing)}")
    return [cards[name] for name in sorted(cards)]


class Asap7(Kit):
    name = "asap7"
    signoff_kit = "asap7"
    processes = tuple(MODEL_FILES)
    reference_corner = "tt_0p70V_25C"
    search_split = "group"
    install = "asap7"
    netlist_kind = "kit SPICE netlist (.sp), MOS cards as BSIM-CMG instances"
    config = "signoff/asap7.toml"
    start = "ic"
    start_reason = "the operating point alone picks a state that no input decides, and at FF 0.77 V -40 C it finds none from a zero start"

    # The leakage bench neither settles nor converges here yet; signoff/pending holds the row
    leakage_bench = False

    # At cold corners the operating point of a batch bench, which starts from the latch alone, stops with a singular
    # matrix at nodes of the parasitic network (n_4_25 and n_8_12 of DFFHQNx1_ASAP7_75t_R). A 1e10 ohm shunt from every
    # node to ground lets it converge down to -55 C; at 0.7 V it draws 70 pA a node against microamperes of drive. The
    # searches start from .ic on every net and leave it out, because with it their transients at reltol 1e-5 stop
    # with a time step too small.
    bench_options = "rshunt=1e10"

    # No supply rating is on this machine, so the highest shipped table is the limit
    highest_vdd = 0.77

    @property
    def folder(self):
        return pdk_root() / "asap7"

    @property
    def osdi(self):
        return self.folder / "models/osdi/bsimcmg.osdi"

    def library_folder(self):
        return flow_home() / "platforms/asap7/lib/NLDM"

    def shipped_library_paths(self):
        return sorted(self.library_folder().glob("asap7sc7p5t_SEQ_RVT_*_nldm_*.lib"))

    def require_install(self, field="kit"):
        super().require_install(field)
        if not self.shipped_library_paths():
            raise ConfigError(f"FLOW_HOME = {flow_home()} holds no asap7sc7p5t_SEQ_RVT libraries under platforms/asap7/lib/NLDM "
                              f"for {field} = {self.name!r}; set FLOW_HOME to the flow that installs them")

    @functools.cached_property
    def shipped(self):
        """Shipped corners named by process, supply and temperature, from each library's header."""
        found = []
        for path in self.shipped_library_paths():
            header = read_header(path)
            words = [PROCESS_WORDS[word] for word in header.library.split("_") if word in PROCESS_WORDS]
            if len(words) != 1:
                raise HeaderError(f'{Path(path).name}: library = "{header.library}" names no single process of TT, SS and FF')
            name = corner_name(words[0], header.nom_voltage, header.nom_temperature)
            found.append(ShippedCorner(name, words[0], header.nom_voltage, header.nom_temperature, Path(path)))
        return found

    # Netlists

    def netlist_source(self):
        return self.folder / "netlist/asap7sc7p5t_28_R.sp"

    def cell_netlist(self, cell, root):
        """The cell's block and the parasitic blocks it calls, converted for the OSDI model, the cell's block last."""
        block = subcircuit(self.netlist_text, cell)
        if block is None:
            raise ConfigError(f"cell {cell} is not in {self.netlist_source()}")
        names = {line.split()[-1] for line in CONTINUATION.sub(" ", block).splitlines() if line[:1] in ("X", "x")}
        missing = sorted(name for name in names if subcircuit(self.netlist_text, name) is None)
        if missing:
            raise ConfigError(f"cell {cell} calls {', '.join(missing)}, which {self.netlist_source()} does not hold")
        parts = called(self.netlist_text, block)
        return self.netlist_source(), "".join(convert(part) for part in parts) + convert(block)

    # ngspice set-up

    def model_lines(self, corner):
        path = self.folder / "models/ngspice" / MODEL_FILES[corner.process]
        return [f"* {path.name}: nmos_rvt and pmos_rvt, less {', '.join(UNDEFINED)}, which bsimcmg.osdi does not define",
                *model_cards(path, ("nmos_rvt", "pmos_rvt"))]

    def model_summary(self, corner):
        return self.model_lines(corner)[0].lstrip("* ") + ", written into each deck; BSIM-CMG from " + str(self.osdi)

    def model_files(self, corner):
        return [self.folder / "models/ngspice" / MODEL_FILES[corner.process], self.osdi]

    def spiceinit(self):
        return f"osdi {self.osdi}\nset num_threads=1\n"

    def version(self, corner):
        files = self.model_files(corner)
        return f"asap7 models {MODEL_FILES[corner.process]} with bsimcmg.osdi, files {digest(*map(str, files))}"
