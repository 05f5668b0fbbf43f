import math
from dataclasses import dataclass

from . import rules


@dataclass(frozen=True)
class MirrorSizes:
    """Drawn sizes of the shifted-source mirror, in micrometres."""

    polarity: str = "n"
    w: float = 12.0             # Ma and Mb
    l: float = 8.0
    ratio: int = 1              # Mb as repeated copies of Ma
    fingers: int = 2            # per copy of Ma
    cascode_w: float = 12.0     # Mca and Mcb
    cascode_l: float = 2.0
    follower_device: str = "nfet_01v8_lvt"  # Mf, in its own well
    follower_w: float = 40.0
    follower_l: float = 1.0
    follower_fingers: int = 8
    tail_w: float = 1.0         # each copy of Mt, and the bias diode Mn
    tail_l: float = 4.0
    tail_copies: int = 3        # Mt as copies of Mn
    bias_w: float = 0.5         # cascode bias diode Mr
    bias_l: float = 8.0
    mirror_device: str = "nfet_01v8"  # Ma, Mb, their cascodes and Mr
    compensation_w: float = 17.5  # MiM top plate from iin to the body rail, 0 for none
    compensation_l: float = 12.8


# The plain pfet_01v8 leaves G near 0.17 V at 10 nA, ss and -40 C with a 1.62 V supply,
# so iin would have to sit below VSS. The low-Vt mirror raises G by about 0.45 V.
# Its flatness and loop have not been run yet, so it keeps 4/8 devices, one tail copy and no MiM.
P_SIZES = MirrorSizes(polarity="p", w=4.0, cascode_w=4.0, tail_copies=1, mirror_device="pfet_01v8_lvt",
                      follower_device="pfet_01v8_lvt", compensation_w=0.0, compensation_l=0.0)

POLARITIES = ("n", "p")
NAMES = {"n": "shifted_mirror", "p": "shifted_mirror_p"}
SHIFT = {"n": "VSN", "p": "VSP"}                       # shifted source net
BODY = {"n": "VSS", "p": "VDD"}                        # body of the mirror, its cascodes and the tail
FOLLOWER_DRAIN = {"n": "VDD", "p": "VSS"}
PORTS = {polarity: ("VDD", "VSS", SHIFT[polarity], "iin", "iout", "ibias", "vcas") for polarity in POLARITIES}
MIRROR_DEVICES = {"n": ("nfet_01v8",), "p": ("pfet_01v8", "pfet_01v8_lvt")}
FOLLOWER_DEVICES = {"n": ("nfet_01v8", "nfet_01v8_lvt"), "p": ("pfet_01v8", "pfet_01v8_lvt")}
TAIL_DEVICE = {"n": "nfet_01v8", "p": "pfet_01v8"}


def check_devices(sizes):
    """The polarity and device names of sizes, checked before anything is drawn or netlisted."""
    if sizes.polarity not in POLARITIES:
        raise ValueError(f"polarity must be 'n' or 'p', not {sizes.polarity!r}")
    for name, choices in (("mirror_device", MIRROR_DEVICES), ("follower_device", FOLLOWER_DEVICES)):
        value = getattr(sizes, name)
        if value not in choices[sizes.polarity]:
            raise ValueError(f"{name} must be one of {', '.join(choices[sizes.polarity])} "
                             f"for polarity {sizes.polarity!r}, not {value!r}")


def compensation_plate(sizes):
    """Width and length in um of the MiM top plate from iin to the body rail, or None for a cell without one."""
    values = (sizes.compensation_w, sizes.compensation_l)
    for name, value in zip(("compensation_w", "compensation_l"), values):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a number of micrometres of at least 0, got {value!r}")
    if values == (0, 0):
        return None
    for name, value in zip(("compensation_w", "compensation_l"), values):
        if value < rules.CAPM_WIDTH:
            raise ValueError(f"{name} = {value:g} um is below the {rules.CAPM_WIDTH:g} um capm width")
    return tuple(round(float(value), 3) for value in values)
