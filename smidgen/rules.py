# SKYWATER SKY130 DESIGN RULES (PERIPHERY RULES), IN UM
GRID = 0.005                    # x.1, manufacturing grid

# DEEP N-WELL AND N-WELL
DNWELL_WIDTH = 3.0              # dnwell.2
DNWELL_SPACE = 6.3              # dnwell.3
NWELL_WIDTH = 0.84              # nwell.1
NWELL_SPACE = 1.27              # nwell.2a
NWELL_DNWELL_OVERLAP = 0.4      # nwell.5, n-well beyond the deep n-well edge
NWELL_HOLE_ENCLOSURE = 1.03     # nwell.6, deep n-well around the n-well hole
NWELL_DNWELL_SPACE = 4.5        # nwell.7

# DIFFUSION AND TAP
DIFF_WIDTH = 0.15               # difftap.1
GATE_WIDTH = 0.42               # difftap.2, nfet_01v8 and pfet_01v8
DIFF_SPACE = 0.27               # difftap.3
PDIFF_NWELL_ENCLOSURE = 0.18    # difftap.8
NDIFF_NWELL_SPACE = 0.34        # difftap.9
NWELL_NTAP_ENCLOSURE = 0.18     # difftap.10
PTAP_NWELL_SPACE = 0.13         # difftap.11

# POLY
POLY_WIDTH = 0.15               # poly.1a
GATE_LENGTH = 0.15              # poly.1a, nfet_01v8 and pfet_01v8
PFET_LVT_GATE_LENGTH = 0.35     # poly.1b, pfet_01v8_lvt
POLY_SPACE = 0.21               # poly.2
POLY_DIFF_SPACE = 0.075         # poly.4
DIFF_EXTENSION = 0.25           # poly.7
POLY_ENDCAP = 0.13              # poly.8

# LICON AND NPC
LICON_SIZE = 0.17               # licon.1
LICON_SPACE = 0.17              # licon.2
DIFF_LICON_ENCLOSURE = 0.04     # licon.5a
DIFF_LICON_END = 0.06           # licon.5c
TAP_LICON_END = 0.12            # licon.7
POLY_LICON_ENCLOSURE = 0.05     # licon.8
POLY_LICON_END = 0.08           # licon.8a
LICON_GATE_SPACE = 0.055        # licon.11
POLY_LICON_DIFF_SPACE = 0.19    # licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9, with psd.5a
NPC_LICON_ENCLOSURE = 0.1       # licon.15
NPC_WIDTH = 0.27                # npc.1
NPC_SPACE = 0.27                # npc.2
NPC_GATE_SPACE = 0.09           # npc.4

# IMPLANTS
IMPLANT_WIDTH = 0.38            # nsd.1, psd.1
IMPLANT_SPACE = 0.38            # nsd.2, psd.2
IMPLANT_ENCLOSURE = 0.13        # nsd.5a, psd.5a
IMPLANT_AREA = 0.265            # nsd.10a, psd.10a

# LOCAL INTERCONNECT
LI_WIDTH = 0.17                 # li.1
LI_SPACE = 0.17                 # li.3
LI_LICON_END = 0.08             # li.5
LI_AREA = 0.0561                # li.6

# MCON AND MET1
MCON_SIZE = 0.17                # ct.1
MCON_SPACE = 0.19               # ct.2
M1_WIDTH = 0.14                 # m1.1
M1_SPACE = 0.14                 # m1.2
M1_MCON_ENCLOSURE = 0.03        # m1.4
M1_MCON_END = 0.06              # m1.5
M1_AREA = 0.083                 # m1.6

# VIA AND MET2
VIA_SIZE = 0.15                 # via.1a
VIA_SPACE = 0.17                # via.2
M1_VIA_ENCLOSURE = 0.055        # via.4a
M1_VIA_END = 0.085              # via.5a
M2_WIDTH = 0.14                 # m2.1
M2_SPACE = 0.14                 # m2.2
M2_VIA_ENCLOSURE = 0.055        # m2.4
M2_VIA_END = 0.085              # m2.5
M2_AREA = 0.0676                # m2.6

# VIA2 AND MET3
VIA2_SIZE = 0.2                 # via2.1a
VIA2_SPACE = 0.2                # via2.2
M2_VIA2_ENCLOSURE = 0.04        # via2.4
M2_VIA2_END = 0.085             # via2.4a
M3_WIDTH = 0.3                  # m3.1
M3_SPACE = 0.3                  # m3.2
M3_VIA2_ENCLOSURE = 0.065       # m3.4
M3_AREA = 0.24                  # m3.6

# LOW-VT IMPLANT
LVTN_WIDTH = 0.38               # lvtn.1a
LVTN_SPACE = 0.38               # lvtn.2
LVTN_GATE_ENCLOSURE = 0.18      # lvtn.4b

# LATCH-UP
TAP_REACH = 15.0                # LU.2, n-diffusion to the nearest p-tap contact
NTAP_REACH = 15.0               # LU.3, p-diffusion to the nearest n-tap contact

# MIM CAPACITOR (CAP_MIM_M3_1)
CAPM_WIDTH = 1.0                # capm.1
CAPM_SPACE = 0.84               # capm.2a
M3_CAPM_ENCLOSURE = 0.14        # capm.3
CAPM_VIA3_ENCLOSURE = 0.14      # capm.4
CAPM_VIA3_SPACE = 0.14          # capm.5
CAPM_MET3_SPACE = 1.34          # capm.11 as Magic's deck checks it, met3 that does not overlap capm
PLATE_MET3_SPACE = 1.2          # capm.2b, bottom plate to other met3

# VIA3 AND MET4
VIA3_SIZE = 0.2                 # via3.1
VIA3_SPACE = 0.2                # via3.2
M3_VIA3_ENCLOSURE = 0.06        # via3.4
M3_VIA3_END = 0.09              # via3.5, two adjacent edges
M4_WIDTH = 0.3                  # met4.1
M4_SPACE = 0.3                  # met4.2
M4_VIA3_ENCLOSURE = 0.065       # met4.3
M4_AREA = 0.24                  # met4.4a
M4_WIDE_SPACE = 0.4             # met4.5a and met4.5b, beside met4 wider than 3 um

# HIGH-SHEET POLY RESISTOR (RES_XHIGH_PO)
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # the widths the kit's model is fitted at
