import sys
from dataclasses import dataclass
from pathlib import Path

from .converter_measure import check_time, crossings, integral
from .measure import MeasureError, check_supply, post, read_table

# FE_STARTUP
STARTUP_FILE = "fe_startup_{index}.txt"
STARTUP_COLUMNS = ("time", "ramp", "fout", "supply", "v_lo", "v_hi", "vsn", "rst", "trip", "input_node", "input",
                   "sensor")
STARTUP_CASES = ((1e-6, 0.0), (1e-6, 100e-12), (1e-6, 10e-9),      # (supply ramp in s, input in A)
                 (1e-3, 0.0), (1e-3, 100e-12), (1e-3, 10e-9))
REACHED = 1.62                  # V, the supply level from which the window of periods runs
START_SUPPLY = 10e-3            # V, highest supply at time 0
RAMP_TOLERANCE = 0.05           # relative, on the time that the supply takes to reach its end
SUPPLY_TOLERANCE = 1e-3         # V
CURRENT_TOLERANCE = 1e-3        # relative, on an input
# The shunt of 1e-15 S on every node carries up to 2 fA through the photocurrent's 0 V source
# once the sensor's capacitance has lifted iin to the supply, so the band of no input is wider.
NO_CURRENT = 5e-15              # A, largest input that counts as none
PHYSICAL = 5.0                  # V, no node of a real run leaves -5 V to 5 V
WINDOW = 2                      # periods after the supply reaches REACHED
STEADY = 0.1                    # relative, largest change of a spacing's charge from the last spacing's
END_SLACK = 1.5                 # periods, longest time from the last pulse to the run's end of a converter that pulses
CUT_OFF = 1e-6                  # s, longest time from an unended last rise of fout to the run's end that drops it
ZERO_STATES = ("parked", "draining")   # the design's states with no input
RELEASED = 0.9                  # of the supply, lowest gate level of a released reset
TRIPPED = 0.1                   # of the supply, lowest comparator output that counts as a trip
# The least charge of one pulse is C_int + C_p (1.05 pF) at the kit's low MiM corner, 15 % less,
# over the swing of 0.37 V. That is 0.33 pC, which we round down.
PULSE_CHARGE = 0.3e-12          # C

# FE_STARTUP_MC
MC_FILE = "fe_startup_mc_{index}.txt"
MC_CASES = ((1e-6, 0.0), (1e-6, 10e-9), (1e-3, 0.0))   # (supply ramp in s, input in A)

# FE_STATIC
STATIC_FILE = "fe_static_{index}.txt"
BRANCHES = {                    # column of the bench: figure
    "extractor": "extractor_ua", "shift": "shift_ua", "followers": "followers_ua", "reference": "reference_ua",
    "buffer": "buffer_ua", "comparator_branch": "comparator_ua", "delay": "delay_ua", "logic": "logic_ua",
}
STATIC_COLUMNS = ("time", "supply", "idd", "input", "ramp", "v_lo", "comparator", "trip", "rst", *BRANCHES)
STATIC_INPUTS = (0.0, 1e-12)    # A: no input, then the bottom of the input range
STATIC_INPUT_TOLERANCE = 0.01   # relative, on the 1 pA input, which the shunt of 1e-15 S on its node lowers
STATIC_END = 200e-6             # s
AVERAGE_FROM = 100e-6           # s
TIME_TOLERANCE = 1e-9           # s
BRANCH_TOLERANCE = 0.01         # relative, between the supply current and the sum of the branches


def check_input(inputs, current, tolerance, path):
    """Raise unless the run's input is its own throughout: none, or current within tolerance."""
    if current == 0:
        if max(abs(value) for value in inputs) > NO_CURRENT:
            raise MeasureError(f"{path}: the input is not zero")
    elif max(abs(value - current) for value in inputs) > tolerance * current:
        raise MeasureError(f"{path}: the input is not {current:g} A throughout")


# EDGES
def fout_edges(table):
    """Rising and falling edges of fout through half of the supply at each moment."""
    relative = [fout - supply / 2 for fout, supply in zip(table["fout"], table["supply"])]
    return crossings(table["time"], relative, 0.0, True), crossings(table["time"], relative, 0.0, False)


