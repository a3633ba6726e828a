# Testbench pieces

from dataclasses import dataclass, field

from .pool import value

RISE, FALL = 1, 0

# A source's charge is integrated by the simulator into a capacitor, because summing the saved current
# points misses the current steps at the corners of a ramp (a 10 ps edge read up to twice its charge).
INTEGRATOR_GAIN = 1e3
INTEGRATOR_FARADS = 1e-9
COULOMBS_PER_VOLT = INTEGRATOR_FARADS / INTEGRATOR_GAIN


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds as fractions of the swing."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        pct = header.thresholds
        return cls(*(pct[key] / 100 for key in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall")), header.slew_derate_from_library)

    def ramp(self, slew, edge):
        """Full-swing time of a straight input ramp whose Liberty slew is slew."""
        span = self.upper_rise - self.lower_rise if edge == RISE else self.upper_fall - self.lower_fall
        return slew * self.derate / span

    def longest_ramp(self, slew):
        """Full-swing time of the slower of a rising and a falling edge of this slew."""
        return max(self.ramp(slew, RISE), self.ramp(slew, FALL))

    def input_level(self, edge):
        return self.input_rise if edge == RISE else self.input_fall

    def output_level(self, edge):
        return self.output_rise if edge == RISE else self.output_fall

    def slew_levels(self, edge):
        """(first, second) level an edge of this direction crosses, as fractions."""
        return (self.lower_rise, self.upper_rise) if edge == RISE else (self.upper_fall, self.lower_fall)


@dataclass
class Wave:
    """A piecewise-linear input: each edge is a straight ramp placed by its threshold crossing."""

    start: int
    edges: list = field(default_factory=list)  # (time of the input threshold crossing, slew, new level)

    def add(self, time, slew, level):
        self.edges.append((time, slew, level))
        return self

    def points(self, thresholds, vdd):
        level, points = self.start, [(0.0, self.start * vdd)]
        for time, slew, new in sorted(self.edges):
            if new == level:
                continue
            edge = RISE if new > level else FALL
            ramp = thresholds.ramp(slew, edge)
            crossing = thresholds.input_level(edge)
            begin = time - (crossing if edge == RISE else 1 - crossing) * ramp
            if begin <= points[-1][0]:
                raise ValueError(f"input edges overlap at {time:.4g} s")
            points += [(begin, level * vdd), (begin + ramp, new * vdd)]
            level = new
        return points

    def pwl(self, thresholds, vdd):
        return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in self.points(thresholds, vdd)) + ")"

    def level_at(self, time):
        level = self.start
        for when, _, new in sorted(self.edges):
            if when <= time:
                level = new
        return level


def node(pin, index):
    return f"{pin.lower()}_{index}"


def instance(cell, index, waves, loads, thresholds, vdd, integrate=()):
    """Lines of one bench: its own supply source, the cell, one PWL source per input and a load per output.

    Each source named in integrate gets an integrator whose node reads the charge it has delivered."""
    lines = [f"vvdd_{index} vdd_{index} 0 {vdd:.6g}"]
    nets = []
    for port in cell.ports:
        if port in cell.power:
            nets.append(f"vdd_{index}")
        elif port in cell.ground:
            nets.append("0")
        else:
            nets.append(node(port, index))
    lines.append(f"x{index} {' '.join(nets)} {cell.name}")
    for pin, wave in waves.items():
        if isinstance(wave, (int, float)):
            lines.append(f"v{node(pin, index)} {node(pin, index)} 0 {wave * vdd:.6g}")
        else:
            lines.append(f"v{node(pin, index)} {node(pin, index)} 0 {wave.pwl(thresholds, vdd)}")
    for pin, load in loads.items():
        lines.append(f"c{node(pin, index)} {node(pin, index)} 0 {load:.6g}")
    for source in integrate:
        lines += [f"f_{source} 0 q_{source} {source} {INTEGRATOR_GAIN:g}", f"c_{source} q_{source} 0 {INTEGRATOR_FARADS:g}",
                  f".ic v(q_{source})=0"]
    return lines


# Measure statements

def edge_word(edge):
    return "rise" if edge == RISE else "fall"


def delay(name, source, source_edge, target, target_edge, after, thresholds, vdd):
    trig = thresholds.input_level(source_edge) * vdd
    targ = thresholds.output_level(target_edge) * vdd
    return (f"meas tran {name} trig v({source}) val={trig:.6g} td={after:.6g} {edge_word(source_edge)}=1 "
            f"targ v({target}) val={targ:.6g} td={after:.6g} {edge_word(target_edge)}=1")


def transition(name, target, edge, after, thresholds, vdd):
    first, second = (level * vdd for level in thresholds.slew_levels(edge))
    return (f"meas tran {name} trig v({target}) val={first:.6g} td={after:.6g} {edge_word(edge)}=1 "
            f"targ v({target}) val={second:.6g} td={after:.6g} {edge_word(edge)}=1")


def charge_at(name, source, time):
    """The integrator's reading; times COULOMBS_PER_VOLT it is the charge the source has taken in (negative when it delivers)."""
    return f"meas tran {name} find v(q_{source}) at={time:.6g}"


def window_charge(result, start, stop, standing, window):
    """Charge a source took in between two integrator readings, less its standing current over the window."""
    return (value(result, stop) - value(result, start)) * COULOMBS_PER_VOLT - value(result, standing) * window


def current_at(name, source, time):
    return f"meas tran {name} find i({source}) at={time:.6g}"


def voltage_at(name, net, time):
    return f"meas tran {name} find v({net}) at={time:.6g}"
