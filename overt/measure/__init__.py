# Measurement context

import re
from dataclasses import dataclass, replace

from .. import decks
from ..bench import Thresholds
from ..pool import Deck

PWL = re.compile(r"pwl\(([^)]*)\)")
MEASURE = re.compile(r"^(meas tran )(\S+)")

# ngspice accuracy of the timing benches, the same as the sign-off runs use
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
QUICK_SLEW = 50e-12


def options_of(kit, options=OPTIONS):
    """Options of the batch benches on a kit, which start from the latch alone: the timing options and the kit's additions."""
    return f"{options} {getattr(kit, 'bench_options', '')}".strip()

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
    options: str = OPTIONS
    search_step: float = 20e-12   # largest time step of a search transient
    pace: float = 1.0             # stretch of the benches' fixed times, from the settling time at the corner
    grid: object = None           # the shipped corner whose index grids were taken

    def stretched(self, seconds):
        """A fixed bench time, stretched by the pace of this corner."""
        return seconds * self.pace

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def label(self):
        return f"{self.corner.kit}/{self.corner.name}/{self.cell.name}"

    def deck(self, part, benches, measures, needs=(), options=None, tstop=None, tmax=None, template="bench", **extra):
        fields = dict(
            title=f"{self.cell.name} {part} at {self.corner.name}",
            version=self.kit.version(self.corner),
            models="\n".join(self.kit.model_lines(self.corner)),
            temp=f"{self.corner.temp:g}",
            options=options or self.options,
            vdd=f"{self.vdd:.6g}",
            netlist=(self.cell.support + self.cell.netlist).strip(),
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

    def batch(self, part, runs, options=None, until=None):
        """One deck that runs each of runs in turn, so the models load once.

        A run is (label, benches, measures, needs, tstop, tmax). The benches of every run must differ only in
        the times of their PWL sources, which become parameters set by alterparam before each run. Each
        run's measures and needs get the suffix _rN. With until, a function of the run number that gives control
        lines setting done to 1, the runs after the first are tries that run only while done is 0, and only the
        first run's needs are required."""
        shape, times = None, []
        for _, benches, *_ in runs:
            text = "\n".join(benches)
            points = [match.split() for match in PWL.findall(text)]
            times.append([float(word) for source in points for word in source[0::2]])
            counter = iter(range(len(times[-1])))
            pattern = PWL.sub(lambda match: "pwl(" + " ".join(
                f"{{t_{next(counter)}}} {volts}" for volts in match[1].split()[1::2]) + ")", text)
            if shape is not None and pattern != shape:
                raise ValueError(f"{part}: the runs of a batch differ in more than their input times")
            shape = pattern

        parameters = ".param " + " ".join(f"t_{number}={time:.6g}" for number, time in enumerate(times[0])) if times[0] else ""
        blocks, needs = ["let done = 0"] if until else [], []
        for number, ((label, _, measures, run_needs, tstop, tmax), points) in enumerate(zip(runs, times)):
            blocks.append(f"* run {number}: {label}")
            if until and number:
                blocks.append("if done = 0")
            blocks += [f"alterparam t_{index} = {time:.6g}" for index, time in enumerate(points) if number]
            if number:
                blocks.append("reset")
            blocks.append(f"tran {tmax / 10:.6g} {tstop:.6g} 0 {tmax:.6g}")
            blocks += suffixed(measures, f"_r{number}")
            if until:
                blocks += until(number)
            blocks.append("destroy all")
            if until and number:
                blocks.append("end")
            blocks.append("")
            if not until or not number:
                needs += [f"{name}_r{number}" for name in run_needs]
        deck = self.deck(part, [shape], [], needs, options=options or options_of(self.kit, self.options), template="batch",
                         parameters=parameters,
                         runs="\n".join(blocks))
        return replace(deck, runs=len(runs))

    def batches(self, part, runs, options=None):
        """Batch decks of as many runs as the kit's model load earns, named by their first run."""
        size = self.kit.runs_per_deck
        return [self.batch(f"{part}-{start}", runs[start:start + size], options) for start in range(0, len(runs), size)]


def suffixed(measures, suffix):
    """Measure lines with suffix added to each measure's name, also where a control line reads it."""
    names = [match[2] for match in map(MEASURE.match, measures) if match]
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b") if names else None
    found = []
    for line in measures:
        if MEASURE.match(line):
            found.append(MEASURE.sub(lambda match: f"{match[1]}{match[2]}{suffix}", line))
        else:
            found.append(pattern.sub(lambda match: match[1] + suffix, line) if pattern else line)
    return found


def unfold(results, decks):
    """Per-run results of batch decks, in run order, with the run suffix taken off each value's name."""
    found = []
    for result, deck in zip(results, decks):
        found += _unfold(result, deck.runs)
    return found


def _unfold(result, count):
    found = []
    for number in range(count):
        suffix = f"_r{number}"
        values = {name[: -len(suffix)]: entries for name, entries in result.values.items() if name.endswith(suffix)}
        found.append(replace(result, name=f"{result.name} run {number}", values=values))
    return found