@dataclass(frozen=True)
class Startup:
    """What one power-up did: its pulses in the window, its state, and the period it settled to."""

    pulses_seen: int
    state: str
    period: float = None
    steady_periods: float = None
    height: float = None        # V, of the ramp over V_lo at the end of a run with no input
    drift: float = None         # V, fall of that ramp over the second half of the run
    charge: float = None        # C, from the sensor over the last spacing
    late_pulses: int = None     # rises of fout in the second half of a run with no input
    late_charge: float = None   # C, from the sensor over that half


# FE_STARTUP
def read_startup(path, ramp, current, vdd=None):
    """One power-up run, checked against its supply ramp and input."""
    table = read_table(path, STARTUP_COLUMNS)
    time, supply = table["time"], table["supply"]
    check_time(time, path)

    # SUPPLY
    if supply[0] > START_SUPPLY:
        raise MeasureError(f"{path}: the supply starts at {supply[0]:g} V, not from 0 V")
    final = supply[-1]
    if vdd is not None and abs(final - vdd) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the supply ends at {final:g} V, not at vdd {vdd:g} V")
    if final < REACHED - SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the supply ends at {final:g} V and never reaches {REACHED:g} V")
    reach = crossings(time, supply, final - SUPPLY_TOLERANCE, True)
    if not reach:
        raise MeasureError(f"{path}: the supply never reaches its end")
    if abs(reach[0] - ramp) > RAMP_TOLERANCE * ramp:
        raise MeasureError(f"{path}: the supply reaches its end at {reach[0]:g} s, not after a ramp of {ramp:g} s")
    if any(abs(level - final) > SUPPLY_TOLERANCE for moment, level in zip(time, supply) if moment > reach[0]):
        raise MeasureError(f"{path}: the supply moves after its ramp")

    check_input(table["input"], current, CURRENT_TOLERANCE, path)

    # A node far outside the supplies is a solver that lost its way, not a circuit.
    for name in ("ramp", "v_lo", "v_hi", "vsn"):
        if max(abs(value) for value in table[name]) > PHYSICAL:
            raise MeasureError(f"{path}: {name} leaves -{PHYSICAL:g} V to {PHYSICAL:g} V, so the run is not a real one")
    return table, reach[0]


def spacing_charges(table, rises):
    """Charge from the sensor over each spacing of two successive rises of fout."""
    return [integral(table["time"], table["sensor"], earlier, later) for earlier, later in zip(rises, rises[1:])]


def steady_start(rises, charges):
    """The first rise of the steady pulses, from which every spacing holds within STEADY of the
    last spacing's charge, or None when the last spacing's charge is not positive."""
    last = charges[-1]
    if last <= 0:
        return None
    first = len(rises) - 2
    while first > 0 and charges[first - 1] > 0 and abs(charges[first - 1] - last) <= STEADY * last:
        first -= 1
    return rises[first]


