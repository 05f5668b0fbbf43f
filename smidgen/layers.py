# PURPOSES
# Ports carry a text on the label purpose and a box on the pin purpose, which is
# what Magic's sky130A GDS reader takes. The KLayout deck reads only drawing.
DRAWING = 20
LABEL = 5
PIN = 16

# DRAWINGS
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

METALS = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3}


def label_layer(metal):
    return (METALS[metal][0], LABEL)


def pin_layer(metal):
    return (METALS[metal][0], PIN)


# MIM CAPACITOR, VIA3 AND MET4
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
METALS["met4"] = MET4


# GUARD-RING CHECK
VIA4 = (71, 44)
MET5 = (72, 20)
DIFF_LABEL = (65, 6)            # text on diffusion, which Magic reads as a net name
TAP_LABEL = (65, LABEL)
POLY_LABEL = (66, LABEL)
METALS["met5"] = MET5
