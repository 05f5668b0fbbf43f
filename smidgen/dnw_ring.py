from dataclasses import dataclass

import klayout.db as db

from . import layers, rules
from .devices import TAP_WIDTH, Placed, nm, tap_ring

# Widths outward from the inner box, in database units
NWELL_GAP = nm(rules.PTAP_NWELL_SPACE)          # p-tap ring to the n-well hole
NTAP_INSET = nm(rules.NWELL_NTAP_ENCLOSURE)     # n-well hole to the n-tap ring
DEEP_INSET = nm(rules.NWELL_HOLE_ENCLOSURE)     # n-well hole to the deep n-well edge
WELL_OVERLAP = nm(rules.NWELL_DNWELL_OVERLAP)   # n-well beyond the deep n-well edge
NTAP_CENTRE = TAP_WIDTH + NWELL_GAP + NTAP_INSET + TAP_WIDTH // 2   # inner edge to the n-tap ring's centre line


@dataclass
class GuardRing:
    ptap: Placed                # ring on the substrate net, inside the island
    ntap: Placed                # ring on the well net, in the n-well
    deep: db.Box                # deep n-well
    extent: db.Box


def draw_dnw_guard_ring(drawing, inner, well_net="VDD", substrate_net="VSS"):
    """Deep n-well island around the box inner.

    A p-tap ring on substrate_net lies just outside inner, in the isolated p-well. Around
    it the n-well ring, with an n-tap ring on well_net, ties the deep n-well. The n-well
    hole sits inside the deep n-well by the hole enclosure, and the n-well reaches past
    the deep n-well's edge by its overlap.
    """
    # Any inner box of positive size gives a deep n-well above its 3 um minimum width.
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner must be a box of positive size, not {inner}")
    if well_net == substrate_net:
        raise ValueError(f"well_net and substrate_net must differ, both are {well_net!r}")
    ptap = tap_ring(drawing, inner, substrate_net, "p")
    hole = inner.enlarged(TAP_WIDTH + NWELL_GAP, TAP_WIDTH + NWELL_GAP)
    ntap = tap_ring(drawing, hole.enlarged(NTAP_INSET, NTAP_INSET), well_net, "n", well=False)
    deep = drawing.draw(layers.DNWELL, hole.enlarged(DEEP_INSET, DEEP_INSET))
    outer = deep.enlarged(WELL_OVERLAP, WELL_OVERLAP)
    drawing.draw(layers.NWELL, db.Region(outer) - db.Region(hole))
    return GuardRing(ptap, ntap, deep, outer)
