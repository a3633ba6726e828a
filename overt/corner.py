# Corner record

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    kit: str
    process: str
    vdd: float
    temp: float
    extrapolated: bool = False
    cells: tuple = ()     # the cells of its kit characterised here; empty for every one of the cell list

    @property
    def label(self):
        return f"{self.kit}/{self.name}"
