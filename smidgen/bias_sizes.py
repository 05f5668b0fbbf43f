import math
from dataclasses import dataclass, fields

from . import rules


@dataclass(frozen=True)
class BiasSizes:
    """Drawn sizes of the bias block, in micrometres, and its device counts."""

    # SPECIFIC-CURRENT EXTRACTOR
    unit_w: float = 4.0             # pfet_01v8_lvt of the extractor's mirror
    unit_l: float = 16.0            # also the length of every copy of it
    pair_w: float = 4.0             # M2, each copy of M1, and the amplifier's tail
    pair_l: float = 4.0
    pair_ratio: int = 8             # M1 as copies of M2
    cascode_n_w: float = 4.0        # cascode of M1, its gate on MD
    cascode_n_l: float = 1.0
    triode_w: float = 0.5           # MR, below M1
    triode_l: float = 20.0
    triode_stack: int = 1           # MR as devices in series
    diode_w: float = 0.5            # MD, strong inversion, sets the gate of MR
    diode_l: float = 20.0
    diode_stack: int = 2            # MD as devices in series, for a length the kit's models do not reach

    # START-UP
    start_cap_w: float = 8.0        # nfet gate capacitor from the start node to VSS
    start_cap_l: float = 16.0
    injector_w: float = 0.5         # pfets from VDD into the gates of M2 and MD
    injector_l: float = 1.0
    sense_w: float = 1.0            # nfet on the reference's node a, pulls its start node low once it runs
    sense_l: float = 4.0
    kick_w: float = 0.5             # nfet from the branch gates to VSS
    kick_l: float = 1.0
    start_copy_w: float = 0.5       # pfet_01v8_lvt copy of the extractor that pulls the reference's start node up

    # REFERENCE
    branch_w: float = 16.0          # pfet_01v8_lvt of both pnp branches and of the string
    branch_l: float = 16.0
    input_w: float = 16.0           # amplifier input on b, nfet_01v8_lvt
    input_a_w: float = 32.0         # amplifier input on a, twice as wide for an offset of about 20 mV
    input_l: float = 4.0
    tail_copies: int = 3            # amplifier tail as copies of M2, for the slew of pr at power-up
    load_w: float = 4.0             # amplifier load, pfet_01v8_lvt
    load_l: float = 16.0
    pnp_ratio: int = 8              # Q2 as copies of Q1
    resistor_w: float = 0.35        # res_xhigh_po, every resistor
    segment_l: float = 60.0         # longest series segment
    r1_l: float = 540.0             # from each pnp branch to VSS
    r2_l: float = 79.0              # in series with Q2
    high_l: float = 192.9           # string from V_hi to the V_lo tap
    low_l: float = 342.85           # string from the V_lo tap to VSS
    filter_l: float = 120.0         # from the V_lo tap to the V_lo port
    filter_cap_w: float = 50.0      # cap_mim_m3_1 from V_lo to VSS
    filter_cap_l: float = 50.0

    # SHIFT GENERATOR
    shift_copy_w: float = 8.0       # pfet_01v8_lvt copies of the reference into the replica and the follower, at branch_l
    shift_r_l: float = 220.0        # R0, below the replica diode
    follower_w: float = 8.0         # replica diode and follower, nfet_01v8
    follower_l: float = 4.0
    shunt_w: float = 1.0            # shunt from VSN to VSS, nfet_01v8
    shunt_l: float = 4.0
    shift_cap_w: float = 31.0       # cap_mim_m3_1 from the follower's drain to VSS, about 2 pF
    shift_cap_l: float = 31.0

    # OUTPUTS
    output_w: float = 2.3           # pfet_01v8_lvt of each 50 nA output, at unit_l
    cascode_w: float = 0.8          # pfet_01v8_lvt of icas, at unit_l


# Minimum W and L of each kind of device, from the kit's rules.
MINIMUM = {
    "nfet_01v8": (rules.GATE_WIDTH, rules.GATE_LENGTH),
    "nfet_01v8_lvt": (rules.GATE_WIDTH, rules.GATE_LENGTH),
    "pfet_01v8": (rules.GATE_WIDTH, rules.GATE_LENGTH),
    "pfet_01v8_lvt": (rules.GATE_WIDTH, rules.PFET_LVT_GATE_LENGTH),
}
LEAKAGE_MIN_L = 0.5             # every device of the block leaks into the static budget at ff and 85 C

