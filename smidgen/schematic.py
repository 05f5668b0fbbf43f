import io
import math

import hdl21 as h


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="gate width in um")
    l = h.Param(dtype=float, desc="gate length in um")


# The kit's model library sets `.option scale=1.0u`, so sizes are written as bare
# micrometre numbers. Hdl21's own sky130 primitives write w='4u', which would
# simulate a 4 pm device.
def _mos(model):
    return h.ExternalModule(
        name=model,
        port_list=[h.Inout(name=name) for name in ("d", "g", "s", "b")],
        paramtype=MosParams,
    )


NFET = _mos("sky130_fd_pr__nfet_01v8")
NFET_LVT = _mos("sky130_fd_pr__nfet_01v8_lvt")
PFET = _mos("sky130_fd_pr__pfet_01v8")
PFET_LVT = _mos("sky130_fd_pr__pfet_01v8_lvt")
DEVICES = {"nfet_01v8": NFET, "nfet_01v8_lvt": NFET_LVT, "pfet_01v8": PFET, "pfet_01v8_lvt": PFET_LVT}


def mos(model, w, l):
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number of micrometres, got {value!r}")
    return model(MosParams(w=round(float(w), 3), l=round(float(l), 3)))


class Block:
    """An Hdl21 module under construction, whose inner nets are made on first use."""

    def __init__(self, name, ports, inner=()):
        self.module = h.Module(name=name)
        for port in ports:
            self.module.add(h.Port(name=port))
        for net in inner:
            self.module.add(h.Signal(name=net))
        self.nets = {signal.name: signal for signal in list(self.module.ports.values()) + list(self.module.signals.values())}

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    # Hdl21 keeps only the last of two instances of one name, so a repeated name raises here.
    def add(self, instance, name):
        if name in self.module.instances:
            raise ValueError(f"{self.module.name} has an instance {name} already")
        self.module.add(instance, name=name)

    def fet(self, instance, model, w, l, d, g, s, b):
        device = mos(DEVICES[model], w, l)
        self.add(device(d=self.net(d), g=self.net(g), s=self.net(s), b=self.net(b)), instance)


def to_spice(module):
    """Netlist an Hdl21 module as SPICE text."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


@h.paramclass
class ResistorParams:
    w = h.Param(dtype=float, desc="body width in um")
    l = h.Param(dtype=float, desc="body length in um")


RES_XHIGH = h.ExternalModule(name="sky130_fd_pr__res_xhigh_po",
                             port_list=[h.Inout(name=name) for name in ("r0", "r1", "sub")], paramtype=ResistorParams)

# The kit's pnp is a fixed device: its emitter is 0.68 um square.
PNP = h.ExternalModule(name="sky130_fd_pr__pnp_05v5_W0p68L0p68",
                       port_list=[h.Inout(name=name) for name in ("c", "b", "e")])
