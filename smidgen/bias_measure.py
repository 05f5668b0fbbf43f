import sys
from pathlib import Path

from .measure import MeasureError, check_supply, post, read_table

BIAS_DC_FILE = "bias_dc.txt"
BIAS_DC_LOAD_FILE = "bias_dc_load.txt"
BIAS_DC_COLUMNS = ("temperature", "v_lo", "v_hi", "vsn", "extractor", "supply_current", "supply", "load")
FIRST_TEMP = -40.0              # C
LAST_TEMP = 85.0                # C
TEMP_STEP = 5.0                 # C, largest step of the sweep
TEMP_TOLERANCE = 0.01           # C
ROOM = 27.0                     # C
LOAD = 20e-9                    # A sourced into VSN in the second sweep
LOAD_TOLERANCE = 1e-3           # relative, on LOAD

BIAS_STARTUP_OP_FILE = "bias_startup_op.txt"
BIAS_STARTUP_FAST_FILE = "bias_startup_fast.txt"
BIAS_STARTUP_SLOW_FILE = "bias_startup_slow.txt"
BIAS_STARTUP_OP_COLUMNS = ("extractor", "v_lo", "v_hi", "vsn", "startup", "supply")
BIAS_STARTUP_COLUMNS = ("time", "supply", "extractor", "v_lo", "v_hi", "vsn")
RUN_END = 2.5e-3                # s
RUN_TOLERANCE = 1e-6            # s
START_SUPPLY = 10e-3            # V, highest supply at time 0
SUPPLY_TOLERANCE = 1e-3         # V, from the operating point's supply
FAST_REACH = 2e-6               # s, latest arrival of the fast ramp at vdd
SLOW_REACH = 0.9e-3             # s, earliest arrival of the slow ramp at vdd
STARTED = 2e-3                  # s, latest settling time that counts as started
BANDS = {"extractor": 0.10, "v_lo": 0.01, "v_hi": 0.01, "vsn": 0.01}    # relative, around the operating point


# DC SWEEP
def at_temperature(temperatures, values, target=ROOM):
    """The value at target, linear between the two swept points around it."""
    for i in range(len(temperatures) - 1):
        low, high = temperatures[i], temperatures[i + 1]
        if low <= target <= high:
            return values[i] + (values[i + 1] - values[i]) * (target - low) / (high - low)
    raise MeasureError(f"the sweep does not reach {target:g} C")


def read_bias_dc(path, load, vdd=None):
    """One temperature sweep of the bias block, with the load it was run at."""
    table = read_table(path, BIAS_DC_COLUMNS)
    temperatures = table["temperature"]

    # TEMPERATURE
    if abs(temperatures[0] - FIRST_TEMP) > TEMP_TOLERANCE or abs(temperatures[-1] - LAST_TEMP) > TEMP_TOLERANCE:
        raise MeasureError(f"{path}: the sweep runs from {temperatures[0]:g} C to {temperatures[-1]:g} C, "
                           f"not from {FIRST_TEMP:g} C to {LAST_TEMP:g} C")
    for low, high in zip(temperatures, temperatures[1:]):
        if high <= low:
            raise MeasureError(f"{path}: the temperature does not rise from {low:g} C to {high:g} C")
        if high - low > TEMP_STEP + TEMP_TOLERANCE:
            raise MeasureError(f"{path}: the sweep skips from {low:g} C to {high:g} C")

    # SUPPLY AND LOAD
    check_supply(table["supply"], vdd, "the sweep", f"{path}: ")
    loads = table["load"]
    if max(loads) - min(loads) > LOAD_TOLERANCE * LOAD:
        raise MeasureError(f"{path}: the load on VSN changes within the sweep")
    if abs(loads[0] - load) > LOAD_TOLERANCE * LOAD:
        raise MeasureError(f"{path}: the load on VSN is {loads[0]:g} A, not {load:g} A")

    # POINTS
    for i, temperature in enumerate(temperatures):
        supply = table["supply"][i]
        where = f"at {temperature:g} C"
        for name in ("extractor", "supply_current"):
            if table[name][i] <= 0:
                raise MeasureError(f"{path}: {name} is {table[name][i]:g} A {where}, not positive")
        for name in ("v_lo", "v_hi", "vsn"):
            if not 0 < table[name][i] < supply:
                raise MeasureError(f"{path}: {name} is {table[name][i]:.6g} V {where}, outside 0 to VDD ({supply:g} V)")
        if table["v_lo"][i] >= table["v_hi"][i]:
            raise MeasureError(f"{path}: v_lo ({table['v_lo'][i]:.6g} V) is not below v_hi "
                               f"({table['v_hi'][i]:.6g} V) {where}")
    return table


