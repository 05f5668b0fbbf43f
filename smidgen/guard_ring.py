import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layers


class CannotRun(Exception):
    pass


@dataclass
class NetFinding:
    shapes: dict = field(default_factory=dict)     # traced layer name to shape count
    layout_terminals: int = 0
    schematic_terminals: int = 0


@dataclass
class Result:
    cell: str
    nets: dict = field(default_factory=dict)       # net name to NetFinding
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# LABELS
# Each label purpose names the traced layer that its text is probed on.
LABELS = {layers.DIFF_LABEL: "sd", layers.TAP_LABEL: "tap", layers.POLY_LABEL: "poly",
          **{layers.label_layer(metal): metal for metal in ("li", "met1", "met2", "met3", "met4", "met5")}}

# SCHEMATIC DEVICES
# Terminals counted per kit device, from its first pin on.
DEVICE_TERMINALS = [(r"sky130_fd_pr__[np]fet_\w+", 3), (r"sky130_fd_pr__cap_mim_m3_[12]", 2),
                    (r"sky130_fd_pr__res_xhigh_po\w*", 2), (r"sky130_fd_pr__pnp_05v5\w*", 3)]


# INPUTS
def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"cannot read the {what} {path}: {error.strerror if isinstance(error, OSError) else error}")


def read_nets(path):
    nets = [line.strip() for line in read_text(path, "nets file").splitlines() if line.strip()]
    if not nets:
        raise CannotRun(f"the nets file {path} lists no net")
    return list(dict.fromkeys(nets))


