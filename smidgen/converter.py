from .converter_sizes import ConverterSizes, check_sizes
from .mim import GROUPS, UNIT, mim_schematic
from .schematic import Block

PORTS = ("VDD", "VSS", "ramp", "V_lo", "V_hi", "icomp", "idelay", "ibuf", "fout")
INNER = ("res", "vbp", "comp_tail", "comp_diode", "comp_out", "trip", "feedback", "stretch_p", "stretch", "delayed", "delayed_n",
         "buffer_tail", "buffer_diode", "rst", "driver_p")


def converter_schematic(sizes: ConverterSizes = ConverterSizes(), name="converter"):
    """Hdl21 module of the sawtooth converter: C_int and C_res, comparator, delay chain, reset and V_hi buffer."""
    check_sizes(sizes)
    block = Block(name, PORTS, INNER)
    net, fet = block.net, block.fet

    def bias_copy(instance, drain, gate):
        fet(instance, "nfet_01v8", sizes.bias_w, sizes.bias_l, drain, gate, "VSS", "VSS")

    # CAPACITORS
    # C_int and C_res are the two groups of the MiM unit array, so the swing is a ratio of units.
    array = mim_schematic(UNIT, UNIT, GROUPS, "VSS", "converter_caps")
    block.add(array(c_int=net("ramp"), c_res=net("res"), VSS=net("VSS")), "caps")

    # BIAS
    bias_copy("mdiode_comp", "icomp", "icomp")
    bias_copy("mdiode_delay", "idelay", "idelay")
    bias_copy("mdiode_buffer", "ibuf", "ibuf")

    # COMPARATOR
    # The ramp drives the diode side of the load, so the node that swings is on the V_lo side and
    # the ramp sees little kickback. The second stage's pfet equals the load, so it trips close to
    # the pair's balance. Once it trips, the feedback switch sinks part of the tail from the first
    # stage, which speeds the edge and gives a small hysteresis.
    for index in range(sizes.tail_copies):
        bias_copy(f"mct{index}", "comp_tail", "icomp")
    fet("mip", "nfet_01v8_lvt", sizes.input_w, sizes.input_l, "comp_diode", "ramp", "comp_tail", "VSS")
    fet("min", "nfet_01v8_lvt", sizes.input_w, sizes.input_l, "comp_out", "V_lo", "comp_tail", "VSS")
    fet("mld", "pfet_01v8_lvt", sizes.load_w, sizes.load_l, "comp_diode", "comp_diode", "VDD", "VDD")
    fet("mlo", "pfet_01v8_lvt", sizes.load_w, sizes.load_l, "comp_out", "comp_diode", "VDD", "VDD")
    fet("msp", "pfet_01v8_lvt", sizes.load_w, sizes.load_l, "trip", "comp_out", "VDD", "VDD")
    for index in range(sizes.sink_copies):
        bias_copy(f"msn{index}", "trip", "icomp")
    fet("mfs", "nfet_01v8", sizes.feedback_w, sizes.feedback_l, "comp_out", "trip", "feedback", "VSS")
    fet("mfl", "nfet_01v8", sizes.feedback_limit_w, sizes.feedback_limit_l, "feedback", "icomp", "VSS", "VSS")

    # DELAY CHAIN
    # Two current-starved stages stretch the comparator's output. The first pulls its node low at
    # once and lets it rise on the starved pfet's current, the second pulls its output high at once
    # and low on the starved nfet's current, so a trip of any length holds the reset for about
    # the time the pfet's bias takes to charge the stretch capacitor. Every path from VDD to VSS
    # runs through a starved device, so no input level draws more than the bias.
    fet("mpb", "pfet_01v8", sizes.starve_p_w, sizes.starve_p_l, "vbp", "vbp", "VDD", "VDD")
    bias_copy("mpn", "vbp", "idelay")
    fet("mcp", "pfet_01v8", sizes.starve_p_w, sizes.starve_p_l, "stretch_p", "vbp", "VDD", "VDD")
    fet("msw_p0", "pfet_01v8", sizes.switch_p_w, sizes.switch_p_l, "stretch", "trip", "stretch_p", "VDD")
    fet("msw_n0", "nfet_01v8", sizes.switch_n_w, sizes.switch_n_l, "stretch", "trip", "VSS", "VSS")
    fet("mcap", "nfet_01v8", sizes.stretch_cap_w, sizes.stretch_cap_l, "VSS", "stretch", "VSS", "VSS")
    fet("msw_p1", "pfet_01v8", sizes.switch_p_w, sizes.switch_p_l, "delayed", "stretch", "VDD", "VDD")
    fet("msw_n1", "nfet_01v8", sizes.switch_n_w, sizes.switch_n_l, "delayed", "stretch", "delayed_n", "VSS")
    for index in range(sizes.release_copies):
        bias_copy(f"mcn{index}", "delayed_n", "idelay")

    # RESET
    # The reset is on while the comparator's output or its delayed copy is high. It therefore
    # turns on with the comparator, stays on while the ramp is below V_lo, and is released one
    # chain delay after the comparator, so that the charge sharing can settle. The reset pfet sits
    # in an n-well of its own on the reservoir, so its drive does not move with VDD.
    fet("mdn_trip", "nfet_01v8", sizes.driver_n_w, sizes.driver_n_l, "rst", "trip", "VSS", "VSS")
    fet("mdn_delayed", "nfet_01v8", sizes.driver_n_w, sizes.driver_n_l, "rst", "delayed", "VSS", "VSS")
    fet("mdp_trip", "pfet_01v8", sizes.driver_p_w, sizes.driver_p_l, "driver_p", "trip", "VDD", "VDD")
    fet("mdp_delayed", "pfet_01v8", sizes.driver_p_w, sizes.driver_p_l, "rst", "delayed", "driver_p", "VDD")
    fet("mreset", "pfet_01v8", sizes.reset_w, sizes.reset_l, "ramp", "rst", "res", "res")
    fet("mon", "nfet_01v8", sizes.out_n_w, sizes.out_n_l, "fout", "rst", "VSS", "VSS")
    fet("mop", "pfet_01v8", sizes.out_p_w, sizes.out_p_l, "fout", "rst", "VDD", "VDD")

    # V_HI BUFFER
    # A follower with the reservoir as its load capacitor, which restores C_res between resets.
    # The drain of the input on V_hi sits a pfet's gate voltage below VDD, so the pair is long
    # to keep the reservoir from following VDD (about 2.4 mV from 1.62 V to 1.98 V, against
    # 5.3 mV with a length of 1 um).
    for index in range(sizes.buffer_tail_copies):
        bias_copy(f"mbt{index}", "buffer_tail", "ibuf")
    fet("mbp", "nfet_01v8_lvt", sizes.buffer_input_w, sizes.buffer_input_l, "buffer_diode", "V_hi", "buffer_tail", "VSS")
    fet("mbn", "nfet_01v8_lvt", sizes.buffer_input_w, sizes.buffer_input_l, "res", "res", "buffer_tail", "VSS")
    fet("mbd", "pfet_01v8_lvt", sizes.buffer_load_w, sizes.buffer_load_l, "buffer_diode", "buffer_diode", "VDD", "VDD")
    fet("mbo", "pfet_01v8_lvt", sizes.buffer_load_w, sizes.buffer_load_l, "res", "buffer_diode", "VDD", "VDD")
    return block.module
