from pathlib import Path

import klayout.db as db

from smidgen import layers

ROOT = Path(__file__).resolve().parents[3]
NETS = ["iin", "G", "mid", "iout"]

# ma and the stack mb0, mb1 all take G. The stack's uncontacted middle diffusion is mid.
SCHEMATIC = """* guard-ring unit case
.SUBCKT unit d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w='2.0' l='1.0'
.ENDS

.SUBCKT island
+ iin iout VSS
* No parameters

xma
+ iin G VSS VSS
+ unit
xmb0
+ mid G VSS VSS
+ sky130_fd_pr__nfet_01v8
+ w='2.0' l='1.0'
xmb1
+ iout G mid VSS
+ sky130_fd_pr__nfet_01v8
+ w='2.0' l='1.0'
.ENDS
"""

MIM_SCHEMATIC = """.SUBCKT mim
+ top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w='5.0' l='5.0'
.ENDS
"""

# CASES
CASES = {
    "clean": {},
    "ring_side_cut": dict(cut="side"),
    "ring_gap": dict(cut="gap"),
    "no_label": dict(labels={"G": None}),
    "edge_outside": dict(reach=0.005),
    "edge_on": dict(reach=0.0),
    "unknown_net": dict(schematic=SCHEMATIC.replace("iout", "out")),
    "fewer_terminals": dict(schematic=SCHEMATIC.removesuffix(".ENDS\n") + "xmc iin G VSS VSS unit\n.ENDS\n"),
    "label_off_shape": dict(labels={"iout": (layers.label_layer("li"), 10.0, 6.0)}),
    "substrate_ring": dict(cut="side", substrate=True),
    "gate_jumper": dict(jumper=True),
    "empty_nets": dict(nets=[]),
    "garbled": dict(schematic=SCHEMATIC.replace("w='2.0' l='1.0'\nxmb1", "w='2.0' l '1.0'\nxmb1")),
    "mim": dict(cell="mim", nets=["top", "bot"], schematic=MIM_SCHEMATIC),
}


def um(value):
    return round(value * 1000)


def rect(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


def ring(x1, y1, x2, y2, width):
    return rect(x1, y1, x2, y2) - rect(x1 + width, y1 + width, x2 - width, y2 - width)


def island(cell="island", cut=None, substrate=False, reach=None, jumper=False, labels=()):
    """The deep n-well island with its n-well and n-tap ring, its p-tap ring and the devices of the case."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def draw(layer, region):
        top.shapes(layout.layer(*layer)).insert(region)

    # WELLS AND RINGS
    deep = rect(0, 0, 20, 16)
    window = rect(12, 9, 14, 11)            # a hole in the deep n-well, so that a wire can meet its edge inside the ring
    draw(layers.DNWELL, deep - window if reach is not None else deep)
    draw(layers.NWELL, rect(-0.4, -0.4, 20.4, 16.4) - rect(1.5, 1.5, 18.5, 14.5))
    draw(layers.TAP, ring(0.3, 0.3, 19.7, 15.7, 0.41))
    draw(layers.NSDM, ring(0.17, 0.17, 19.83, 15.83, 0.67))
    opening = {None: db.Region(), "side": rect(17.5, 1.8, 18.2, 14.2), "gap": rect(9.5, 1.8, 10.5, 2.6)}[cut]
    draw(layers.TAP, ring(2.0, 2.0, 18.0, 14.0, 0.41) - opening)
    draw(layers.PSDM, ring(1.87, 1.87, 18.13, 14.13, 0.67) - opening)
    if substrate:
        draw(layers.TAP, ring(-3.0, -3.0, 23.0, 19.0, 0.41))
        draw(layers.PSDM, ring(-3.13, -3.13, 23.13, 19.13, 0.67))

    # NFETS
    draw(layers.DIFF, rect(4.0, 9.0, 6.2, 11.0) + rect(4.0, 5.0, 8.2, 7.0))
    draw(layers.NSDM, rect(3.87, 4.87, 8.33, 11.13))
    draw(layers.POLY, rect(4.6, 3.4, 5.6, 11.4) + rect(6.6, 3.4, 7.6, 7.4) + rect(4.6, 3.4, 7.6, 4.1))
    for x, y in [(4.3, 10.0), (5.9, 10.0), (4.3, 6.0), (7.9, 6.0), (6.1, 3.75)]:
        draw(layers.LICON, rect(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        draw(layers.LI, rect(x - 0.085, y - 0.165, x + 0.085, y + 0.165))
        draw(layers.MCON, rect(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
        draw(layers.MET1, rect(x - 0.145, y - 0.175, x + 0.145, y + 0.175))
    draw(layers.MET1, rect(4.15, 5.8, 4.45, 10.2))
    draw(layers.MET1, rect(5.75, 9.85, 12 + reach if reach is not None else 11, 10.15))
    if jumper:
        for y in (3.75, 1.1):
            draw(layers.VIA, rect(6.025, y - 0.075, 6.175, y + 0.075))
            draw(layers.MET1, rect(5.955, y - 0.16, 6.245, y + 0.16))
        draw(layers.MET2, rect(5.955, 0.94, 6.245, 3.91))

    # LABELS
    placed = {"iin": (layers.label_layer("met1"), 8.0, 10.0), "iout": (layers.label_layer("li"), 7.9, 6.0),
              "G": (layers.POLY_LABEL, 5.0, 3.75), "mid": (layers.DIFF_LABEL, 6.1, 6.0),
              "VSS": (layers.label_layer("met1"), 4.3, 8.0)}
    placed.update(labels)
    for name, place in placed.items():
        if place:
            purpose, x, y = place
            top.shapes(layout.layer(*purpose)).insert(db.Text(name, um(x), um(y)))
    draw(layers.pin_layer("met1"), rect(7.8, 9.85, 8.2, 10.15))
    return layout


def mim():
    """A MiM capacitor in the clean island: top plate on met4 through via3 on capm, bottom plate on met3."""
    layout = island("mim", labels={name: None for name in ("iin", "iout", "G", "mid", "VSS")})
    top = layout.top_cell()

    def draw(layer, region):
        top.shapes(layout.layer(*layer)).insert(region)

    draw(layers.MET3, rect(10, 5, 16, 12))
    draw(layers.CAPM, rect(10.5, 5.5, 13.5, 11.5))
    draw(layers.MET4, rect(10.6, 5.6, 13.4, 11.4) + rect(14.7, 7.7, 15.3, 8.3))
    for x, y in [(11.5, 7.5), (12.5, 7.5), (11.5, 9.5), (12.5, 9.5), (15.0, 8.0)]:
        draw(layers.VIA3, rect(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(*layers.label_layer("met4"))).insert(db.Text("top", um(12), um(8.5)))
    top.shapes(layout.layer(*layers.label_layer("met3"))).insert(db.Text("bot", um(15), um(6)))
    return layout


def write(case):
    """Writes the case's GDS, nets file and schematic under build/; returns their paths."""
    options = dict(CASES[case])
    folder = ROOT / "build" / "tests" / "guard_ring" / case
    folder.mkdir(parents=True, exist_ok=True)
    cell = options.pop("cell", "island")
    paths = folder / f"{cell}.gds", folder / f"{cell}.picoampere", folder / f"{cell}.spice"
    nets = options.pop("nets", NETS)
    schematic = options.pop("schematic", SCHEMATIC)
    layout = mim() if cell == "mim" else island(**options)
    layout.write(str(paths[0]))
    paths[1].write_text("".join(f"{net}\n" for net in nets))
    paths[2].write_text(schematic)
    return paths