def _drift(table, name):
    values = table[name]
    return 100 * (max(values) - min(values)) / at_temperature(table["temperature"], values)


def measure_bias_dc(path, vdd=None, load_path=None, report=None):
    """Reference voltages, their drift, VSN under load, the extractor's current and IDD over temperature."""
    path = Path(path)
    load_path = Path(load_path) if load_path is not None else path.with_name(BIAS_DC_LOAD_FILE)
    free = read_bias_dc(path, 0.0, vdd)
    loaded = read_bias_dc(load_path, LOAD, vdd)
    temperatures = free["temperature"]

    # BOTH SWEEPS
    if len(loaded["temperature"]) != len(temperatures) or any(
            abs(first - second) > TEMP_TOLERANCE for first, second in zip(temperatures, loaded["temperature"])):
        raise MeasureError(f"{load_path}: the temperatures differ from those of {path}")
    if abs(loaded["supply"][0] - free["supply"][0]) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{load_path}: the supply is {loaded['supply'][0]:g} V against "
                           f"{free['supply'][0]:g} V in {path}")

    # REFERENCE
    figures = {
        "v_lo_v": at_temperature(temperatures, free["v_lo"]),
        "v_hi_v": at_temperature(temperatures, free["v_hi"]),
        "v_lo_drift_pct": _drift(free, "v_lo"),
        "v_hi_drift_pct": _drift(free, "v_hi"),
    }
    worst, other = ("v_lo", "v_hi") if figures["v_lo_drift_pct"] >= figures["v_hi_drift_pct"] else ("v_hi", "v_lo")
    figures["drift_pct"] = figures[f"{worst}_drift_pct"]

    # SHIFT
    points = [(value, temperature, label)
              for table, label in ((free, "no load"), (loaded, f"{LOAD * 1e9:g} nA load"))
              for value, temperature in zip(table["vsn"], temperatures)]
    lowest = min(points, key=lambda point: point[0])
    highest = max(points, key=lambda point: point[0])
    figures["vsn_low_v"] = lowest[0]
    figures["vsn_high_v"] = highest[0]
    figures["vsn_v"] = (lowest[0], highest[0])
    figures["vsn_load_shift_mv"] = 1e3 * max(abs(moved - still) for still, moved in zip(free["vsn"], loaded["vsn"]))

    # EXTRACTOR AND SUPPLY
    figures["extractor_na"] = 1e9 * at_temperature(temperatures, free["extractor"])
    figures["extractor_low_na"] = 1e9 * min(free["extractor"])
    figures["extractor_high_na"] = 1e9 * max(free["extractor"])
    figures["idd_ua"] = 1e6 * max(free["supply_current"] + loaded["supply_current"])

    if report is not None:
        report(f"drift_pct is the drift of {worst}, {figures[f'{worst}_drift_pct']:.4g} % against "
               f"{figures[f'{other}_drift_pct']:.4g} % for {other}")
        for end, (value, temperature, label) in (("lowest", lowest), ("highest", highest)):
            report(f"{end} vsn {value:.6g} V at {temperature:g} C, {label}")
    return figures


# START-UP
def read_operating_point(path, vdd=None):
    """The one row of the start-up bench's operating point, {name: value}."""
    table = read_table(path, BIAS_STARTUP_OP_COLUMNS)
    rows = len(table["supply"])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows of values, not one operating point")
    check_supply(table["supply"], vdd, "the operating point", f"{path}: ")
    point = {name: values[0] for name, values in table.items()}

    # A start-up failure shows here as a second, dead solution of the op.
    if point["extractor"] <= 0:
        raise MeasureError(f"{path}: the extractor carries {point['extractor']:g} A, so the op found a dead state")
    if not 0 < point["v_lo"] < point["v_hi"] < point["supply"]:
        raise MeasureError(f"{path}: v_lo is {point['v_lo']:.6g} V and v_hi {point['v_hi']:.6g} V, not in order "
                           f"inside 0 to VDD ({point['supply']:g} V), so the op found a dead state")
    if not 0 < point["vsn"] < point["v_lo"]:
        raise MeasureError(f"{path}: vsn is {point['vsn']:.6g} V, not between 0 and v_lo, so the op found a dead state")
    return point


