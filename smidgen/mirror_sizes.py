from dataclasses import dataclass


@dataclass(frozen=True)
class MirrorSizes:
    """Drawn sizes of the shifted-source mirror, in micrometres."""

    polarity: str = "n"
    w: float = 4.0              # Ma and Mb
    l: float = 8.0
    ratio: int = 1              # Mb as repeated copies of Ma
    fingers: int = 2            # per copy of Ma
    cascode_w: float = 4.0      # Mca and Mcb
    cascode_l: float = 2.0
    follower_device: str = "nfet_01v8_lvt"  # Mf, in its own p-well
    follower_w: float = 40.0
    follower_l: float = 1.0
    follower_fingers: int = 8
    tail_w: float = 1.0         # Mt and the bias diode Mn
    tail_l: float = 4.0
    bias_w: float = 0.5         # cascode bias diode Mr
    bias_l: float = 8.0


PORTS = ("VDD", "VSS", "VSN", "iin", "iout", "ibias", "vcas")
FOLLOWER_DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