# Each size and the device it belongs to
DEVICE_OF = {
    "unit": "pfet_01v8_lvt", "pair": "nfet_01v8", "cascode_n": "nfet_01v8", "triode": "nfet_01v8", "diode": "nfet_01v8",
    "start_cap": "nfet_01v8", "injector": "pfet_01v8", "sense": "nfet_01v8", "kick": "nfet_01v8",
    "branch": "pfet_01v8_lvt", "input": "nfet_01v8_lvt", "load": "pfet_01v8_lvt", "follower": "nfet_01v8",
    "shunt": "nfet_01v8",
}
WIDTHS = {"input_a_w": "nfet_01v8_lvt", "start_copy_w": "pfet_01v8_lvt", "shift_copy_w": "pfet_01v8_lvt",
          "output_w": "pfet_01v8_lvt", "cascode_w": "pfet_01v8_lvt"}   # widths with no length of their own
COUNTS = ("pair_ratio", "triode_stack", "diode_stack", "pnp_ratio", "tail_copies")
LENGTHS = ("segment_l", "r1_l", "r2_l", "high_l", "low_l", "filter_l", "shift_r_l")


def check_devices(sizes, device_of, shortest, block):
    """Raise where a device's W or L is below the kit's minimum, or its L below shortest."""
    for prefix, device in device_of.items():
        min_w, min_l = MINIMUM[device]
        w, l = getattr(sizes, f"{prefix}_w"), getattr(sizes, f"{prefix}_l")
        if w < min_w:
            raise ValueError(f"{prefix}_w = {w:g} um is below the {min_w:g} um minimum of {device}")
        if l < max(min_l, shortest):
            raise ValueError(f"{prefix}_l = {l:g} um is below {max(min_l, shortest):g} um for {device} in {block}")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a number of micrometres, got {value!r}")
    return float(value)


def check_sizes(sizes: BiasSizes):
    """Raise with the parameter's name on any size the kit cannot draw."""
    for field in fields(sizes):
        value = getattr(sizes, field.name)
        if field.name in COUNTS:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{field.name} must be a whole number of at least 1, got {value!r}")
        else:
            _number(field.name, value)
            if abs(value / rules.GRID - round(value / rules.GRID)) > 1e-6:
                raise ValueError(f"{field.name} = {value:g} um is off the {rules.GRID:g} um grid")

    check_devices(sizes, DEVICE_OF, LEAKAGE_MIN_L, "the bias block")
    for name, device in WIDTHS.items():
        if getattr(sizes, name) < MINIMUM[device][0]:
            raise ValueError(f"{name} = {getattr(sizes, name):g} um is below the {MINIMUM[device][0]:g} um minimum of {device}")

    # The amplifier must settle with b above a, or the reference can rest with both pnps off.
    if sizes.input_a_w <= sizes.input_w:
        raise ValueError(f"input_a_w = {sizes.input_a_w:g} um must be wider than input_w = {sizes.input_w:g} um")

    if sizes.resistor_w not in rules.XHIGH_PO_WIDTHS:
        raise ValueError(f"resistor_w = {sizes.resistor_w:g} um is not one of the res_xhigh_po widths "
                         f"{', '.join(f'{width:g}' for width in rules.XHIGH_PO_WIDTHS)} um")
    for name in LENGTHS:
        if getattr(sizes, name) < sizes.resistor_w:
            raise ValueError(f"{name} = {getattr(sizes, name):g} um is shorter than the resistor's width")
        if name != "segment_l":
            try:
                segments(getattr(sizes, name), sizes.segment_l)
            except ValueError as error:
                raise ValueError(f"{name} = {error}") from None
    for name in ("filter_cap_w", "filter_cap_l", "shift_cap_w", "shift_cap_l"):
        if getattr(sizes, name) < rules.CAPM_WIDTH:
            raise ValueError(f"{name} = {getattr(sizes, name):g} um is below the {rules.CAPM_WIDTH:g} um capm width")
    return sizes


def segments(length, longest):
    """Equal series segments of a resistor on the grid, none longer than longest, as (count, segment length)."""
    steps = round(length / rules.GRID)
    fewest = max(1, math.ceil(round(length / longest, 9)))
    count = fewest
    while steps % count:
        count += 1
    if count > 2 * fewest:
        raise ValueError(f"{length:g} um splits into equal segments on the grid only as {count} of them")
    return count, round(steps // count * rules.GRID, 3)