def read_ramp(path, supply):
    """One transient from 0 V to supply, checked to cover the whole run."""
    table = read_table(path, BIAS_STARTUP_COLUMNS)
    time, voltage = table["time"], table["supply"]
    if time[0] != 0:
        raise MeasureError(f"{path}: the run starts at {time[0]:g} s, not at 0")
    if abs(voltage[0]) >= START_SUPPLY:
        raise MeasureError(f"{path}: the supply starts at {voltage[0]:g} V, not from 0 V")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the time does not rise from point to point")
    if time[-1] < RUN_END - RUN_TOLERANCE:
        raise MeasureError(f"{path}: the run ends at {1e3 * time[-1]:g} ms, before {1e3 * RUN_END:g} ms")
    if abs(voltage[-1] - supply) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the supply ends at {voltage[-1]:g} V, not at the op's {supply:g} V")
    return table


def arrival(table, supply):
    """Time at which the supply first comes within SUPPLY_TOLERANCE of supply, linear between points."""
    time, voltage = table["time"], table["supply"]
    edge = supply - SUPPLY_TOLERANCE
    i = next(i for i in range(1, len(time)) if voltage[i] >= edge)      # read_ramp saw the last point there
    return time[i - 1] + (edge - voltage[i - 1]) / (voltage[i] - voltage[i - 1]) * (time[i] - time[i - 1])


def departures(table, point, i):
    """Signals outside their band at point i, {name: relative deviation from the operating point}."""
    found = {}
    for name, band in BANDS.items():
        deviation = table[name][i] / point[name] - 1
        if abs(deviation) > band:
            found[name] = deviation
    return found


def settling(path, table, point):
    """Settling time in s, or None with the signals that end outside their band.

    The time is the sample time of the first point of the final stretch in band, not
    an interpolated crossing, so it is late by at most one time step.
    """
    outside = [bool(departures(table, point, i)) for i in range(len(table["time"]))]
    if outside[-1]:
        return None, departures(table, point, len(outside) - 1)
    if not any(outside):
        raise MeasureError(f"{path}: every signal is in band from the first point, at a supply of "
                           f"{table['supply'][0]:g} V, so the run did not start with the block off")
    last = max(i for i, away in enumerate(outside) if away)
    return table["time"][last + 1], {}


def measure_bias_startup(op_path, vdd=None, fast_path=None, slow_path=None, report=None):
    """Settling after a fast and a slow supply ramp, and the start-up branch's current at the op."""
    op_path = Path(op_path)
    point = read_operating_point(op_path, vdd)
    ramps = {
        "fast": Path(fast_path) if fast_path is not None else op_path.with_name(BIAS_STARTUP_FAST_FILE),
        "slow": Path(slow_path) if slow_path is not None else op_path.with_name(BIAS_STARTUP_SLOW_FILE),
    }
    tables = {ramp: read_ramp(path, point["supply"]) for ramp, path in ramps.items()}

    # The limits on arrival keep the fast and slow files from being read in each other's place.
    fast = arrival(tables["fast"], point["supply"])
    if fast > FAST_REACH:
        raise MeasureError(f"{ramps['fast']}: the supply reaches vdd at {1e6 * fast:.4g} us, "
                           f"later than {1e6 * FAST_REACH:g} us for the fast ramp")
    slow = arrival(tables["slow"], point["supply"])
    if slow < SLOW_REACH:
        raise MeasureError(f"{ramps['slow']}: the supply reaches vdd at {1e3 * slow:.4g} ms, "
                           f"earlier than {1e3 * SLOW_REACH:g} ms for the slow ramp")

    # SETTLING
    figures = {}
    started = True
    for ramp, path in ramps.items():
        settled, left = settling(path, tables[ramp], point)
        if settled is None:
            started = False
            if report is not None:
                away = ", ".join(f"{name} {100 * deviation:+.3g} % (band +/-{100 * BANDS[name]:g} %)"
                                 for name, deviation in left.items())
                report(f"the {ramp} ramp has not settled, at the end of the run {away}")
            continue
        figures[f"settle_{ramp}_ms"] = 1e3 * settled
        if settled > STARTED:
            started = False
            if report is not None:
                report(f"the {ramp} ramp settles at {1e3 * settled:.6g} ms, after {1e3 * STARTED:g} ms")

    figures["started"] = 1 if started else 0
    figures["startup_na"] = 1e9 * abs(point["startup"])
    return figures


BENCHES = {
    "bias_dc": ((BIAS_DC_FILE, BIAS_DC_LOAD_FILE), measure_bias_dc),
    "bias_startup": ((BIAS_STARTUP_OP_FILE, BIAS_STARTUP_FAST_FILE, BIAS_STARTUP_SLOW_FILE), measure_bias_startup),
}
USAGE = """usage: python3 -m smidgen.bias_measure bias_dc [FILE [LOAD_FILE]]
       python3 -m smidgen.bias_measure bias_startup [OP_FILE [FAST_FILE [SLOW_FILE]]]"""


def main(argv=None):
    return post(BENCHES, USAGE, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
