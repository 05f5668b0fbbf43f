import hdl21 as h

from .cell import Cell
from .mirror_sizes import FOLLOWER_DEVICES, PORTS, MirrorSizes
from .schematic import DEVICES, NFET, mos, to_spice


def stack_nodes(sizes):
    """Names of the internal nodes of the stacks of Ma and of Mb, one stack per finger."""
    return [f"da{index}" for index in range(sizes.fingers)], [f"db{index}" for index in range(sizes.fingers * sizes.ratio)]


def picoampere_nets(sizes):
    drains_a, drains_b = stack_nodes(sizes)
    return ["iin", "G", *drains_a, *drains_b, "iout"]


def mirror_schematic(sizes: MirrorSizes, name="shifted_mirror"):
    """Hdl21 module of the nMOS shifted-source mirror, built apart from the layout."""
    if sizes.polarity != "n":
        raise ValueError(f"polarity {sizes.polarity!r} is not drawn yet, only 'n'")
    if not isinstance(sizes.ratio, int) or sizes.ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, got {sizes.ratio!r}")
    if not isinstance(sizes.fingers, int) or sizes.fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {sizes.fingers!r}")
    drains_a, drains_b = stack_nodes(sizes)

    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    for net in ("G", *drains_a, *drains_b):
        module.add(h.Signal(name=net))
    net = {signal.name: signal for signal in list(module.ports.values()) + list(module.signals.values())}

    if sizes.follower_device not in FOLLOWER_DEVICES:
        raise ValueError(f"follower_device must be one of {', '.join(FOLLOWER_DEVICES)}, not {sizes.follower_device!r}")

    def add(instance_name, w, l, d, g, s, b, model=NFET):
        device = mos(model, w, l)
        module.add(device(d=net[d], g=net[g], s=net[s], b=net[b]), name=instance_name)

    # MIRROR STACKS
    # Each finger of Ma and Mb is drawn in series with a finger of its cascode, and the
    # node between them has no contact, so every stack is its own device pair here.
    w, cascode_w = sizes.w / sizes.fingers, sizes.cascode_w / sizes.fingers
    for index, drain in enumerate(drains_a):
        add(f"ma{index}", w, sizes.l, drain, "G", "VSN", "VSS")
        add(f"mca{index}", cascode_w, sizes.cascode_l, "iin", "vcas", drain, "VSS")
    for index, drain in enumerate(drains_b):
        add(f"mb{index}", w, sizes.l, drain, "G", "VSN", "VSS")
        add(f"mcb{index}", cascode_w, sizes.cascode_l, "iout", "vcas", drain, "VSS")

    # FOLLOWER AND BIAS
    add("mf", sizes.follower_w, sizes.follower_l, "VDD", "iin", "G", "G", DEVICES[sizes.follower_device])
    add("mt", sizes.tail_w, sizes.tail_l, "G", "ibias", "VSS", "VSS")
    add("mn", sizes.tail_w, sizes.tail_l, "ibias", "ibias", "VSS", "VSS")
    add("mr", sizes.bias_w, sizes.bias_l, "vcas", "vcas", "VSN", "VSS")
    return module


def shifted_mirror(sizes: MirrorSizes = MirrorSizes()):
    from .mirror_layout import draw_shifted_mirror

    netlist = to_spice(mirror_schematic(sizes))
    return Cell("shifted_mirror", draw_shifted_mirror(sizes), netlist, picoampere_nets(sizes))
