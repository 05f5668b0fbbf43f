from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb


@dataclass
class Cell:
    """A generated cell: layout, schematic netlist and picoampere nets.

    A primitive hands its picoampere nets to the island that holds it. A cell whose layout
    holds its own deep n-well island (island = True) is where the guard-ring check runs.
    """

    name: str
    layout: kdb.Layout
    netlist: str
    picoampere_nets: list[str] = field(default_factory=list)
    island: bool = False

    def write(self, gds_path, netlist_path):
        if self.layout is None:
            Path(gds_path).unlink(missing_ok=True)
        else:
            self.layout.write(str(gds_path))
        with open(netlist_path, "w") as out:
            out.write(self.netlist)
