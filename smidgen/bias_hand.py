import math
from dataclasses import dataclass

from .bias_sizes import BiasSizes, check_sizes, segments

BOLTZMANN_OVER_Q = 8.617333e-5     # V/K

# res_xhigh_po at tt, from the kit's model card
SHEET = 2000.0                  # ohm per square of the body
LENGTH_LOSS = 0.0592            # um, drawn minus effective length
WIDTH_LOSS = 0.056              # um, drawn minus effective width
NARROW = 0.0672                 # um per um of width under 0.69 um, current crowding
HEAD = 188.2                    # ohm um, each of the two heads

# pnp_05v5_W0p68L0p68 at tt, from the kit's model card
SATURATION = 1.5075e-18 * 0.9284   # A, is times dkispp
EMISSION = 1.028                # nf
SATURATION_KELVIN = 303.15      # tref
GAP = 1.2                       # eV
XTI = 1.1

SUBTHRESHOLD_SLOPE = 1.3        # n of the amplifier's input pair in weak inversion, assumed


@dataclass(frozen=True)
class Reference:
    """Hand figures of the reference at one temperature, volts and amperes."""

    vbe: float                  # Q1, node a
    delta_vbe: float            # Q1 over Q2
    offset: float               # b above a, set by the wider input on a
    branch: float               # each branch and the string
    v_hi: float
    v_lo: float


def resistor(sizes, length):
    """Resistance in ohm of a res_xhigh_po of the block's width, split into its series segments."""
    count, piece = segments(length, sizes.segment_l)
    width = sizes.resistor_w - WIDTH_LOSS - NARROW * max(0.69 - sizes.resistor_w, 0)
    body = SHEET * (piece - LENGTH_LOSS) / width
    heads = 2 * HEAD / (width + 1.41)
    return count * (body + heads)


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def saturation_current(celsius):
    """The pnp's saturation current at a temperature, by the Gummel-Poon law of the card."""
    kelvin = celsius + 273.15
    ratio = kelvin / SATURATION_KELVIN
    exponent = GAP / (BOLTZMANN_OVER_Q * EMISSION) * (1 / SATURATION_KELVIN - 1 / kelvin)
    return SATURATION * ratio ** (XTI / EMISSION) * math.exp(exponent)


def reference(sizes: BiasSizes = BiasSizes(), celsius=27.0):
    """V_hi and V_lo from VBE, the pnp ratio and the resistor ratios.

    The amplifier holds b at a + V_os, and both branches carry the same current. Branch b carries
    (VBE1 + V_os)/R1 and Q2's current (ΔVBE + V_os)/R2, and Q1 carries V_os/R1 more than Q2,
    which sets ΔVBE = n U_T ln(N I_Q1 / I_Q2). The few rounds below settle that to well under a
    microvolt. The string's device is the size of a branch device, so it carries the branch current.
    """
    check_sizes(sizes)
    thermal = thermal_voltage(celsius)
    r1, r2 = resistor(sizes, sizes.r1_l), resistor(sizes, sizes.r2_l)
    high, low = resistor(sizes, sizes.high_l), resistor(sizes, sizes.low_l)
    offset = SUBTHRESHOLD_SLOPE * thermal * math.log(sizes.input_a_w / sizes.input_w)

    delta_vbe = EMISSION * thermal * math.log(sizes.pnp_ratio)
    for _ in range(20):
        q2 = (delta_vbe + offset) / r2
        q1 = q2 + offset / r1
        delta_vbe = EMISSION * thermal * math.log(sizes.pnp_ratio * q1 / q2)
    vbe = EMISSION * thermal * math.log(q1 / saturation_current(celsius))
    branch = (vbe + offset) / r1 + q2
    return Reference(vbe, delta_vbe, offset, branch, branch * (high + low), branch * low)
