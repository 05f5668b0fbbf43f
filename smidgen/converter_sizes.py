import math
from dataclasses import dataclass, fields

from . import rules
from .bias_sizes import check_devices

LOGIC_MIN_L = 0.5               # logic and switch drivers leak into the static budget at ff and 85 C


@dataclass(frozen=True)
class ConverterSizes:
    """Drawn sizes of the sawtooth converter, in micrometres, and its device counts."""

    # BIAS
    bias_w: float = 1.0             # nfet_01v8 diodes of icomp, idelay and ibuf, and every copy of them
    bias_l: float = 4.0

    # COMPARATOR
    tail_copies: int = 4            # comparator tail as copies of the icomp diode
    input_w: float = 4.0            # input pair on the ramp and on V_lo, nfet_01v8_lvt
    input_l: float = 1.0
    load_w: float = 1.0             # pfet_01v8_lvt mirror load, and the second stage's pfet
    load_l: float = 1.0
    sink_copies: int = 4            # second stage's nfet sink as copies of the icomp diode
    feedback_w: float = 0.5         # nfet switch of the positive feedback, gate on the second stage
    feedback_l: float = 0.5
    feedback_limit_w: float = 0.5   # nfet that limits the feedback current, gate on the icomp diode
    feedback_limit_l: float = 4.0

    # DELAY CHAIN
    starve_p_w: float = 1.0         # pfet_01v8 current source of the first stage and its bias diode
    starve_p_l: float = 4.0
    switch_n_w: float = 0.5         # inverter devices of both stages
    switch_n_l: float = 0.5
    switch_p_w: float = 0.5
    switch_p_l: float = 0.5
    stretch_cap_w: float = 0.5      # nfet_01v8 gate capacitor on the first stage's output
    stretch_cap_l: float = 0.5
    release_copies: int = 2         # the second stage's starved nfet as copies of the idelay diode

    # RESET AND OUTPUT
    driver_n_w: float = 0.5         # each nfet of the NOR gate that drives the reset gate
    driver_n_l: float = 0.5
    driver_p_w: float = 1.0         # each pfet of its series pair
    driver_p_l: float = 0.5
    reset_w: float = 16.0           # reset pfet_01v8 from the reservoir to the ramp, body on the reservoir
    reset_l: float = 0.5
    out_n_w: float = 2.0            # inverter that drives fout
    out_n_l: float = 0.5
    out_p_w: float = 4.0
    out_p_l: float = 0.5

    # V_HI BUFFER
    buffer_tail_copies: int = 4     # tail as copies of the ibuf diode; its current charges C_res at power-up
    buffer_input_w: float = 8.0     # nfet_01v8_lvt pair on V_hi and on the reservoir
    buffer_input_l: float = 8.0
    buffer_load_w: float = 2.0      # pfet_01v8_lvt mirror load
    buffer_load_l: float = 8.0


DEVICE_OF = {
    "bias": "nfet_01v8", "input": "nfet_01v8_lvt", "load": "pfet_01v8_lvt", "feedback": "nfet_01v8",
    "feedback_limit": "nfet_01v8", "starve_p": "pfet_01v8", "switch_n": "nfet_01v8", "switch_p": "pfet_01v8", "stretch_cap": "nfet_01v8",
    "driver_n": "nfet_01v8", "driver_p": "pfet_01v8", "reset": "pfet_01v8", "out_n": "nfet_01v8",
    "out_p": "pfet_01v8", "buffer_input": "nfet_01v8_lvt", "buffer_load": "pfet_01v8_lvt",
}
COUNTS = ("tail_copies", "sink_copies", "release_copies", "buffer_tail_copies")


def check_sizes(sizes: ConverterSizes):
    """Raise with the parameter's name on any size the kit cannot draw."""
    for field in fields(sizes):
        value = getattr(sizes, field.name)
        if field.name in COUNTS:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{field.name} must be a whole number of at least 1, got {value!r}")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{field.name} must be a number of micrometres, got {value!r}")
        if abs(value / rules.GRID - round(value / rules.GRID)) > 1e-6:
            raise ValueError(f"{field.name} = {value:g} um is off the {rules.GRID:g} um grid")

    check_devices(sizes, DEVICE_OF, LOGIC_MIN_L, "the converter")
    return sizes
