import hdl21 as h

from .cell import Cell
from .devices import Drawing, box, ring_side, size
from .dnw_ring import draw_dnw_guard_ring
from .mirror import mirror_schematic, picoampere_nets
from .mirror_layout import draw_shifted_mirror
from .mirror_sizes import MirrorSizes
from .schematic import to_spice

SUBSTRATE = "VSS"


def dnw_guard_ring(inner_width=20.0, inner_height=20.0, well_net="VDD"):
    """The deep n-well island alone, around an empty inner box of the given size in um."""
    inner = box(0, 0, size("inner_width", inner_width, 0.005), size("inner_height", inner_height, 0.005))
    drawing = Drawing("dnw_guard_ring")
    guard = draw_dnw_guard_ring(drawing, inner, well_net, SUBSTRATE)
    drawing.label(well_net, "met1", ring_side(guard.ntap))
    drawing.label(SUBSTRATE, "met1", ring_side(guard.ptap))

    module = h.Module(name="dnw_guard_ring")
    for port in (well_net, SUBSTRATE):
        module.add(h.Port(name=port))
    return Cell("dnw_guard_ring", drawing.layout, to_spice(module))


def mirror_island(sizes: MirrorSizes = MirrorSizes()):
    """The nMOS shifted-source mirror in a deep n-well island on VDD, as the picoampere core holds it."""
    if sizes.polarity != "n":
        raise ValueError(f"polarity must be 'n' for the mirror island, not {sizes.polarity!r}")
    netlist = to_spice(mirror_schematic(sizes, name="mirror_island"))
    layout = draw_shifted_mirror(sizes, name="mirror_island", well_net="VDD")
    return Cell("mirror_island", layout, netlist, picoampere_nets(sizes), island=True)
