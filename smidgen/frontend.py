from .bias import bias_schematic
from .bias_sizes import BiasSizes
from .cell import Cell
from .converter import converter_schematic
from .converter_sizes import ConverterSizes
from .mirror import mirror_schematic
from .mirror_sizes import MirrorSizes
from .schematic import Block, to_spice

PORTS = ("VDD", "VSS", "iin", "iref", "w2", "w1", "w0", "cal", "test", "itest", "fout")
INNER = ("VSN", "V_lo", "V_hi", "ibias", "icas", "icomp", "idelay", "ibuf", "ramp")


def frontend_schematic(mirror_sizes=MirrorSizes(), bias_sizes=BiasSizes(), converter_sizes=ConverterSizes(),
                       name="frontend"):
    """Hdl21 module of the front end: the nMOS shifted-source mirror, the bias block and the converter."""
    block = Block(name, PORTS, INNER)
    net = block.nets

    # The mirror sinks its copy of the sensor current from the ramp. Its cascode bias diode
    # takes icas and returns it into VSN.
    mirror = mirror_schematic(mirror_sizes)
    block.add(mirror(VDD=net["VDD"], VSS=net["VSS"], VSN=net["VSN"], iin=net["iin"], iout=net["ramp"],
                     ibias=net["ibias"], vcas=net["icas"]), "mirror")

    bias = bias_schematic(bias_sizes)
    block.add(bias(**{port: net[port] for port in ("VDD", "VSS", "VSN", "V_lo", "V_hi", "ibias", "icas", "icomp",
                                                   "idelay", "ibuf")}), "bias")

    converter = converter_schematic(converter_sizes)
    block.add(converter(**{port: net[port] for port in ("VDD", "VSS", "ramp", "V_lo", "V_hi", "icomp", "idelay",
                                                        "ibuf", "fout")}), "converter")

    # CALIBRATION AND TEST
    # The splitter, the sensor's replica input stage and the cal and test switches come with the
    # calibration path. Until then iref, w2 to w0, cal, test and itest are ports with nothing on them.
    return block.module


def frontend():
    """The front end on schematic. Its layout comes once every binding row holds on schematic."""
    return Cell("frontend", None, to_spice(frontend_schematic()))
