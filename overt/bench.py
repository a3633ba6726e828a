# Testbench pieces

from dataclasses import dataclass, field

from .errors import ConfigError
from .pool import value

RISE, FALL = 1, 0
STRAIGHT = ((0.0, 0.0), (1.0, 1.0))
SHAPE_TOLERANCE = 1e-6   # of the whole edge, between the rows of a driver waveform and against a straight line

# A source's charge is integrated by the simulator into a capacitor, because summing the saved current
# points misses the current steps at the corners of a ramp (a 10 ps edge read up to twice its charge).
INTEGRATOR_GAIN = 1e3
INTEGRATOR_FARADS = 1e-9
COULOMBS_PER_VOLT = INTEGRATOR_FARADS / INTEGRATOR_GAIN


@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds as fractions of the swing, and the shape of each input edge where it is not a straight ramp.

    A shape is a tuple of (share of the edge's time, share of the swing travelled) points from (0, 0) to (1, 1)."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float
    rise_shape: tuple | None = None
    fall_shape: tuple | None = None

    @classmethod
    def from_header(cls, header, view=None):
        """The header's thresholds, and the driver waveforms that the input pins of the cell view name."""
        pct = header.thresholds
        names = waveform_names(header, view)
        shapes = [shape_of(header, view, edge, name) for edge, name in zip(("rise", "fall"), names)]
        return cls(*(pct[key] / 100 for key in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall")), header.slew_derate_from_library, *shapes)

    def shape(self, edge):
        return self.rise_shape if edge == RISE else self.fall_shape

    def ramp(self, slew, edge):
        """Full-swing time of an input edge whose Liberty slew is slew."""
        shape = self.shape(edge)
        if shape is not None:
            first, second = (level if edge == RISE else 1 - level for level in self.slew_levels(edge))
            return slew * self.derate / (time_share(shape, second) - time_share(shape, first))
        span = self.upper_rise - self.lower_rise if edge == RISE else self.upper_fall - self.lower_fall
        return slew * self.derate / span

    def longest_ramp(self, slew):
        """Full-swing time of the slower of a rising and a falling edge of this slew."""
        return max(self.ramp(slew, RISE), self.ramp(slew, FALL))

    def input_level(self, edge):
        return self.input_rise if edge == RISE else self.input_fall

    def crossing_share(self, edge):
        """Share of an edge's full-swing time that passes before it crosses the input threshold."""
        travelled = self.input_rise if edge == RISE else 1 - self.input_fall
        shape = self.shape(edge)
        return travelled if shape is None else time_share(shape, travelled)

    def output_level(self, edge):
        return self.output_rise if edge == RISE else self.output_fall

    def slew_levels(self, edge):
        """(first, second) level an edge of this direction crosses, as fractions."""
        return (self.lower_rise, self.upper_rise) if edge == RISE else (self.upper_fall, self.lower_fall)


def time_share(shape, travelled):
    """Share of an edge's time at which it has travelled a share of its swing, between the points of its shape."""
    for (time, level), (next_time, next_level) in zip(shape, shape[1:]):
        if travelled <= next_level:
            return time + (next_time - time) * (travelled - level) / (next_level - level)


def waveform_names(header, view):
    """(rise, fall) driver waveform names that every input pin of a cell view shares, None where they name none."""
    if view is None:
        return None, None
    found = {}
    for pin in view.pins.values():
        if pin.direction.lower() == "input":
            found.setdefault((pin.driver_waveform_rise, pin.driver_waveform_fall), pin.name)
    if len(found) > 1:
        (first, first_pin), (other, other_pin) = list(found.items())[:2]
        raise ConfigError(f"{header.path.name}: cell {view.name}: pin {other_pin} names driver_waveform_rise and "
                          f"driver_waveform_fall {quoted(other)}, but pin {first_pin} names {quoted(first)}; "
                          "every input is driven with one waveform")
    return next(iter(found), (None, None))


def quoted(names):
    return " and ".join(f'"{name}"' if name is not None else "none" for name in names)


def shape_of(header, view, edge, name):
    """The shape of the named driver waveform, or None for a straight ramp."""
    file = header.path.name
    waveform = header.driver_waveforms.get(name)
    if waveform is None:
        if name is None:
            return None
        raise ConfigError(f'{file}: cell {view.name}: driver_waveform_{edge} = "{name}" names no normalized_driver_waveform group')

    # Scale each row to the whole edge
    label = f'normalized_driver_waveform "{name}"' if name is not None else "normalized_driver_waveform default"
    rows = [[(time - row[0]) / (row[-1] - row[0]) for time in row] for row in waveform.rows]
    for number, (slew, row) in enumerate(zip(waveform.slews, rows), 1):
        if any(abs(time - first) > SHAPE_TOLERANCE for time, first in zip(row, rows[0])):
            raise ConfigError(f"{file}: {label}: values row {number} (slew {slew:.6g} s) is not row 1 scaled, "
                              "and the search deck can only scale one shape to each slew")

    # Drop a straight line, so that the ramp benches stay as they are
    shape = tuple(zip(rows[0], waveform.voltages))
    if all(abs(time - level) <= SHAPE_TOLERANCE for time, level in shape):
        return None
    return shape


@dataclass
class Wave:
    """A piecewise-linear input: each edge is a ramp, or the driver waveform's shape, placed by its threshold crossing."""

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
            begin = time - thresholds.crossing_share(edge) * ramp
            if begin <= points[-1][0]:
                raise ValueError(f"input edges overlap at {time:.4g} s")
            shape = thresholds.shape(edge)
            if shape is None:
                points += [(begin, level * vdd), (begin + ramp, new * vdd)]
            else:
                points += [(begin + share * ramp, (level + (new - level) * travelled) * vdd) for share, travelled in shape]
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
