import klayout.db as db

from . import layers, rules
from .devices import (M1_SPACE, TAP_WIDTH, TRACK, VIA2, Drawing, Finger, Gate, Open, Placed, Terminal, box, count, finger_width,
                      mcon, mos_row, mos_stack, nm, ring_side, size, square_half, tap_ring, tap_strip, via_stack)
from .dnw_ring import NTAP_CENTRE, NWELL_GAP, draw_dnw_guard_ring
from .mim_layout import PAD_LENGTH, PAD_WIDTH, VIA3, draw_unit
from .mirror_sizes import BODY, NAMES, PORTS, SHIFT, MirrorSizes, check_devices, compensation_plate

VIA_PAD = TRACK // 2 + (nm(rules.M1_VIA_END) - nm(rules.M1_VIA_ENCLOSURE))  # half length of a via pad along its wire
PITCH = TRACK + nm(rules.M2_SPACE)
CLEARANCE = 400                 # between device groups, above the 0.38 um implant spacing
SUBSTRATE = "VSS"
RING_GAP = nm(rules.PTAP_NWELL_SPACE) + nm(rules.NWELL_NTAP_ENCLOSURE)  # p-tap ring to the n-tap ring inside it


def alternate(first, second):
    """A sequence of first 'A' and second 'B' units, spread evenly so that few neighbours are alike."""
    total = first + second
    return ["A" if (index * first) // total != ((index + 1) * first) // total else "B" for index in range(total)]


def stacked_units(sequence, length, cascode_length, shift="VSN"):
    """One strip of the units of sequence, sharing their shifted-source ends.

    A unit is two stacks of a mirror finger and its cascode about the shared output, so
    that da (db) is only the uncontacted diffusion between the two gates of a stack. The
    nodes are named da0, da1, ... and db0, db1, ... in the order of the strip.
    """
    mirror, cascode = Gate("G", length), Gate("vcas", cascode_length, above=True)
    outputs = {"A": "iin", "B": "iout"}
    prefixes = {"A": "da", "B": "db"}
    used = {"A": 0, "B": 0}
    strip = [shift]
    for label in sequence:
        first, second = (Open(f"{prefixes[label]}{used[label] + index}") for index in (0, 1))
        used[label] += 2
        strip += [mirror, first, cascode, outputs[label], cascode, second, mirror, shift]
    return strip


def orient(sequence, terminals, gates):
    """Fingers for the units of sequence, turned so that neighbours share diffusion where they can."""
    best = None
    for flip in (False, True):
        fingers = []
        for position, label in enumerate(sequence):
            one, other = terminals[label]
            if position == 0:
                left, right = (other, one) if flip else (one, other)
            elif fingers[-1].right in (one, other):
                left = fingers[-1].right
                right = other if left == one else one
            else:
                left, right = one, other
            fingers.append(Finger(left, gates[label], right))
        breaks = sum(1 for a, b in zip(fingers, fingers[1:]) if a.right != b.left)
        if best is None or breaks < best[0]:
            best = (breaks, fingers)
    return best[1]


def shifted(placed, dx):
    moved = Placed(extent=placed.extent.moved(dx, 0))
    moved.terminals = [Terminal(t.net, t.box.moved(dx, 0), t.metal) for t in placed.terminals]
    return moved


# CHANNEL ROUTING
def assign_tracks(spans):
    """Left-edge track assignment: {net: track index} for spans {net: (left, right)}."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + nm(rules.M2_SPACE) + 2 * VIA_PAD <= left:
                ends[index], tracks[net] = right, index
                break
        else:
            ends.append(right)
            tracks[net] = len(ends) - 1
    return tracks


def via_on_wires(drawing, x, y):
    half = nm(rules.VIA_SIZE) // 2
    drawing.draw(layers.VIA, box(x - half, y - half, x + half, y + half))
    drawing.draw(layers.MET1, box(x - TRACK // 2, y - VIA_PAD, x + TRACK // 2, y + VIA_PAD))
    drawing.draw(layers.MET2, box(x - VIA_PAD, y - TRACK // 2, x + VIA_PAD, y + TRACK // 2))


def plan_channel(terminals, extra):
    """Spans of the nets of a channel: the columns that reach it and extra x positions per net."""
    spans = {}
    for terminal in terminals:
        x = terminal.box.center().x
        left, right = spans.get(terminal.net, (x, x))
        spans[terminal.net] = (min(left, x), max(right, x))
    for net, xs in extra.items():
        if net in spans:
            spans[net] = (min(spans[net][0], *xs), max(spans[net][1], *xs))
    return spans


def draw_channel(drawing, terminals, top, spans, tracks):
    """Met2 tracks below top, with every column dropped to its net's track. Returns {net: (y, track box)}."""
    placed = {}
    for net, (left, right) in spans.items():
        y = top - VIA_PAD - tracks[net] * PITCH
        wire = box(left - VIA_PAD, y - TRACK // 2, right + VIA_PAD, y + TRACK // 2)
        drawing.draw(layers.MET2, wire)
        placed[net] = (y, wire)
    for terminal in terminals:
        y = placed[terminal.net][0]
        x = terminal.box.center().x
        drawing.draw(layers.MET1, box(terminal.box.left, y - VIA_PAD, terminal.box.right, terminal.box.bottom))
        via_on_wires(drawing, x, y)
    return placed


def channel_depth(tracks):
    return (max(tracks.values()) + 1) * PITCH - nm(rules.M2_SPACE) + 2 * (VIA_PAD - TRACK // 2) if tracks else 0


# FOLLOWER IN ITS OWN P-WELL
def follower(drawing, x, y, width, length, fingers=1, low_vt=False):
    """Mf in an isolated p-well: deep n-well, n-well ring with an n-tap on VDD, p-tap on G."""
    row = mos_row(drawing, x, y, width, length, orient(["F"] * fingers, {"F": ("VDD", "G")}, {"F": "iin"}))
    diffusion = row.diffusions[0]
    if low_vt:
        drawing.draw(layers.LVTN, diffusion.enlarged(nm(rules.LVTN_GATE_ENCLOSURE), nm(rules.LVTN_GATE_ENCLOSURE)))
    tap_wire_offset = nm(rules.TAP_LICON_END) + nm(rules.LICON_SIZE) // 2 - TRACK // 2
    tap_left = max(diffusion.right + nm(rules.DIFF_SPACE), row.extent.right + M1_SPACE - tap_wire_offset)
    tap_height = max(width, 2 * nm(rules.TAP_LICON_END) + nm(rules.LICON_SIZE))
    tap = tap_strip(drawing, box(tap_left, y, tap_left + nm(rules.TAP_LICON_END) * 2 + nm(rules.LICON_SIZE), y + tap_height), "G")
    wire = tap.terminals[0].box
    column = box(wire.left, row.extent.bottom, wire.right, wire.top)
    drawing.draw(layers.MET1, column)

    ndiff_margin = nm(rules.NDIFF_NWELL_SPACE)
    hole = box(diffusion.left - ndiff_margin, row.extent.bottom,
               tap_left + nm(rules.TAP_LICON_END) * 2 + nm(rules.LICON_SIZE) + nm(rules.PTAP_NWELL_SPACE),
               y + max(width, tap_height) + ndiff_margin)
    deep = hole.enlarged(nm(rules.NWELL_HOLE_ENCLOSURE), nm(rules.NWELL_HOLE_ENCLOSURE))
    grow_x = max(0, nm(rules.DNWELL_WIDTH) - deep.width())
    grow_y = max(0, nm(rules.DNWELL_WIDTH) - deep.height())
    deep = deep.enlarged(grow_x // 2 + 5, grow_y // 2 + 5)
    drawing.draw(layers.DNWELL, deep)
    well = deep.enlarged(nm(rules.NWELL_DNWELL_OVERLAP), nm(rules.NWELL_DNWELL_OVERLAP))
    drawing.draw(layers.NWELL, db.Region(well) - db.Region(hole))

    # n-tap ring, tied to VDD where Mf's drain wire crosses it
    ring_inner = hole.enlarged(nm(rules.NWELL_NTAP_ENCLOSURE), nm(rules.NWELL_NTAP_ENCLOSURE))
    ring = tap_ring(drawing, ring_inner, "VDD", "n", metal=False, well=False)
    line = ring.terminals[0].box
    terminals = [Terminal("G", column)]
    for terminal in row.terminals:
        if terminal.net == "VDD":
            mcon(drawing, terminal.box.center().x - nm(rules.MCON_SIZE) // 2, line.bottom)
            terminal = Terminal("VDD", box(terminal.box.left, line.bottom - nm(rules.M1_MCON_END), terminal.box.right, terminal.box.top))
            drawing.draw(layers.MET1, terminal.box)
        terminals.append(terminal)
    return Placed(terminals, well)


# LOW-VT IMPLANT
def low_vt_implant(drawing, placed):
    """One low-Vt implant over every diffusion of a row."""
    bounds = db.Box()
    for diffusion in placed.diffusions:
        bounds += diffusion
    drawing.draw(layers.LVTN, bounds.enlarged(nm(rules.LVTN_GATE_ENCLOSURE), nm(rules.LVTN_GATE_ENCLOSURE)))
    return placed


# FOLLOWER IN ITS OWN N-WELL
def follower_p(drawing, x, y, width, length, fingers=1, low_vt=False):
    """Mf in an n-well of its own, tied to G by an n-tap. The extent keeps every other n-well at the n-well spacing."""
    row = mos_row(drawing, x, y, width, length, orient(["F"] * fingers, {"F": ("VSS", "G")}, {"F": "iin"}), "p")
    if low_vt:
        low_vt_implant(drawing, row)
    diffusion = row.diffusions[0]
    tap_wire_offset = nm(rules.TAP_LICON_END) + nm(rules.LICON_SIZE) // 2 - TRACK // 2
    tap_left = max(diffusion.right + nm(rules.DIFF_SPACE), row.extent.right + M1_SPACE - tap_wire_offset)
    tap_height = max(width, TAP_WIDTH)
    tap_area = box(tap_left, y, tap_left + TAP_WIDTH, y + tap_height)
    tap = tap_strip(drawing, tap_area, "G", "n")
    wire = tap.terminals[0].box
    column = box(wire.left, row.extent.bottom, wire.right, wire.top)
    drawing.draw(layers.MET1, column)

    well = diffusion.enlarged(nm(rules.PDIFF_NWELL_ENCLOSURE), nm(rules.PDIFF_NWELL_ENCLOSURE))
    well += tap_area.enlarged(nm(rules.NWELL_NTAP_ENCLOSURE), nm(rules.NWELL_NTAP_ENCLOSURE))
    drawing.draw(layers.NWELL, well)
    keep_out = well.enlarged(nm(rules.NWELL_SPACE), nm(rules.NWELL_SPACE)) + row.extent + tap.extent
    return Placed([Terminal("G", column)] + row.terminals, keep_out)


# COMPENSATION CAPACITOR
def compensation(drawing, x, y, width, length, top_net, bottom_net):
    """A cap_mim_m3_1 of width by length from top_net to bottom_net, both nets on met1 at its foot.

    The top plate leaves by met4 to a via stack of its own, whose met3 keeps the capm.11 and
    capm.2b spaces from the plates. The bottom plate comes down to its via stack by a met3 tab at the left.
    """
    enclosure = nm(rules.M3_CAPM_ENCLOSURE)
    pad_half = square_half(max(VIA2 // 2 + nm(rules.M3_VIA2_ENCLOSURE), nm(rules.M3_WIDTH) // 2), rules.M3_AREA)
    foot = y + pad_half
    clearance = max(nm(rules.CAPM_MET3_SPACE), nm(rules.PLATE_MET3_SPACE) + enclosure)
    capm = box(x + enclosure, foot + pad_half + clearance, x + enclosure + width, foot + pad_half + clearance + length)
    plate = capm.enlarged(enclosure, enclosure)
    drawing.draw(layers.MET3, plate)

    # top plate
    centre = capm.center().x
    pad = box(centre - PAD_WIDTH // 2, capm.bottom, centre + PAD_WIDTH // 2, capm.bottom + PAD_LENGTH)
    draw_unit(drawing, capm, pad)
    via_stack(drawing, centre, foot, bottom="met1", top="met3")
    drawing.draw(layers.VIA3, box(centre - VIA3 // 2, foot - VIA3 // 2, centre + VIA3 // 2, foot + VIA3 // 2))
    stub_half = VIA3 // 2 + nm(rules.M4_VIA3_ENCLOSURE)
    drawing.draw(layers.MET4, box(centre - stub_half, foot - stub_half, centre + stub_half, pad.bottom))

    # bottom plate
    tab = x + pad_half
    via_stack(drawing, tab, foot, bottom="met1", top="met3")
    drawing.draw(layers.MET3, box(tab - pad_half, foot - pad_half, tab + pad_half, plate.bottom))

    terminals = [Terminal(net, box(column - TRACK // 2, foot - TRACK // 2, column + TRACK // 2, foot + TRACK // 2))
                 for net, column in ((bottom_net, tab), (top_net, centre))]
    return Placed(terminals, box(x, y, plate.right, plate.top))


# CELL
def minimum_length(device):
    return rules.PFET_LVT_GATE_LENGTH if device == "pfet_01v8_lvt" else rules.GATE_LENGTH


def check(sizes):
    check_devices(sizes)
    count("ratio", sizes.ratio)
    count("fingers", sizes.fingers)
    count("tail_copies", sizes.tail_copies)
    if sizes.fingers % 2:
        raise ValueError(f"fingers must be even, so that each output is shared by two stacks, not {sizes.fingers}")
    shortest = minimum_length(sizes.mirror_device)
    plate = compensation_plate(sizes)
    mirror = (finger_width(sizes.w, sizes.fingers, "w"), size("l", sizes.l, shortest))
    cascode = (finger_width(sizes.cascode_w, sizes.fingers, "cascode_w"), size("cascode_l", sizes.cascode_l, shortest))
    if cascode[0] != mirror[0]:
        raise ValueError(f"cascode_w = {sizes.cascode_w:g} um must equal w = {sizes.w:g} um, "
                         "because each cascode finger shares its diffusion strip with a mirror finger")
    return {
        "mirror": mirror,
        "cascode": cascode,
        "follower": (finger_width(sizes.follower_w, count("follower_fingers", sizes.follower_fingers), "follower_w"),
                     size("follower_l", sizes.follower_l, minimum_length(sizes.follower_device)), sizes.follower_fingers,
                     sizes.follower_device.endswith("_lvt")),
        "tail": (size("tail_w", sizes.tail_w, rules.GATE_WIDTH), size("tail_l", sizes.tail_l, rules.GATE_LENGTH)),
        "bias": (size("bias_w", sizes.bias_w, rules.GATE_WIDTH), size("bias_l", sizes.bias_l, shortest)),
        "compensation": plate and tuple(nm(value) for value in plate),
    }


def draw_shifted_mirror(sizes: MirrorSizes = MirrorSizes(), name=None, well_net=None) -> db.Layout:
    """The mirror's layout. With well_net, its substrate ring is the inner ring of a deep n-well
    island whose n-tap ring is on well_net, so the nMOS devices sit in an isolated p-well."""
    dims = check(sizes)
    polarity = sizes.polarity
    if well_net is not None and polarity != "n":
        raise ValueError("only the nMOS mirror is drawn in a deep n-well island")
    shift, body = SHIFT[polarity], BODY[polarity]
    mirror_lvt = sizes.mirror_device.endswith("_lvt")
    width, length = dims["mirror"]
    units = sizes.fingers // 2
    sequence = alternate(units, units * sizes.ratio)[::-1]  # an A unit first, nearest the spine, to keep iin short
    dummy = [body, Gate(body, length), body]
    stack = [dummy, stacked_units(sequence, length, dims["cascode"][1], shift), dummy]
    tail = orient(["T"] * sizes.tail_copies + ["N"], {"T": (body, "G"), "N": (body, "ibias")}, {"T": "ibias", "N": "ibias"})
    bias = [Finger(shift, "vcas", "vcas")]

    def draw_stack(drawing, x, y):
        placed = mos_stack(drawing, x, y, width, stack, polarity)
        return low_vt_implant(drawing, placed) if mirror_lvt else placed

    def draw_bias(drawing, x, y):
        placed = mos_row(drawing, x, y, *dims["bias"], bias, polarity)
        return low_vt_implant(drawing, placed) if mirror_lvt else placed

    # The follower comes first in the upper row, next to the spine, to keep iin and G short.
    draw_follower = follower if polarity == "n" else follower_p
    upper = [lambda drawing, x, y: draw_follower(drawing, x, y, *dims["follower"]),
             lambda drawing, x, y: mos_row(drawing, x, y, *dims["tail"], tail, polarity),
             draw_bias]
    if dims["compensation"]:
        upper.append(lambda drawing, x, y: compensation(drawing, x, y, *dims["compensation"], "iin", body))

    # rows drawn in a scratch cell to learn their extents
    scratch = Drawing("scratch")
    row_one = draw_stack(scratch, 0, 0)
    groups = [place(scratch, 0, 0) for place in upper]

    # channels, with a spine of met1 on the left for the nets that both use
    nets_one = {terminal.net for terminal in row_one.terminals}
    nets_two = {terminal.net for group in groups for terminal in group.terminals}
    spine_nets = sorted((nets_one & nets_two) - {SUBSTRATE, body})
    ring_width = TAP_WIDTH
    ring_x = 0
    # The p devices sit inside an n-tap ring on VDD, itself inside the substrate ring.
    inner_left = ring_x + ring_width if polarity == "n" else ring_x + 2 * ring_width + RING_GAP
    body_centre = inner_left - ring_width // 2
    spine_x = {net: inner_left + 300 + TRACK // 2 + index * PITCH for index, net in enumerate(spine_nets)}
    start = inner_left + 300 + len(spine_nets) * PITCH + 300
    ring_centre = ring_x + ring_width // 2
    well_tie = inner_left - NTAP_CENTRE

    # row x positions
    one_dx = start - row_one.extent.left
    two_dx, cursor = [], start
    for group in groups:
        two_dx.append(cursor - group.extent.left)
        cursor += group.extent.width() + CLEARANCE
    right = max(start + row_one.extent.width(), cursor - CLEARANCE)

    def spans_for(terminals):
        extra = {net: [spine_x[net]] for net in spine_nets}
        extra[SUBSTRATE] = [ring_centre]
        extra[body] = [ring_centre if body == SUBSTRATE else body_centre]
        if well_net is not None:
            extra[well_net] = [well_tie]
        return plan_channel(terminals, extra)

    terminals_one = shifted(row_one, one_dx).terminals
    terminals_two = [t for group, dx in zip(groups, two_dx) for t in shifted(group, dx).terminals]
    spans_one, spans_two = spans_for(terminals_one), spans_for(terminals_two)
    tracks_one, tracks_two = assign_tracks(spans_one), assign_tracks(spans_two)

    # vertical positions
    inner_bottom = inner_left - ring_x
    floor_one = row_one.extent.bottom
    y_one = inner_bottom + 300 + channel_depth(tracks_one) - floor_one
    top_one = y_one + row_one.extent.top
    # The follower's well reaches below its floor, so the other rows set the channel.
    well_margin = nm(rules.NDIFF_NWELL_SPACE) if polarity == "n" else nm(rules.PDIFF_NWELL_ENCLOSURE)
    y_two = max(top_one + 300 + channel_depth(tracks_two) - min(group.extent.bottom for group in groups[1:]),
                y_one + width + well_margin + 300 - groups[0].extent.bottom)
    top = y_two + max(group.extent.top for group in groups)

    # drawing
    drawing = Drawing(name or NAMES[polarity])
    row_one = draw_stack(drawing, one_dx, y_one)
    drawn = [place(drawing, dx, y_two) for place, dx in zip(upper, two_dx)]
    terminals_two = [t for group in drawn for t in group.terminals]
    placed_one = draw_channel(drawing, row_one.terminals, y_one + floor_one, spans_one, tracks_one)
    floor_two = min(group.extent.bottom for group in drawn[1:])
    placed_two = draw_channel(drawing, terminals_two, floor_two, spans_two, tracks_two)

    for net in spine_nets:
        low, high = placed_one[net][0], placed_two[net][0]
        x = spine_x[net]
        drawing.draw(layers.MET1, box(x - TRACK // 2, low - VIA_PAD, x + TRACK // 2, high + VIA_PAD))
        via_on_wires(drawing, x, low)
        via_on_wires(drawing, x, high)
    for placed in (placed_one, placed_two):
        if SUBSTRATE in placed:
            via_on_wires(drawing, ring_centre, placed[SUBSTRATE][0])
        if body != SUBSTRATE and body in placed:
            via_on_wires(drawing, body_centre, placed[body][0])
        if well_net in placed:
            via_on_wires(drawing, well_tie, placed[well_net][0])
    if well_net is not None and well_net not in placed_one and well_net not in placed_two:
        raise ValueError(f"well_net {well_net} reaches no wire of the mirror")

    # substrate ring, and for p devices the n-tap ring with the follower's well cut out of its n-well
    # In an island the follower's n-well must keep the n-well spacing from the island's n-well ring.
    edge = 300 if well_net is None else max(300, nm(rules.NWELL_SPACE) - TAP_WIDTH - NWELL_GAP)
    inner = box(inner_left, inner_bottom, right + edge, top + edge)
    if well_net is not None:
        ring = draw_dnw_guard_ring(drawing, inner, well_net, SUBSTRATE).ptap
    elif polarity == "n":
        ring = tap_ring(drawing, inner, SUBSTRATE, "p")
    else:
        ring = tap_ring(drawing, inner.enlarged(ring_width + RING_GAP, ring_width + RING_GAP), SUBSTRATE, "p")
        body_ring = tap_ring(drawing, inner, body, "n", well=False)
        well = body_ring.terminals[0].box.enlarged(nm(rules.NWELL_NTAP_ENCLOSURE), nm(rules.NWELL_NTAP_ENCLOSURE))
        drawing.draw(layers.NWELL, db.Region(well) - db.Region(drawn[0].extent))

    drawing.merge_implants()

    # ports, and a text on the gate net so that the guard-ring check can trace it
    gate_track = (placed_one.get("G") or placed_two.get("G"))[1]
    drawing.name("G", layers.label_layer("met2"), gate_track.center())
    for port in PORTS[polarity]:
        if port == SUBSTRATE:
            drawing.label(port, "met1", ring_side(ring, ring_width))
            continue
        placed = placed_two.get(port) or placed_one.get(port)
        if placed is None:
            raise ValueError(f"the port {port} reaches no wire of the layout")
        drawing.label(port, "met2", placed[1])
    return drawing.layout
