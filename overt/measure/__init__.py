# Measurement context

from dataclasses import dataclass

from .. import decks
from ..bench import Thresholds
from ..pool import Deck

# ngspice accuracy of the timing benches, the same as the sign-off runs use
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
QUICK_SLEW = 50e-12
SETTLE = 6e-9


@dataclass
class Context:
    """One cell at one corner, with everything its decks need."""

    cell: object
    corner: object
    kit: object
    header: object
    thresholds: Thresholds
    slews: list           # clock-to-Q input slews, s
    loads: list           # output loads, F
    constraint_slews: list
    root: str

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def label(self):
        return f"{self.corner.kit}/{self.corner.name}/{self.cell.name}"

    def deck(self, part, benches, measures, needs=(), options=OPTIONS, tstop=None, tmax=None, template="bench", **extra):
        fields = dict(
            title=f"{self.cell.name} {part} at {self.corner.name}",
            version=self.kit.version(self.corner),
            models="\n".join(self.kit.model_lines(self.corner)),
            temp=f"{self.corner.temp:g}",
            options=options,
            vdd=f"{self.vdd:.6g}",
            netlist=self.cell.netlist.strip(),
            benches="\n".join(benches),
            measures="\n".join(measures),
            tstop=f"{tstop:.6g}" if tstop else "",
            tmax=f"{tmax:.6g}" if tmax else "",
            tstep=f"{tmax / 10:.6g}" if tmax else "",
        )
        fields.update(extra)
        text = decks.render(template, **fields)
        return Deck(name=f"{self.label}/{part}", text=text, spiceinit=self.kit.spiceinit(),
                    env=tuple(sorted(self.kit.environment().items())), needs=tuple(needs))
