import math
from dataclasses import dataclass, field

import klayout.db as db

from . import layers, rules

DBU = 0.001                     # um per database unit
STEP = round(rules.GRID / DBU)  # grid in database units


def nm(value):
    """A rule or position in um as database units."""
    return int(round(value / DBU))


def on_grid(value):
    return STEP * math.floor(value / STEP + 1e-9)


def size(name, value, minimum):
    """A size in um, checked against its minimum and snapped to the grid, in database units."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number of micrometres, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive size, not {value!r}")
    snapped = STEP * round(value / rules.GRID)
    if snapped < nm(minimum):
        raise ValueError(f"{name} = {value:g} um is below the minimum of {minimum:g} um")
    return snapped


def count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} = {value} is below the minimum of {minimum}")
    return value


# DERIVED DIMENSIONS
LICON = nm(rules.LICON_SIZE)
LICON_PITCH = nm(rules.LICON_SIZE + rules.LICON_SPACE)
MCON = nm(rules.MCON_SIZE)
MCON_PITCH = nm(rules.MCON_SIZE + rules.MCON_SPACE)
VIA = nm(rules.VIA_SIZE)
VIA2 = nm(rules.VIA2_SIZE)
LICON_GATE = nm(rules.LICON_GATE_SPACE)
DIFF_END = max(nm(rules.DIFF_EXTENSION), LICON_GATE + LICON + nm(rules.DIFF_LICON_ENCLOSURE))
CONTACTED_SPACE = 2 * LICON_GATE + LICON
PAD_WIDTH = LICON + 2 * nm(rules.POLY_LICON_END)
PAD_HEIGHT = LICON + 2 * nm(rules.POLY_LICON_ENCLOSURE)
PAD_OFFSET = {"n": nm(rules.POLY_LICON_DIFF_SPACE) - nm(rules.POLY_LICON_ENCLOSURE),   # diffusion edge to gate pad
              "p": nm(rules.POLY_LICON_PDIFF_SPACE) - nm(rules.POLY_LICON_ENCLOSURE)}
IMPLANTS = {"n": layers.NSDM, "p": layers.PSDM}
NPC_MARGIN = nm(rules.NPC_LICON_ENCLOSURE)
TRACK = VIA + 2 * nm(rules.M1_VIA_ENCLOSURE)              # width of met1 and met2 wires that take a via
M1_SPACE = nm(rules.M1_SPACE)
TAP_WIDTH = LICON + 2 * nm(rules.TAP_LICON_END)
IMPLANT = nm(rules.IMPLANT_ENCLOSURE)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def doping(polarity):
    if polarity not in IMPLANTS:
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    return IMPLANTS[polarity], PAD_OFFSET[polarity]


def square_half(enclosure, area):
    """Half side of a square pad that reaches enclosure from its centre and holds area (um2), on the grid."""
    return max(enclosure, STEP * math.ceil(math.sqrt(area) / 2 / rules.GRID - 1e-9))


def implant_and_well(drawing, diffusions, polarity):
    """Implant over the diffusions of a row, and for p devices one n-well over them all; returns the n-well or None.

    Dummies sit on islands of their own, closer than the implant and n-well spacings, so
    the implant is bridged across such gaps and the n-well is drawn once for the row.
    """
    implant, _ = doping(polarity)
    closing = nm(rules.IMPLANT_SPACE) // 2
    covered = db.Region([diffusion.enlarged(IMPLANT, IMPLANT) for diffusion in diffusions])
    drawing.draw(implant, covered.merged().sized(closing).sized(-closing))
    if polarity == "n":
        return None
    bounds = db.Box()
    for diffusion in diffusions:
        bounds += diffusion
    margin = nm(rules.PDIFF_NWELL_ENCLOSURE)
    well = bounds.enlarged(margin, margin)
    short_x = max(0, nm(rules.NWELL_WIDTH) - well.width())
    short_y = max(0, nm(rules.NWELL_WIDTH) - well.height())
    well = well.enlarged(STEP * math.ceil(short_x / (2 * STEP)), STEP * math.ceil(short_y / (2 * STEP)))
    return drawing.draw(layers.NWELL, well)


@dataclass
class Terminal:
    """A wire of one net that the cell routes from, as a box in database units."""
    net: str
    box: db.Box
    metal: str = "met1"


@dataclass
class Finger:
    left: str
    gate: str
    right: str

    @property
    def dummy(self):
        return self.left == self.gate == self.right


@dataclass
class Placed:
    """What a drawing function returns: its terminals and the extent of its shapes."""
    terminals: list = field(default_factory=list)
    extent: db.Box = field(default_factory=db.Box)
    diffusions: list = field(default_factory=list)

    def of(self, net):
        return [terminal for terminal in self.terminals if terminal.net == net]


class Drawing:
    """A top cell and the layer indexes that the drawing functions paint on."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def draw(self, layer, shape):
        self.shapes(layer).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.shapes(layer))

    def replace(self, layer, region):
        self.shapes(layer).clear()
        self.shapes(layer).insert(region.merged())

    def merge_implants(self):
        """Implants of the whole cell merged where they nearly touch, so no gap is under the implant spacing."""
        closing = nm(rules.IMPLANT_SPACE) // 2 + STEP
        for implant in (layers.NSDM, layers.PSDM):
            self.replace(implant, self.region(implant).merged().sized(closing).sized(-closing))

    def label(self, name, metal, area):
        """A port label and pin on metal of the top cell."""
        self.draw(layers.label_layer(metal), db.Text(name, db.Trans(area.center())))
        self.draw(layers.pin_layer(metal), area)

    def name(self, net, layer, point):
        """A text that names an inner net, with no pin, so that it is no port."""
        self.draw(layer, db.Text(net, db.Trans(point)))