def read_layout(path, cell):
    if not Path(path).is_file():
        raise CannotRun(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read the GDS {path}: {error}")
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CannotRun(f"no cell {cell} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


# SCHEMATIC
@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)  # (line number, text, pins, model)


def read_schematic(path):
    """Subcircuits of a SPICE file by lower-case name."""
    statements = []
    for number, raw in enumerate(read_text(path, "schematic").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CannotRun(f"{path} line {number}: a continuation with no line before it: {line}")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([number, line])

    subcircuits, current = {}, None
    for number, line in statements:
        fields = line.split()
        keyword = fields[0].lower()
        garbled = CannotRun(f"{path} line {number}: cannot parse: {line}")
        if keyword == ".subckt":
            if current or len(fields) < 2:
                raise garbled
            current = Subcircuit(fields[1], [port for port in fields[2:] if "=" not in port])
        elif keyword == ".ends":
            if not current:
                raise garbled
            subcircuits[current.name.lower()] = current
            current = None
        elif keyword in (".end", ".param"):
            continue
        elif keyword.startswith("x") and current:
            positional = [word for word in fields[1:] if "=" not in word]
            if len(positional) < 2 or fields[1:len(positional) + 1] != positional:
                raise garbled
            current.instances.append((number, line, positional[:-1], positional[-1]))
        elif keyword[0] in ".x":
            raise garbled
        else:
            raise CannotRun(f"{path} line {number}: not an X instance: {line}")
    if current:
        raise CannotRun(f"{path}: .SUBCKT {current.name} has no .ENDS")
    return subcircuits


def device_terminals(model):
    for pattern, terminals in DEVICE_TERMINALS:
        if re.fullmatch(pattern, model, re.IGNORECASE):
            return terminals
    return None


def count_terminals(path, subcircuits, name, binding=None, prefix=(), counts=None):
    """Device terminals per net of subcircuit name, flattened; inner nets are keyed by their instance path."""
    counts = Counter() if counts is None else counts
    if len(prefix) > 64:
        raise CannotRun(f"{path}: subcircuits nest more than 64 deep under {prefix[0]}, one of them may hold itself")

    def net(pin):
        return binding[pin] if binding and pin in binding else (prefix + (pin,) if prefix else pin)

    for number, line, pins, model in subcircuits[name].instances:
        inner = subcircuits.get(model.lower())
        if inner:
            if len(pins) != len(inner.ports):
                raise CannotRun(f"{path} line {number}: {len(pins)} pins for the {len(inner.ports)} ports of {inner.name}: {line}")
            instance = line.split()[0]
            count_terminals(path, subcircuits, model.lower(), {port: net(pin) for port, pin in zip(inner.ports, pins)},
                            prefix + (instance,), counts)
            continue
        terminals = device_terminals(model)
        if terminals is None:
            raise CannotRun(f"{path} line {number}: unknown device model {model}: {line}")
        if len(pins) < terminals:
            raise CannotRun(f"{path} line {number}: {model} needs {terminals} pins: {line}")
        for pin in pins[:terminals]:
            counts[net(pin)] += 1
    return counts


# LAYOUT TRACING
def trace(layout, top):
    """The layout's own connectivity with MOS and MiM devices extracted; returns it and its traced layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name, layer):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    # Via3 over capm lands on the top plate, never on the met3 under it.
    diff, poly, capm, via3 = drawn("diff", layers.DIFF), drawn("poly", layers.POLY), drawn("capm", layers.CAPM), drawn("via3 drawn", layers.VIA3)
    traced = {"sd": diff - poly, "tap": drawn("tap", layers.TAP), "poly": poly, "licon": drawn("licon", layers.LICON),
              "li": drawn("li", layers.LI), "mcon": drawn("mcon", layers.MCON), "met1": drawn("met1", layers.MET1),
              "via": drawn("via", layers.VIA), "met2": drawn("met2", layers.MET2), "via2": drawn("via2", layers.VIA2),
              "met3": drawn("met3", layers.MET3), "via3": via3 - capm, "capm": capm, "via3 on capm": via3 & capm,
              "met4": drawn("met4", layers.MET4), "via4": drawn("via4", layers.VIA4), "met5": drawn("met5", layers.MET5)}
    gate = poly & diff
    for name in ("sd", "via3", "via3 on capm"):
        l2n.register(traced[name], name)
    l2n.register(gate, "gate")

    # devices, every drawn finger its own
    # The extractors write terminal shapes, so they get layers of their own to keep the shape counts to drawn shapes.
    terminals = {name: l2n.make_layer(f"{name} terminals") for name in ("sd", "poly", "capm", "met3")}
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": traced["sd"], "G": gate, "P": poly,
                        "tS": terminals["sd"], "tD": terminals["sd"], "tG": terminals["poly"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("MIM", 1.0), {"P1": capm, "P2": traced["met3"],
                        "tA": terminals["capm"], "tB": terminals["met3"]})

    # connectivity
    for name in traced:
        l2n.connect(traced[name])
    for name, layer in terminals.items():
        l2n.connect(layer, traced[name])
    for cut, below, above in [("licon", "sd", "li"), ("licon", "tap", "li"), ("licon", "poly", "li"), ("mcon", "li", "met1"),
                              ("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4"),
                              ("via3 on capm", "capm", "met4"), ("via4", "met4", "met5")]:
        l2n.connect(traced[cut], traced[below])
        l2n.connect(traced[cut], traced[above])
    l2n.extract_netlist()
    return l2n, traced


def ring_holes(layout, top):
    """Holes of the closed p-tap rings that lie inside deep n-well, and the deep n-well."""
    def drawn(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    deep = drawn(layers.DNWELL).merged()
    ptap = ((drawn(layers.TAP) & drawn(layers.PSDM)) - drawn(layers.NWELL)).merged().inside(deep)
    holes = db.Region()
    for polygon in ptap.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return deep, holes.merged()


def top_labels(layout, top):
    """(name, traced layer, point) of every text on a label purpose in the top cell itself."""
    found = []
    for purpose, traced in LABELS.items():
        for shape in top.shapes(layout.layer(*purpose)).each(db.Shapes.STexts):
            found.append((shape.text.string, traced, db.Point(shape.text.x, shape.text.y)))
    return found


# CHECK
def check(gds, nets, schematic, cell=None):
    """Traces every listed net of the GDS and judges it; raises CannotRun when an input is unusable."""
    layout, top = read_layout(gds, cell)
    listed = read_nets(nets)
    subcircuits = read_schematic(schematic)
    if top.name.lower() not in subcircuits:
        raise CannotRun(f"{schematic} has no subcircuit {top.name}")
    wanted = subcircuits[top.name.lower()]
    schematic_nets = set(wanted.ports) | {pin for _, _, pins, _ in wanted.instances for pin in pins}
    schematic_terminals = count_terminals(schematic, subcircuits, top.name.lower())

    labels = top_labels(layout, top)
    top.flatten(-1, True)
    l2n, traced = trace(layout, top)
    deep, holes = ring_holes(layout, top)

    result = Result(top.name)
    for name in listed:
        finding = result.nets[name] = NetFinding(schematic_terminals=schematic_terminals[name])
        hits = [l2n.probe_net(traced[layer], point) for text, layer, point in labels if text == name]
        found = {net.cluster_id: net for net in hits if net is not None}
        if not hits:
            result.problems.append(f"{name}: no label")
        elif any(net is None for net in hits):
            result.problems.append(f"{name}: label on no shape")
        if name not in schematic_nets:
            result.problems.append(f"{name}: not a net of the schematic")
        if not found:
            continue

        # shapes of the net, layer by layer, kept apart so that each counts
        outside_deep = outside_ring = 0
        for layer, region in traced.items():
            shapes = db.Region()
            shapes.merged_semantics = False
            for net in found.values():
                shapes += l2n.shapes_of_net(net, region, True)
            if shapes.count():
                finding.shapes[layer] = shapes.count()
                outside_deep += shapes.not_inside(deep).count()
                outside_ring += shapes.not_inside(holes).count()
        finding.layout_terminals = sum(len(list(net.each_terminal())) for net in found.values())

        if outside_deep:
            result.problems.append(f"{name}: {outside_deep} shapes outside deep n-well")
        if outside_ring:
            result.problems.append(f"{name}: {outside_ring} shapes outside every closed p-tap ring")
        if finding.layout_terminals < finding.schematic_terminals:
            result.problems.append(f"{name}: {finding.layout_terminals} terminals in the layout, "
                                   f"fewer than the schematic's {finding.schematic_terminals}")
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m smidgen.guard_ring",
                                     description="Check that every picoampere net lies inside deep n-well and a closed p-tap ring.")
    parser.add_argument("gds")
    parser.add_argument("--nets", required=True, help="file of picoampere nets, one a line")
    parser.add_argument("--schematic", required=True, help="SPICE netlist of the cell")
    parser.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.nets, args.schematic, args.cell)
    except CannotRun as error:
        print(f"guard ring: cannot run: {error}")
        return 2

    for name, finding in result.nets.items():
        shapes = ", ".join(f"{layer} {number}" for layer, number in finding.shapes.items()) or "no shapes"
        print(f"net {name}: {shapes}; terminals {finding.layout_terminals} in the layout, "
              f"{finding.schematic_terminals} in the schematic")
    for problem in result.problems:
        print(problem)
    print(f"guard ring: {'PASS' if result.passed else 'FAIL'} {result.cell}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