def startup_case(path, ramp, current, vdd=None):
    """Whether one power-up pulsed within WINDOW periods of the supply reaching REACHED, or came to
    rest with no input."""
    table, reached_end = read_startup(path, ramp, current, vdd)
    time, supply = table["time"], table["supply"]
    # A supply that ends at 1.62 V reaches it at the end of its ramp.
    start = crossings(time, supply, min(REACHED, supply[-1] - SUPPLY_TOLERANCE), True)[0]
    end = time[-1]
    rises, falls = fout_edges(table)

    # A run can end inside a reset, which lasts 0.1 us to 0.2 us. Such a last pulse says nothing
    # of the converter and is dropped, while a reset held for longer is still held.
    if rises and not any(fall > rises[-1] for fall in falls) and end - rises[-1] <= CUT_OFF:
        rises = rises[:-1]

    # PULSING
    # The period is the spacing of the last two rises of fout. A converter that still pulses has
    # ended that pulse and starts the next within END_SLACK periods of the last one. At power-up
    # fout also pulses while V_lo and the reservoir come up, and its first spacings are long while
    # the mirror's input node settles, so those pulses carry a different charge from the sensor
    # than the steady ones. We compare charges and not spacings, because the sensor's capacitance
    # carries C dVDD/dt into iin while the supply ramps, and the spacing follows that current.
    period = rises[-1] - rises[-2] if len(rises) >= 2 else None
    pulsing = (period is not None and period > 0 and end - rises[-1] <= END_SLACK * period
               and any(fall > rises[-1] for fall in falls))
    charges = spacing_charges(table, rises) if pulsing else None

    if current > 0:
        # The mirror's loop ends in its range, as every bench of the mirror asks.
        node, shift = table["input_node"][-1], table["vsn"][-1]
        if not shift <= node <= supply[-1]:
            raise MeasureError(f"{path}: v(iin) ends at {node:.4g} V, outside VSN = {shift:.4g} V to VDD")
        if not pulsing:
            state = "held" if table["rst"][-1] < supply[-1] / 2 else "stopped"
            return Startup(0, state, period)
        first = steady_start(rises, charges)
        if first is None:
            return Startup(0, "pulsing", period, charge=charges[-1])
        seen = [rise for rise in rises if first <= rise and start < rise <= start + WINDOW * period]
        return Startup(len(seen), "pulsing", period, (first - start) / period, charge=charges[-1])

    # PARKED
    # With no input the second half of the run, after the supply has reached its end, shows
    # whether the converter rests with the reset and the comparator released. The ramp's height
    # over V_lo is only reported, because a sample's comparator offset of several mV can leave
    # the ramp below V_lo with the comparator released.
    middle = max(start, reached_end) + (end - max(start, reached_end)) / 2
    late = [index for index, moment in enumerate(time) if moment >= middle]
    ramp_late = [table["ramp"][index] for index in late]
    height, drift = table["ramp"][-1] - table["v_lo"][-1], max(ramp_late) - ramp_late[-1]
    late_pulses = len([rise for rise in rises if rise > middle])
    late_charge = integral(time, table["sensor"], middle, end)

    def released(index):
        return table["rst"][index] >= RELEASED * supply[index] and table["trip"][index] < TRIPPED * supply[index]

    parked = late_pulses == 0 and all(released(index) for index in late)

    # DRAINING
    # The charge that the sensor's capacitance leaves on iin after the supply ramp drains through
    # the mirror as a current that falls about as 1/t, and on some runs the converter pulses once
    # more about 1 ms after the ramp. Such a run drains when its late pulses are no more than one
    # plus the sensor's charge over the half in units of PULSE_CHARGE, where the one covers the
    # charge that arrived before the half. Its last pulse must have ended, and the reset and the
    # comparator must be released at its last sample.
    draining = (1 <= late_pulses <= 1 + late_charge / PULSE_CHARGE and any(fall > rises[-1] for fall in falls)
                and released(len(time) - 1))
    if parked:
        state = "parked"
    elif draining:
        state = "draining"
    elif pulsing:
        state = "pulsing"
    elif table["rst"][-1] < supply[-1] / 2:
        state = "held"
    else:
        state = "neither parked nor pulsing"
    return Startup(1 if state in ZERO_STATES else 0, state, period if state == "pulsing" else None, None, height, drift,
                   charges[-1] if state == "pulsing" else None, late_pulses, late_charge)


def describe(ramp, current, result):
    ramp_text = f"{1e6 * ramp:g} us" if ramp < 1e-4 else f"{1e3 * ramp:g} ms"
    text = f"{ramp_text} ramp, {current:g} A: {result.state}"
    if result.period is not None:
        text += f", period {1e6 * result.period:.4g} us"
    if result.charge is not None:
        text += f", charge per pulse {1e12 * result.charge:.4g} pC"
    if result.steady_periods is not None:
        text += f", steady from {result.steady_periods:.3f} periods after {REACHED:g} V"
    if result.height is not None:
        rises = "rise" if result.late_pulses == 1 else "rises"
        text += (f", ramp {1000 * result.height:.1f} mV over V_lo at the end, falling {1000 * result.drift:.2f} mV "
                 f"in its second half, which holds {result.late_pulses} {rises} of fout and "
                 f"{1e12 * result.late_charge:.3f} pC from the sensor")
    return text + f", pulses_seen {result.pulses_seen}"