# CONTACT ROWS
def contact_run(start, stop, cut, pitch, margin):
    """Positions of cuts of size cut between start and stop, centred, with at least margin at each end."""
    room = stop - start - 2 * margin
    number = max(1, (room + pitch - cut) // pitch)
    span = number * pitch - (pitch - cut)
    first = start + on_grid((stop - start - span) / 2)
    return [first + index * pitch for index in range(number)]


def contact_column(drawing, placed, net, left, columns, floor):
    """A source or drain column: licons at columns, li over them, and a met1 wire down to floor."""
    for bottom in columns:
        drawing.draw(layers.LICON, box(left, bottom, left + LICON, bottom + LICON))
    drawing.draw(layers.LI, box(left, columns[0] - nm(rules.LI_LICON_END), left + LICON, columns[-1] + LICON + nm(rules.LI_LICON_END)))
    mcon(drawing, left, columns[0])
    centre = left + LICON // 2
    wire = box(centre - TRACK // 2, floor, centre + TRACK // 2, columns[0] + MCON + nm(rules.M1_MCON_END))
    drawing.draw(layers.MET1, wire)
    placed.terminals.append(Terminal(net, wire))
    return wire


def mcon(drawing, x, y):
    """An mcon with its met1 pad, lower left corner at (x, y)."""
    drawing.draw(layers.MCON, box(x, y, x + MCON, y + MCON))


def via(drawing, x, y):
    """A via between met1 and met2 centred at (x, y), with pads that meet every enclosure."""
    half = VIA // 2
    pad = half + nm(rules.M1_VIA_END)
    drawing.draw(layers.VIA, box(x - half, y - half, x + half, y + half))
    drawing.draw(layers.MET1, box(x - pad, y - pad, x + pad, y + pad))
    drawing.draw(layers.MET2, box(x - pad, y - pad, x + pad, y + pad))


def via_stack(drawing, x, y, bottom="li", top="met2"):
    """Cuts from bottom up to top centred at (x, y); returns the pad on top."""
    order = ["li", "met1", "met2", "met3"]
    low, high = order.index(bottom), order.index(top)
    if low >= high:
        raise ValueError(f"top must be above bottom, not {top!r} over {bottom!r}")
    pad = None
    if low == 0:
        half = MCON // 2
        drawing.draw(layers.MCON, box(x - half, y - half, x + half, y + half))
        drawing.draw(layers.LI, box(x - half - nm(rules.LI_LICON_END), y - half, x + half + nm(rules.LI_LICON_END), y + half))
        side = square_half(half + nm(rules.M1_MCON_END), rules.M1_AREA)
        pad = drawing.draw(layers.MET1, box(x - side, y - side, x + side, y + side))
    if low <= 1 < high:
        via(drawing, x, y)
        pad = box(x - VIA // 2 - nm(rules.M1_VIA_END), y - VIA // 2 - nm(rules.M1_VIA_END),
                  x + VIA // 2 + nm(rules.M1_VIA_END), y + VIA // 2 + nm(rules.M1_VIA_END))
    if high == 3:
        half = VIA2 // 2
        side = square_half(half + nm(rules.M2_VIA2_END), rules.M2_AREA)
        drawing.draw(layers.VIA2, box(x - half, y - half, x + half, y + half))
        drawing.draw(layers.MET2, box(x - side, y - side, x + side, y + side))
        side = square_half(max(half + nm(rules.M3_VIA2_ENCLOSURE), nm(rules.M3_WIDTH) // 2), rules.M3_AREA)
        pad = drawing.draw(layers.MET3, box(x - side, y - side, x + side, y + side))
    return pad


# TRANSISTORS
def _islands(fingers):
    """Fingers grouped into diffusion islands: neighbours that share a terminal net share diffusion."""
    islands = []
    for finger in fingers:
        if islands and islands[-1][-1].right == finger.left and not finger.dummy and not islands[-1][-1].dummy:
            islands[-1].append(finger)
        else:
            islands.append([finger])
    return islands


def mos_row(drawing, x, y, w, l, fingers, polarity="n"):
    """A row of fingers of width w and length l (database units), diffusion bottom at y, from x to the right.

    Every gate of a row that is not a dummy must be on one net, which is contacted below
    the diffusion. A dummy (all three terminals on one net) is contacted above it.
    Returns met1 terminals that reach down to the row's floor, below its gate contacts.
    """
    if not fingers:
        raise ValueError("fingers must hold at least one finger")
    gate_nets = {finger.gate for finger in fingers if not finger.dummy}
    if len(gate_nets) > 1:
        raise ValueError(f"fingers of one row must share their gate net, not {sorted(gate_nets)}")
    if not gate_nets:
        raise ValueError("fingers must hold at least one finger that is not a dummy")
    gate_net = gate_nets.pop()

    _, pad_offset = doping(polarity)
    pad_extra = _pad_extra(l)
    space = max(CONTACTED_SPACE, nm(rules.POLY_SPACE) + 2 * pad_extra)
    strap_on_gate = l >= 2 * TRACK + 2 * M1_SPACE - space
    last_active = max(index for index, finger in enumerate(fingers) if not finger.dummy)  # short gates are strapped after it

    placed = Placed()
    columns = contact_run(y, y + w, LICON, LICON_PITCH, nm(rules.DIFF_LICON_END))
    floor = y - pad_offset - PAD_HEIGHT - NPC_MARGIN + nm(rules.POLY_LICON_ENCLOSURE)
    licon_y = y - pad_offset - PAD_HEIGHT + nm(rules.POLY_LICON_ENCLOSURE)
    gate_licons, strap_x = [], None
    cursor, index = x, 0
    previous_wire = None
    for island in _islands(fingers):
        if previous_wire is not None:
            cursor = max(cursor, previous_wire + M1_SPACE - (nm(rules.DIFF_LICON_ENCLOSURE) + LICON // 2 - TRACK // 2))
        start = cursor
        contact = start + nm(rules.DIFF_LICON_ENCLOSURE)
        gate = start + DIFF_END
        contacts = [(island[0].left, contact)]
        for position, finger in enumerate(island):
            if finger.dummy:
                drawing.draw(layers.POLY, box(gate, y - nm(rules.POLY_ENDCAP), gate + l, y + w + pad_offset))
            else:
                drawing.draw(layers.POLY, box(gate, y - pad_offset, gate + l, y + w + nm(rules.POLY_ENDCAP)))
            pad_x = gate - pad_extra
            licon_x = _gate_licon(gate, l)
            if finger.dummy:
                top = y + w + pad_offset
                drawing.draw(layers.POLY, box(pad_x, top, pad_x + l + 2 * pad_extra, top + PAD_HEIGHT))
                dummy_licon = (licon_x, top + nm(rules.POLY_LICON_ENCLOSURE))
            else:
                bottom = y - pad_offset - PAD_HEIGHT
                drawing.draw(layers.POLY, box(pad_x, bottom, pad_x + l + 2 * pad_extra, bottom + PAD_HEIGHT))
                gate_licons.append(licon_x)
            if position < len(island) - 1:
                contacts.append((finger.right, gate + l + on_grid((space - LICON) / 2)))
                gate += l + space
            else:
                contacts.append((finger.right, gate + l + LICON_GATE))
                gate += l
            index += 1
        end = gate + DIFF_END
        drawing.draw(layers.DIFF, box(start, y, end, y + w))
        placed.diffusions.append(box(start, y, end, y + w))

        # source and drain columns
        for net, left in contacts:
            previous_wire = contact_column(drawing, placed, net, left, columns, floor).right
        # dummy gate tied to its own diffusion above the row
        if island[0].dummy:
            dummy_x, dummy_y = dummy_licon
            drawing.draw(layers.LICON, box(dummy_x, dummy_y, dummy_x + LICON, dummy_y + LICON))
            drawing.draw(layers.NPC, box(dummy_x, dummy_y, dummy_x + LICON, dummy_y + LICON).enlarged(NPC_MARGIN, NPC_MARGIN))
            drawing.draw(layers.LI, box(contacts[0][1], dummy_y, contacts[-1][1] + LICON, dummy_y + LICON))
            for _, left in contacts:
                drawing.draw(layers.LI, box(left, columns[-1], left + LICON, dummy_y + LICON))
        cursor = end + nm(rules.DIFF_SPACE)

        # gate strap at the row's end for short gates
        if not strap_on_gate and index - len(island) <= last_active < index:
            strap_x = previous_wire + M1_SPACE + TRACK // 2 - LICON // 2
            previous_wire = strap_x + LICON // 2 + TRACK // 2

    # gate contacts below the diffusion
    for licon_x in gate_licons:
        drawing.draw(layers.LICON, box(licon_x, licon_y, licon_x + LICON, licon_y + LICON))
    strap = gate_licons[len(gate_licons) // 2] if strap_x is None else strap_x
    ends = gate_licons + [strap]
    drawing.draw(layers.LI, box(min(ends) - nm(rules.LI_LICON_END), licon_y, max(ends) + LICON + nm(rules.LI_LICON_END), licon_y + LICON))
    drawing.draw(layers.NPC, box(gate_licons[0] - NPC_MARGIN, licon_y - NPC_MARGIN, gate_licons[-1] + LICON + NPC_MARGIN, licon_y + LICON + NPC_MARGIN))
    mcon(drawing, strap, licon_y)
    centre = strap + LICON // 2
    wire = box(centre - TRACK // 2, floor, centre + TRACK // 2, licon_y + LICON + nm(rules.M1_MCON_END))
    drawing.draw(layers.MET1, wire)
    placed.terminals.append(Terminal(gate_net, wire))

    top = y + w + (pad_offset + PAD_HEIGHT + NPC_MARGIN if any(finger.dummy for finger in fingers) else nm(rules.POLY_ENDCAP))
    placed.extent = box(x - IMPLANT, floor, max(cursor - nm(rules.DIFF_SPACE) + IMPLANT, previous_wire), top)
    well = implant_and_well(drawing, placed.diffusions, polarity)
    if well:
        placed.extent += well
    return placed


# GATES IN SERIES
@dataclass(frozen=True)
class Open:
    """A diffusion node between two gates of a stack, left without contact and named by a text."""
    net: str


@dataclass
class Gate:
    """A gate of a stack, its length in database units, contacted below the diffusion unless above."""
    net: str
    length: int
    above: bool = False


@dataclass
class _Strip:
    start: int
    end: int
    contacts: list              # (net, licon x)
    gates: list                 # (Gate, x)
    dummy: bool
    tie: bool = True            # dummy gate tied above its diffusion, else below


def _pad_extra(length):
    """How far a gate pad reaches past each side of a gate shorter than the pad."""
    return STEP * math.ceil((max(length, PAD_WIDTH) - length) / (2 * STEP))


def _gate_licon(gate_x, length):
    extra = _pad_extra(length)
    return gate_x - extra + on_grid((length + 2 * extra - LICON) / 2)


def _is_dummy(strip):
    return len(strip) == 3 and isinstance(strip[1], Gate) and strip[0] == strip[1].net == strip[2]


def _at_least(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number of database units, not {value!r}")
    if value % STEP:
        raise ValueError(f"{name} = {value * DBU:g} um is off the {rules.GRID:g} um grid")
    if value < nm(minimum):
        raise ValueError(f"{name} = {value * DBU:g} um is below the minimum of {minimum:g} um")


def _check_strips(w, strips):
    """The gate net of each side, {above: net}, once the strips are known to be drawable."""
    _at_least("w", w, rules.GATE_WIDTH)
    if not strips:
        raise ValueError("strips must hold at least one strip")
    sides = {False: set(), True: set()}
    for strip in strips:
        nets, gates = list(strip[0::2]), list(strip[1::2])
        shaped = len(strip) >= 3 and len(strip) % 2 == 1 and all(isinstance(gate, Gate) for gate in gates) \
            and all(net is None or isinstance(net, (str, Open)) for net in nets)
        if not shaped:
            raise ValueError(f"a strip must run net, Gate, net, ..., Gate, net, not {strip!r}")
        if not isinstance(nets[0], str) or not isinstance(nets[-1], str):
            raise ValueError(f"a strip must end in a contacted net on each side, not {strip!r}")
        for gate in gates:
            _at_least("l", gate.length, rules.GATE_LENGTH)
        if not _is_dummy(strip):
            for gate in gates:
                sides[gate.above].add(gate.net)
    for above, nets in sides.items():
        if len(nets) > 1:
            raise ValueError(f"gates contacted {'above' if above else 'below'} the diffusion must share one net, not {sorted(nets)}")
    if not sides[False] | sides[True]:
        raise ValueError("strips must hold at least one gate that is not a dummy")
    return {above: nets.pop() for above, nets in sides.items() if nets}


def mos_stack(drawing, x, y, w, strips, polarity="n"):
    """Strips of diffusion of width w (database units), bottom at y, from x to the right, with gates in series.

    A strip runs net, Gate, net, ..., Gate, net from left to right, and its gates may differ
    in length. A net of None (or Open, which names it by a text) is a diffusion left without
    contact between two gates, at the least poly spacing. The gates of one side are strapped
    in li and share one net. A strip of one gate whose nets are all one is a dummy, its gate
    tied to its diffusion on a side that no strap crosses. Returns met1 terminals that reach
    down to the row's floor.
    """
    gate_nets = _check_strips(w, strips)
    _, pad_offset = doping(polarity)
    last_active = max(index for index, strip in enumerate(strips) if not _is_dummy(strip))
    columns = contact_run(y, y + w, LICON, LICON_PITCH, nm(rules.DIFF_LICON_END))
    floor = y - pad_offset - PAD_HEIGHT - NPC_MARGIN + nm(rules.POLY_LICON_ENCLOSURE)
    pad_y = {False: y - pad_offset - PAD_HEIGHT, True: y + w + pad_offset}
    licon_y = {side: bottom + nm(rules.POLY_LICON_ENCLOSURE) for side, bottom in pad_y.items()}
    column_offset = nm(rules.DIFF_LICON_ENCLOSURE) + LICON // 2 - TRACK // 2  # diffusion edge to its column wire

    # STRIP POSITIONS
    planned, wires, gate_wires, opens = [], [], {}, []
    cursor = x
    for index, strip in enumerate(strips):
        if wires:
            cursor = max(cursor, max(wires) + TRACK // 2 + M1_SPACE - column_offset)
        if gate_wires and index > last_active:
            cursor = max(cursor, max(gate_wires.values()) + LICON // 2 + nm(rules.LI_LICON_END) + nm(rules.LI_SPACE)
                         - nm(rules.DIFF_LICON_ENCLOSURE))
        nets, gates = strip[0::2], strip[1::2]
        start = cursor
        gate_x = start + DIFF_END
        contacts, positions = [(nets[0], start + nm(rules.DIFF_LICON_ENCLOSURE))], []
        for position, gate in enumerate(gates):
            positions.append((gate, gate_x))
            gate_x += gate.length
            if position == len(gates) - 1:
                break
            following = gates[position + 1]
            extras = (_pad_extra(gate.length), _pad_extra(following.length))
            space = nm(rules.POLY_SPACE) + (max(extras) if gate.above != following.above else sum(extras))
            node = nets[position + 1]
            if isinstance(node, str):
                space = max(CONTACTED_SPACE, space)
                contacts.append((node, gate_x + on_grid((space - LICON) / 2)))
            elif isinstance(node, Open):
                opens.append((node.net, gate_x + on_grid(space / 2)))
            gate_x += space
        contacts.append((nets[-1], gate_x + LICON_GATE))
        end = gate_x + DIFF_END
        planned.append(_Strip(start, end, contacts, positions, _is_dummy(strip)))
        wires += [left + LICON // 2 for _, left in contacts]
        cursor = end + nm(rules.DIFF_SPACE)

        # gate wires over a gate where it is long enough, else beyond the last active strip
        if index == last_active:
            for above in gate_nets:
                centres = [_gate_licon(gate_x, gate.length) + LICON // 2 for strip in planned if not strip.dummy
                           for gate, gate_x in strip.gates if gate.above == above]
                middle = (centres[0] + centres[-1]) / 2
                clear = [centre for centre in centres if all(abs(centre - other) >= TRACK + M1_SPACE for other in wires)]
                if clear:
                    gate_wires[above] = min(clear, key=lambda centre: (abs(centre - middle), centre))
                else:
                    gate_wires[above] = max(wires) + TRACK + M1_SPACE
                wires.append(gate_wires[above])

    # straps of gate contacts, and the side on which each dummy is tied
    straps = {}
    for above in gate_nets:
        licons = [_gate_licon(gate_x, gate.length) for strip in planned if not strip.dummy
                  for gate, gate_x in strip.gates if gate.above == above]
        ends = licons + [gate_wires[above] - LICON // 2]
        straps[above] = (min(ends) - nm(rules.LI_LICON_END), max(ends) + LICON + nm(rules.LI_LICON_END))
    for strip in planned:
        if strip.dummy:
            first, last = strip.contacts[0][1], strip.contacts[-1][1] + LICON
            free = [side for side in (True, False) if side not in straps
                    or last + nm(rules.LI_SPACE) <= straps[side][0] or first >= straps[side][1] + nm(rules.LI_SPACE)]
            if not free:
                raise ValueError(f"the dummy at {strip.start * DBU:g} um lies under both gate straps")
            strip.tie = free[0]

    # DRAWING
    placed = Placed()
    npc = {False: db.Region(), True: db.Region()}
    for strip in planned:
        for gate, gate_x in strip.gates:
            above = strip.tie if strip.dummy else gate.above
            extra = _pad_extra(gate.length)
            if above:
                drawing.draw(layers.POLY, box(gate_x, y - nm(rules.POLY_ENDCAP), gate_x + gate.length, y + w + pad_offset))
            else:
                drawing.draw(layers.POLY, box(gate_x, y - pad_offset, gate_x + gate.length, y + w + nm(rules.POLY_ENDCAP)))
            drawing.draw(layers.POLY, box(gate_x - extra, pad_y[above], gate_x + gate.length + extra, pad_y[above] + PAD_HEIGHT))
            licon_x = _gate_licon(gate_x, gate.length)
            drawing.draw(layers.LICON, box(licon_x, licon_y[above], licon_x + LICON, licon_y[above] + LICON))
            npc[above].insert(box(licon_x, licon_y[above], licon_x + LICON, licon_y[above] + LICON).enlarged(NPC_MARGIN, NPC_MARGIN))

        drawing.draw(layers.DIFF, box(strip.start, y, strip.end, y + w))
        placed.diffusions.append(box(strip.start, y, strip.end, y + w))

        # source and drain columns
        for net, left in strip.contacts:
            contact_column(drawing, placed, net, left, columns, floor)

        # dummy gate tied to its own diffusion
        if strip.dummy:
            tie_y = licon_y[strip.tie]
            first, last = strip.contacts[0][1], strip.contacts[-1][1]
            drawing.draw(layers.LI, box(first, tie_y, last + LICON, tie_y + LICON))
            low, high = (columns[-1], tie_y) if strip.tie else (tie_y + LICON, columns[0] + LICON)
            for _, left in strip.contacts:
                drawing.draw(layers.LI, box(left, low, left + LICON, high))

    for net, x_open in opens:
        drawing.name(net, layers.DIFF_LABEL, db.Point(x_open, y + w // 2))

    # gate straps and their wires
    for above, (left, right) in straps.items():
        drawing.draw(layers.LI, box(left, licon_y[above], right, licon_y[above] + LICON))
        strap = gate_wires[above] - LICON // 2
        mcon(drawing, strap, licon_y[above])
        wire = box(gate_wires[above] - TRACK // 2, floor, gate_wires[above] + TRACK // 2, licon_y[above] + LICON + nm(rules.M1_MCON_END))
        drawing.draw(layers.MET1, wire)
        placed.terminals.append(Terminal(gate_nets[above], wire))

    # npc merged where pads are closer than its spacing
    closing = nm(rules.NPC_SPACE) // 2 + STEP
    for region in npc.values():
        drawing.draw(layers.NPC, region.merged().sized(closing).sized(-closing))

    above_any = True in straps or any(strip.dummy and strip.tie for strip in planned)
    top = y + w + (pad_offset + PAD_HEIGHT + NPC_MARGIN - nm(rules.POLY_LICON_ENCLOSURE) if above_any else nm(rules.POLY_ENDCAP))
    right = max(planned[-1].end + IMPLANT, max(wires) + TRACK // 2)
    placed.extent = box(x - IMPLANT, floor, right, top)
    well = implant_and_well(drawing, placed.diffusions, polarity)
    if well:
        placed.extent += well
    return placed


def nfet(drawing, x, y, w, l, fingers=1, drain="d", gate="g", source="s", dummies=False, dummy_net="VSS"):
    """nfet_01v8 of total width w and length l (um) split into fingers, sources outermost."""
    return _fet(drawing, x, y, w, l, fingers, drain, gate, source, dummies, dummy_net, "n")


def pfet(drawing, x, y, w, l, fingers=1, drain="d", gate="g", source="s", dummies=False, dummy_net="VDD"):
    """pfet_01v8 of total width w and length l (um) split into fingers, under one n-well with its dummies."""
    return _fet(drawing, x, y, w, l, fingers, drain, gate, source, dummies, dummy_net, "p")


def finger_width(w, fingers, name="w"):
    """Width of one finger in database units, for a total width w in um."""
    count("fingers", fingers)
    total = size(name, w, rules.GATE_WIDTH)
    return size(name, total * DBU / fingers, rules.GATE_WIDTH)


def _fet(drawing, x, y, w, l, fingers, drain, gate, source, dummies, dummy_net, polarity):
    width = finger_width(w, fingers)
    length = size("l", l, rules.GATE_LENGTH)
    row = [Finger(source, gate, drain) if index % 2 == 0 else Finger(drain, gate, source) for index in range(fingers)]
    if dummies:
        row = [Finger(dummy_net, dummy_net, dummy_net)] + row + [Finger(dummy_net, dummy_net, dummy_net)]
    return mos_row(drawing, x, y, width, length, row, polarity)


# TAPS
def tap_ring(drawing, inner, net, polarity="p", width=TAP_WIDTH, metal=True, well=True):
    """A closed tap ring whose inner edge is the box inner; returns its met1 (or li) as one terminal.

    An n-tap ring fills its outline with n-well, which merges with the n-well of the p
    devices inside it. Pass well=False where the ring sits on an n-well drawn around a hole.
    """
    implant, _ = doping(polarity)
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    drawing.draw(layers.TAP, ring)
    drawing.draw(implant, db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    extent = outer.enlarged(IMPLANT, IMPLANT)
    if polarity == "n" and well:
        margin = nm(rules.NWELL_NTAP_ENCLOSURE)
        extent = drawing.draw(layers.NWELL, outer.enlarged(margin, margin))
    margin = (width - LICON) // 2
    centre = db.Box(outer.left + margin, outer.bottom + margin, outer.right - margin, outer.top - margin)
    lines = db.Region(centre) - db.Region(centre.enlarged(-LICON, -LICON))
    drawing.draw(layers.LI, lines)
    # no cut in the corners, where the li ring would enclose it on two adjacent sides by 0
    corner = nm(rules.LI_LICON_END)
    for y in (centre.bottom, centre.top - LICON):
        for x in contact_run(centre.left, centre.right, LICON, LICON_PITCH, corner):
            drawing.draw(layers.LICON, box(x, y, x + LICON, y + LICON))
    for x in (centre.left, centre.right - LICON):
        for y in contact_run(centre.bottom + LICON + corner, centre.top - LICON - corner, LICON, LICON_PITCH, nm(rules.LICON_SPACE)):
            drawing.draw(layers.LICON, box(x, y, x + LICON, y + LICON))
    if not metal:
        return Placed([Terminal(net, centre, "li")], extent)
    drawing.draw(layers.MET1, ring)
    for y in (centre.bottom, centre.top - LICON):
        for x in contact_run(centre.left, centre.right, MCON, 4 * MCON_PITCH, 0):
            mcon(drawing, x, y)
    for x in (centre.left, centre.right - LICON):
        for y in contact_run(centre.bottom + LICON + MCON_PITCH, centre.top - LICON - MCON_PITCH, MCON, 4 * MCON_PITCH, 0):
            mcon(drawing, x, y)
    return Placed([Terminal(net, outer), Terminal(net, inner)], extent)


def ring_side(ring, width=TAP_WIDTH):
    """The bottom side of a tap ring's met1, where its port is labelled."""
    outer = ring.terminals[0].box
    return box(outer.left, outer.bottom, outer.right, outer.bottom + width)


def tap_strip(drawing, area, net, polarity="p"):
    """A contacted tap of the box area with a met1 wire over it; returns the wire."""
    drawing.draw(layers.TAP, area)
    drawing.draw(layers.PSDM if polarity == "p" else layers.NSDM, area.enlarged(IMPLANT, IMPLANT))
    vertical = area.height() >= area.width()
    if vertical:
        x = area.center().x - LICON // 2
        places = [(x, y) for y in contact_run(area.bottom, area.top, LICON, LICON_PITCH, nm(rules.TAP_LICON_END))]
        line = box(x, places[0][1] - nm(rules.LI_LICON_END), x + LICON, places[-1][1] + LICON + nm(rules.LI_LICON_END))
    else:
        y = area.center().y - LICON // 2
        places = [(x, y) for x in contact_run(area.left, area.right, LICON, LICON_PITCH, nm(rules.TAP_LICON_END))]
        line = box(places[0][0] - nm(rules.LI_LICON_END), y, places[-1][0] + LICON + nm(rules.LI_LICON_END), y + LICON)
    for x, y in places:
        drawing.draw(layers.LICON, box(x, y, x + LICON, y + LICON))
    drawing.draw(layers.LI, line)
    cx, cy = places[0]
    mcon(drawing, cx, cy)
    wire = box(cx + LICON // 2 - TRACK // 2, cy - nm(rules.M1_MCON_END), cx + LICON // 2 + TRACK // 2, cy + MCON + nm(rules.M1_MCON_END))
    drawing.draw(layers.MET1, wire)
    return Placed([Terminal(net, wire)], area.enlarged(IMPLANT, IMPLANT))
