from .bias_sizes import BiasSizes, check_sizes, segments
from .cell import Cell
from .mim import MIM, MimParams
from .schematic import PNP, RES_XHIGH, Block, ResistorParams, to_spice

PORTS = ("VDD", "VSS", "VSN", "V_lo", "V_hi", "ibias", "icas", "icomp", "idelay", "ibuf")
UNIT_OUTPUTS = ("ibias", "icomp", "idelay", "ibuf")     # 50 nA copies of the extractor each
INNER = ("pg", "ng", "sg", "x", "y", "start", "ref_start", "tail", "load", "pr", "a", "b", "e2", "tap",
         "shift_gate", "shift_r", "shift_drain")


def bias_schematic(sizes: BiasSizes = BiasSizes(), name="bias"):
    """Hdl21 module of the bias block: extractor, start-up, reference and shift generator."""
    check_sizes(sizes)
    block = Block(name, PORTS, INNER)
    net, fet = block.net, block.fet

    def resistor(instance, length, top, bottom):
        count, piece = segments(length, sizes.segment_l)
        ends = [top, *[f"{instance}_{index}" for index in range(1, count)], bottom]
        for index in range(count):
            unit = RES_XHIGH(ResistorParams(w=sizes.resistor_w, l=piece))
            block.add(unit(r0=net(ends[index]), r1=net(ends[index + 1]), sub=net("VSS")), f"{instance}{index}")

    def unit_source(instance, drain, w=None):
        fet(instance, "pfet_01v8_lvt", w or sizes.unit_w, sizes.unit_l, drain, "pg", "VDD", "VDD")

    # SPECIFIC-CURRENT EXTRACTOR
    # M2 and the copies of M1 run in weak inversion, so the source of M1 sits U_T ln(pair_ratio)
    # above VSS. MR carries that voltage in its triode region with its gate on the strong-inversion
    # diode MD, so the loop settles where the current is a multiple of the specific current.
    unit_source("mpa", "pg")
    unit_source("mpb", "ng")
    unit_source("mpc", "sg")
    fet("m2", "nfet_01v8", sizes.pair_w, sizes.pair_l, "ng", "ng", "VSS", "VSS")
    for index in range(sizes.pair_ratio):
        fet(f"m1_{index}", "nfet_01v8", sizes.pair_w, sizes.pair_l, "y", "ng", "x", "VSS")
    fet("mc", "nfet_01v8", sizes.cascode_n_w, sizes.cascode_n_l, "pg", "sg", "y", "VSS")
    chain = ["x", *[f"mr_{index}" for index in range(1, sizes.triode_stack)], "VSS"]
    for index in range(sizes.triode_stack):
        fet(f"mr{index}", "nfet_01v8", sizes.triode_w, sizes.triode_l, chain[index], "sg", chain[index + 1], "VSS")
    stack = ["sg", *[f"md_{index}" for index in range(1, sizes.diode_stack)], "VSS"]
    for index in range(sizes.diode_stack):
        fet(f"md{index}", "nfet_01v8", sizes.diode_w, sizes.diode_l, stack[index], "sg", stack[index + 1], "VSS")

    # START-UP
    # The start node powers up at VSS on its capacitor, so the injectors feed M2 and MD until
    # the extractor's own copy has charged it. Fed into M2 alone, the loop stayed off, because
    # MR conducts only once MD does. The extractor has a second, far weaker operating
    # point, and a copy that carries only that current charges the capacitor too slowly to
    # end the injection.
    unit_source("ms", "start")
    fet("mcs", "nfet_01v8", sizes.start_cap_w, sizes.start_cap_l, "VSS", "start", "VSS", "VSS")
    fet("mi", "pfet_01v8", sizes.injector_w, sizes.injector_l, "ng", "start", "VDD", "VDD")
    fet("mj", "pfet_01v8", sizes.injector_w, sizes.injector_l, "sg", "start", "VDD", "VDD")

    # The reference's own start node is pulled up by the running extractor and pulled low by the
    # sense device once node a has risen, which turns the kick off. The kick pulls the gates of
    # the branch devices down, so both branches start together.
    unit_source("mrs", "ref_start", sizes.start_copy_w)
    fet("mrn", "nfet_01v8", sizes.sense_w, sizes.sense_l, "ref_start", "a", "VSS", "VSS")
    fet("mk", "nfet_01v8", sizes.kick_w, sizes.kick_l, "pr", "ref_start", "VSS", "VSS")

    # REFERENCE
    # The amplifier holds a and b equal, so each branch carries VBE/R1 plus the PTAT current
    # of Q2, which is pnp_ratio times the size of Q1, through R2. Node b, the more sensitive one,
    # goes to the diode side of the amplifier's load to keep the loop's feedback negative.
    # While neither pnp conducts, any a = b balances the loop, and the block can stay there
    # at -40 C. The wider input on a makes the amplifier settle with b above a, so on that
    # plateau it pulls pr down until the pnps conduct.
    for instance, drain in (("mpra", "a"), ("mprb", "b"), ("mpro", "V_hi")):
        fet(instance, "pfet_01v8_lvt", sizes.branch_w, sizes.branch_l, drain, "pr", "VDD", "VDD")
    for index in range(sizes.tail_copies):
        fet(f"mt{index}", "nfet_01v8", sizes.pair_w, sizes.pair_l, "tail", "ng", "VSS", "VSS")
    fet("mia", "nfet_01v8_lvt", sizes.input_w, sizes.input_l, "load", "b", "tail", "VSS")
    fet("mib", "nfet_01v8_lvt", sizes.input_a_w, sizes.input_l, "pr", "a", "tail", "VSS")
    fet("mla", "pfet_01v8_lvt", sizes.load_w, sizes.load_l, "load", "load", "VDD", "VDD")
    fet("mlb", "pfet_01v8_lvt", sizes.load_w, sizes.load_l, "pr", "load", "VDD", "VDD")

    block.add(PNP()(c=net("VSS"), b=net("VSS"), e=net("a")), "q1")
    for index in range(sizes.pnp_ratio):
        block.add(PNP()(c=net("VSS"), b=net("VSS"), e=net("e2")), f"q2_{index}")
    resistor("r1a", sizes.r1_l, "a", "VSS")
    resistor("r1b", sizes.r1_l, "b", "VSS")
    resistor("r2", sizes.r2_l, "b", "e2")

    # STRING AND FILTER
    resistor("rhi", sizes.high_l, "V_hi", "tap")
    resistor("rlo", sizes.low_l, "tap", "VSS")
    resistor("rf", sizes.filter_l, "tap", "V_lo")
    block.add(MIM(MimParams(w=sizes.filter_cap_w, l=sizes.filter_cap_l))(c0=net("V_lo"), c1=net("VSS")), "cf")

    # SHIFT GENERATOR
    # A flipped follower holds VSN at the drop of a reference copy across R0. The replica diode
    # and the follower carry equal copies, so their gate-source voltages cancel and VSN keeps
    # the reference's flatness, while the shunt sinks the mirror's currents.
    for instance, drain in (("mpsr", "shift_gate"), ("mpsf", "shift_drain")):
        fet(instance, "pfet_01v8_lvt", sizes.shift_copy_w, sizes.branch_l, drain, "pr", "VDD", "VDD")
    fet("msd", "nfet_01v8", sizes.follower_w, sizes.follower_l, "shift_gate", "shift_gate", "shift_r", "VSS")
    resistor("r0", sizes.shift_r_l, "shift_r", "VSS")
    fet("msf", "nfet_01v8", sizes.follower_w, sizes.follower_l, "shift_drain", "shift_gate", "VSN", "VSS")
    fet("msh", "nfet_01v8", sizes.shunt_w, sizes.shunt_l, "VSN", "shift_drain", "VSS", "VSS")

    # Without a capacitor the loop oscillated between 0.10 V and 0.38 V. Its damping grows with the
    # capacitance on the follower's drain over that on VSN, so the capacitor sits on the drain, and
    # it holds with 3 pF more on VSN, where the front end adds the mirror's sources.
    block.add(MIM(MimParams(w=sizes.shift_cap_w, l=sizes.shift_cap_l))(c0=net("shift_drain"), c1=net("VSS")), "cs")

    # OUTPUTS
    for port in UNIT_OUTPUTS:
        unit_source(f"mp_{port}", port, sizes.output_w)
    unit_source("mp_icas", "icas", sizes.cascode_w)
    return block.module


def bias(sizes: BiasSizes = BiasSizes()):
    """The bias block on schematic. Its layout comes with the front end."""
    return Cell("bias", None, to_spice(bias_schematic(sizes)))