def measure_power_up(path, pattern, cases, vdd=None, report=None):
    """Every run of a power-up bench, one file of pattern per case of supply ramp and input."""
    folder = Path(path).parent
    results = []
    for index, (ramp, current) in enumerate(cases):
        result = startup_case(folder / pattern.format(index=index), ramp, current, vdd)
        if report:
            report(describe(ramp, current, result))
        results.append(result)
    return {
        "pulses_seen": tuple(result.pulses_seen for result in results),
        "steady_periods": tuple(result.steady_periods for result in results if result.steady_periods is not None),
    }


def measure_startup(path, vdd=None, report=None):
    return measure_power_up(path, STARTUP_FILE, STARTUP_CASES, vdd, report)


def measure_startup_mc(path, vdd=None, report=None):
    return measure_power_up(path, MC_FILE, MC_CASES, vdd, report)


# FE_STATIC
def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def static_run(path, current, vdd=None):
    """Averages of one idle run over its second half: the supply current and each branch's."""
    table = read_table(path, STATIC_COLUMNS)
    time, supply = table["time"], table["supply"]
    check_time(time, path)
    check_supply(supply, vdd, "the run", f"{path}: ")
    if abs(time[0]) > TIME_TOLERANCE or abs(time[-1] - STATIC_END) > TIME_TOLERANCE:
        raise MeasureError(f"{path}: the run lasts from {time[0]:g} s to {time[-1]:g} s, not from 0 to {STATIC_END:g} s")

    check_input(table["input"], current, STATIC_INPUT_TOLERANCE, path)

    # The converter is idle throughout the window: the comparator released, the reset open and
    # the ramp above V_lo. Anything else is another state, whose current this row does not ask.
    half = supply[0] / 2
    window = [index for index, moment in enumerate(time) if moment >= AVERAGE_FROM]
    for index in window:
        if table["trip"][index] >= half or table["rst"][index] <= half or table["ramp"][index] <= table["v_lo"][index]:
            raise MeasureError(f"{path}: the converter is not idle at {time[index]:g} s (comparator {table['trip'][index]:.3g} V, "
                               f"reset gate {table['rst'][index]:.3g} V, ramp {table['ramp'][index]:.4g} V)")

    figures = {name: average(time, table[name], AVERAGE_FROM, time[-1]) for name in ("idd", *BRANCHES)}
    total = sum(figures[name] for name in BRANCHES)
    if figures["idd"] <= 0:
        raise MeasureError(f"{path}: the supply current is not positive")
    if abs(total - figures["idd"]) > BRANCH_TOLERANCE * figures["idd"]:
        raise MeasureError(f"{path}: the branches add up to {1e6 * total:.4g} uA against {1e6 * figures['idd']:.4g} uA "
                           "from the supply, so a device on VDD is missing from them or counted twice")
    figures["comparator"] = max(table["trip"][index] for index in window)
    return figures


def measure_static(path, vdd=None, report=None):
    folder = Path(path).parent
    idle, fed = (static_run(folder / STATIC_FILE.format(index=index), current, vdd)
                 for index, current in enumerate(STATIC_INPUTS))
    if report:
        for current, run in zip(STATIC_INPUTS, (idle, fed)):
            report(f"{current:g} A: {1e6 * run['idd']:.4f} uA, " +
                   ", ".join(f"{name} {1e6 * run[name]:.4f}" for name in BRANCHES))
    figures = {"idd_ua": 1e6 * idle["idd"]}
    figures.update({figure: 1e6 * idle[column] for column, figure in BRANCHES.items()})
    figures["comparator_v"] = idle["comparator"]
    figures["idd_input_ua"] = 1e6 * fed["idd"]
    figures["followers_input_ua"] = 1e6 * fed["followers"]
    return figures


BENCHES = {
    "fe_startup": ((STARTUP_FILE.format(index=0),), measure_startup),
    "fe_startup_mc": ((MC_FILE.format(index=0),), measure_startup_mc),
    "fe_static": ((STATIC_FILE.format(index=0),), measure_static),
}
USAGE = "usage: python -m smidgen.power_measure fe_startup|fe_startup_mc|fe_static [FIRST_FILE]"


def main(argv=None):
    return post(BENCHES, USAGE, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
