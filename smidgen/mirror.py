import hdl21 as h

from .cell import Cell
from .mim import MIM, MimParams
from .mirror_sizes import (BODY, FOLLOWER_DRAIN, NAMES, P_SIZES, PORTS, SHIFT, TAIL_DEVICE, MirrorSizes, check_devices,
                           compensation_plate)
from .schematic import DEVICES, mos, to_spice


def stack_nodes(sizes):
    """Names of the internal nodes of the stacks of Ma and of Mb, one stack per finger."""
    return [f"da{index}" for index in range(sizes.fingers)], [f"db{index}" for index in range(sizes.fingers * sizes.ratio)]


def picoampere_nets(sizes):
    drains_a, drains_b = stack_nodes(sizes)
    return ["iin", "G", *drains_a, *drains_b, "iout"]


def mirror_schematic(sizes: MirrorSizes, name=None):
    """Hdl21 module of the shifted-source mirror of either polarity, built apart from the layout."""
    check_devices(sizes)
    if not isinstance(sizes.ratio, int) or sizes.ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, got {sizes.ratio!r}")
    if not isinstance(sizes.fingers, int) or sizes.fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {sizes.fingers!r}")
    if not isinstance(sizes.tail_copies, int) or sizes.tail_copies < 1:
        raise ValueError(f"tail_copies must be a whole number of at least 1, got {sizes.tail_copies!r}")
    compensation = compensation_plate(sizes)
    drains_a, drains_b = stack_nodes(sizes)
    polarity = sizes.polarity
    shift, body, rail = SHIFT[polarity], BODY[polarity], FOLLOWER_DRAIN[polarity]

    module = h.Module(name=name or NAMES[polarity])
    for port in PORTS[polarity]:
        module.add(h.Port(name=port))
    for net in ("G", *drains_a, *drains_b):
        module.add(h.Signal(name=net))
    net = {signal.name: signal for signal in list(module.ports.values()) + list(module.signals.values())}
    mirror, tail = DEVICES[sizes.mirror_device], DEVICES[TAIL_DEVICE[polarity]]

    def add(instance_name, w, l, d, g, s, b, model):
        device = mos(model, w, l)
        module.add(device(d=net[d], g=net[g], s=net[s], b=net[b]), name=instance_name)

    # MIRROR STACKS
    # Each finger of Ma and Mb is drawn in series with a finger of its cascode, and the
    # node between them has no contact, so every stack is its own device pair here.
    w, cascode_w = sizes.w / sizes.fingers, sizes.cascode_w / sizes.fingers
    for index, drain in enumerate(drains_a):
        add(f"ma{index}", w, sizes.l, drain, "G", shift, body, mirror)
        add(f"mca{index}", cascode_w, sizes.cascode_l, "iin", "vcas", drain, body, mirror)
    for index, drain in enumerate(drains_b):
        add(f"mb{index}", w, sizes.l, drain, "G", shift, body, mirror)
        add(f"mcb{index}", cascode_w, sizes.cascode_l, "iout", "vcas", drain, body, mirror)

    # FOLLOWER AND BIAS
    add("mf", sizes.follower_w, sizes.follower_l, rail, "iin", "G", "G", DEVICES[sizes.follower_device])
    for index in range(sizes.tail_copies):
        add(f"mt{index}", sizes.tail_w, sizes.tail_l, "G", "ibias", body, body, tail)
    add("mn", sizes.tail_w, sizes.tail_l, "ibias", "ibias", body, body, tail)
    add("mr", sizes.bias_w, sizes.bias_l, "vcas", "vcas", shift, body, mirror)

    # COMPENSATION
    if compensation:
        width, length = compensation
        module.add(MIM(MimParams(w=width, l=length))(c0=net["iin"], c1=net[body]), name="cc")
    return module


def _generate(sizes):
    from .mirror_layout import draw_shifted_mirror

    netlist = to_spice(mirror_schematic(sizes))
    return Cell(NAMES[sizes.polarity], draw_shifted_mirror(sizes), netlist, picoampere_nets(sizes))


def shifted_mirror(sizes: MirrorSizes = MirrorSizes()):
    return _generate(sizes)


def shifted_mirror_p(sizes: MirrorSizes = P_SIZES):
    return _generate(sizes)
