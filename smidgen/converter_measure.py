import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, check_supply, post, read_table

LINEARITY_FILE = "fe_linearity_{index}.txt"
LINEARITY_COLUMNS = ("time", "ramp", "fout", "v_lo", "vsn", "input_node", "supply", "input", "output", "trip")
LOWEST = 100e-12                # A, first current of the sweep
HIGHEST = 10e-9                 # A, last current of the sweep
CURRENT_TOLERANCE = 1e-3        # relative, on a point's sensor current
LOW_COUNT = 1                   # periods counted at the lowest current
COUNT = 2                       # periods counted at every other current
SLOPE_HIGH = 1.1                # V, upper ramp level of the slope
SLOPE_LOW = 0.9                 # V, lower ramp level of the slope
START_ABOVE = (0.0, 0.05)       # V, the ramp's first level above v_lo, at least and at most
RATIO_BAND = (0.5, 2.0)         # output over input current that a real mirror gives
V_LO_STEADY = 5e-3              # V, largest move of V_lo within a run
# At 85 C the comparator's output stalls near 0.85 V while the reset's kick and the charge sharing
# have already moved the ramp, so the trip is marked where the output leaves VSS.
TRIP_MARK = 0.2                 # of the supply

RESET_FILE = "fe_reset_{index}.txt"
RESET_COLUMNS = ("time", "ramp", "fout", "supply", "v_lo")
RESET_SUPPLIES = (1.62, 1.8, 1.98)   # V, nominal first
SUPPLY_TOLERANCE = 1e-3         # V
SETTLE = 1e-6                   # s, after the reset in which the ramp's top is taken


@dataclass(frozen=True)
class Wave:
    """A transient of the converter, a sample per row."""

    time: tuple
    ramp: tuple
    fout: tuple


# EDGES AND LEVELS
def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linear between samples."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before))
    return found


def check_time(time, path):
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    for earlier, later in zip(time, time[1:]):
        if later <= earlier:
            raise MeasureError(f"{path}: the time does not rise at {later:g} s")


def check_v_lo(v_lo, path):
    """Raise where the bias block's V_lo leaves its first value within the run."""
    moved = max(abs(value - v_lo[0]) for value in v_lo)
    if moved > V_LO_STEADY:
        raise MeasureError(f"{path}: V_lo moves by {1000 * moved:.1f} mV within the run, more than "
                           f"{1000 * V_LO_STEADY:g} mV, so the bias block left its operating point")


def pulses(wave, supply, path):
    """Rising and falling edges of fout at half the supply, in pairs, from the first rise."""
    half = supply / 2
    rises = crossings(wave.time, wave.fout, half, True)
    falls = crossings(wave.time, wave.fout, half, False)
    if not rises:
        raise MeasureError(f"{path}: fout never pulses")
    pairs = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            pairs.append((rise, after[0]))
    return rises, pairs


def period(rises, count, path):
    """Mean period over count periods from the first pulse."""
    if len(rises) < count + 1:
        raise MeasureError(f"{path}: {len(rises)} pulse{'s' if len(rises) != 1 else ''} of fout, "
                           f"{count + 1} needed for {count} period{'s' if count != 1 else ''}")
    return (rises[count] - rises[0]) / count


def value_at(time, values, moment):
    """values at moment, linear between samples."""
    for index in range(len(time) - 1):
        if time[index] <= moment <= time[index + 1]:
            span = time[index + 1] - time[index]
            return values[index] + (values[index + 1] - values[index]) * (moment - time[index]) / span
    raise MeasureError(f"{moment:g} s lies outside the run")


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, linear between samples."""
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


def ramp_capacitance(time, ramp, current, after, path, high=SLOPE_HIGH, low=SLOPE_LOW):
    """Capacitance of the ramp, the charge that current removes from high to low over the drop."""
    starts = [moment for moment in crossings(time, ramp, high, False) if moment > after]
    if not starts:
        raise MeasureError(f"{path}: the ramp never falls through {high:g} V after the first reset")
    ends = [moment for moment in crossings(time, ramp, low, False) if moment > starts[0]]
    if not ends:
        raise MeasureError(f"{path}: the ramp never falls through {low:g} V after {high:g} V")
    charge = integral(time, current, starts[0], ends[0])
    if charge <= 0:
        raise MeasureError(f"{path}: the current that discharges the ramp is not positive")
    return charge / (high - low)


# LINE FIT
def line_fit(currents, frequencies):
    """The line a I + b that least-squares fits the frequencies on relative error, and the errors.

    Each point's error is (f - a I - b) / f, so the fit minimises the sum of their squares.
    Returns (a, b, errors).
    """
    if len(currents) != len(frequencies):
        raise MeasureError(f"{len(currents)} currents against {len(frequencies)} frequencies")
    if len(currents) < 3:
        raise MeasureError(f"a line fit needs at least three points, not {len(currents)}")
    for current, frequency in zip(currents, frequencies):
        if not (math.isfinite(current) and math.isfinite(frequency)) or current <= 0 or frequency <= 0:
            raise MeasureError(f"a point of {current:g} A and {frequency:g} Hz cannot be fitted")

    # Normal equations of the weighted problem, x = I / f and y = 1 / f against 1.
    xx = sum((current / frequency) ** 2 for current, frequency in zip(currents, frequencies))
    xy = sum(current / frequency ** 2 for current, frequency in zip(currents, frequencies))
    yy = sum(1 / frequency ** 2 for frequency in frequencies)
    x1 = sum(current / frequency for current, frequency in zip(currents, frequencies))
    y1 = sum(1 / frequency for frequency in frequencies)
    determinant = xx * yy - xy * xy
    if determinant <= 0 or not math.isfinite(determinant):
        raise MeasureError("the line fit is singular: the currents do not differ enough")
    a = (x1 * yy - y1 * xy) / determinant
    b = (y1 * xx - x1 * xy) / determinant
    errors = tuple((frequency - a * current - b) / frequency for current, frequency in zip(currents, frequencies))
    return a, b, errors


# FE_LINEARITY
def read_point(path, vdd=None):
    table = read_table(path, LINEARITY_COLUMNS)
    check_time(table["time"], path)
    check_supply(table["supply"], vdd, "the transient", f"{path}: ")
    inputs = table["input"]
    current = inputs[0]
    if current <= 0 or max(abs(value - current) for value in inputs) > CURRENT_TOLERANCE * current:
        raise MeasureError(f"{path}: the sensor current is not one positive value")

    check_v_lo(table["v_lo"], path)

    # The mirror's loop is judged on every sample, as in the mirror's own benches.
    for node, shift, supply in zip(table["input_node"], table["vsn"], table["supply"]):
        if not shift <= node <= supply:
            raise MeasureError(f"{path}: v(iin) = {node:.4g} V lies outside VSN = {shift:.4g} V to VDD")
    return table, current


def trip_offset(table, path):
    """The ramp's level over V_lo where the comparator's output first leaves VSS, at TRIP_MARK."""
    time = table["time"]
    trips = crossings(time, table["trip"], TRIP_MARK * table["supply"][0], True)
    if not trips:
        raise MeasureError(f"{path}: the comparator never trips")
    return value_at(time, table["ramp"], trips[0]) - value_at(time, table["v_lo"], trips[0])


def linearity_point(path, count, vdd=None, offset=None):
    """One current of fe_linearity: its current, frequency, ramp capacitance and reset timing.

    offset is the comparator's trip level over V_lo. Without it the point takes its own, which
    holds only where the ramp falls slowly enough that the comparator's delay moves it little.
    """
    table, current = read_point(path, vdd)
    wave = Wave(table["time"], table["ramp"], table["fout"])
    supply = table["supply"][0]
    rises, pairs = pulses(wave, supply, path)

    # The ramp starts just above V_lo with the comparator released, so the first pulse is a real
    # reset. A comparator that started tripped would have joined the ramp's start to the reservoir.
    if wave.fout[0] > supply / 2:
        raise MeasureError(f"{path}: fout is high at the start, so the comparator started tripped")
    above = table["ramp"][0] - table["v_lo"][0]
    if not START_ABOVE[0] < above <= START_ABOVE[1]:
        raise MeasureError(f"{path}: the ramp starts {1000 * above:.1f} mV above V_lo, not within "
                           f"{1000 * START_ABOVE[0]:g} to {1000 * START_ABOVE[1]:g} mV")
    frequency = 1 / period(rises, count, path)

    # The mirror's output current discharges the ramp, and its charge over the slope gives C.
    ratio = table["output"][-1] / current
    if not RATIO_BAND[0] < ratio < RATIO_BAND[1]:
        raise MeasureError(f"{path}: the mirror's output is {ratio:.4g} times the sensor current, outside "
                           f"{RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}")
    if not pairs:
        raise MeasureError(f"{path}: the first pulse of fout never ends")
    capacitance = ramp_capacitance(table["time"], table["ramp"], table["output"], pairs[0][1], path)

    # TIMING OF THE FIRST RESET
    # The comparator's delay runs from the moment the ramp falls through the comparator's own
    # trip level to the rise of fout. Timed from V_lo, it carried each sample's offset over the
    # slope and spread from -1.8 us to 2.4 us over 40 mismatch samples at 85 C.
    if offset is None:
        offset = trip_offset(table, path)
    above_trip = [ramp - v_lo - offset for ramp, v_lo in zip(table["ramp"], table["v_lo"])]
    reaches_trip = crossings(table["time"], above_trip, 0.0, False)
    if not reaches_trip or reaches_trip[0] >= rises[0]:
        raise MeasureError(f"{path}: the ramp does not fall through the comparator's trip level, "
                           f"{1000 * offset:.3f} mV over V_lo, before the first rise of fout")
    delay = rises[0] - reaches_trip[0]
    held = pairs[0][1] - pairs[0][0]
    return {"current": current, "frequency": frequency, "capacitance": capacitance, "trip_offset": offset,
            "comparator_delay": delay, "held_reset": held}


def measure_linearity(path, vdd=None, report=None):
    folder = Path(path).parent
    numbers = sorted(int(name.stem.rsplit("_", 1)[1]) for name in folder.glob("fe_linearity_*.txt")
                     if name.stem.rsplit("_", 1)[1].isdigit())
    if not numbers:
        raise MeasureError(f"{folder}: no fe_linearity_N.txt file")
    if numbers != list(range(len(numbers))):
        raise MeasureError(f"{folder}: the points are not numbered from 0 without a gap")
    files = [folder / LINEARITY_FILE.format(index=index) for index in numbers]

    # The ramp falls at about 100 V/s at the lowest current, so its level where the comparator's
    # output rises is the comparator's trip level within tens of uV.
    lowest = linearity_point(files[0], LOW_COUNT, vdd)
    points = [lowest] + [linearity_point(name, COUNT, vdd, lowest["trip_offset"]) for name in files[1:]]

    currents = [point["current"] for point in points]
    if abs(currents[0] - LOWEST) > CURRENT_TOLERANCE * LOWEST or abs(currents[-1] - HIGHEST) > CURRENT_TOLERANCE * HIGHEST:
        raise MeasureError(f"{folder}: the sweep runs from {currents[0]:g} A to {currents[-1]:g} A, "
                           f"not from {LOWEST:g} A to {HIGHEST:g} A")
    for low, high in zip(currents, currents[1:]):
        if high <= low:
            raise MeasureError(f"{folder}: the current does not rise from {low:g} A to {high:g} A")

    _, _, errors = line_fit(currents, [point["frequency"] for point in points])
    if report:
        for point, error in zip(points, errors):
            report(f"{point['current']:.4g} A: {point['frequency']:.6g} Hz, {100 * error:+.3f} % from the line, "
                   f"C {1e12 * point['capacitance']:.4f} pF, comparator {1e6 * point['comparator_delay']:.3f} us, "
                   f"held reset {1e6 * point['held_reset']:.3f} us")
    highest = points[-1]
    return {
        "line_error_pct": 100 * max(abs(error) for error in errors),
        "c_ramp_pf": tuple(1e12 * point["capacitance"] for point in points),
        "frequency_low_hz": points[0]["frequency"],
        "frequency_high_hz": highest["frequency"],
        "trip_offset_mv": 1000 * lowest["trip_offset"],
        "comparator_delay_us": 1e6 * highest["comparator_delay"],
        "held_reset_us": 1e6 * highest["held_reset"],
        "dead_time_us": 1e6 * (highest["comparator_delay"] + highest["held_reset"]),
    }


# FE_RESET
def reset_swing(path, supply, count=2):
    """The ramp's rise across the count-th reset, from its lowest level to its top after the reset."""
    table = read_table(path, RESET_COLUMNS)
    check_time(table["time"], path)
    supplies = table["supply"]
    if max(abs(value - supply) for value in supplies) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the supply is not {supply:g} V throughout")
    check_v_lo(table["v_lo"], path)
    wave = Wave(table["time"], table["ramp"], table["fout"])
    _, pairs = pulses(wave, supply, path)
    if len(pairs) < count:
        raise MeasureError(f"{path}: {len(pairs)} complete pulse{'s' if len(pairs) != 1 else ''} of fout, {count} needed")
    rise, fall = pairs[count - 1]
    previous = pairs[count - 2][1] if count > 1 else table["time"][0]
    before = [ramp for moment, ramp in zip(wave.time, wave.ramp) if previous < moment <= fall]
    after = [ramp for moment, ramp in zip(wave.time, wave.ramp) if fall <= moment <= fall + SETTLE]
    if not before or not after:
        raise MeasureError(f"{path}: the run ends within {SETTLE:g} s of the reset")
    return max(after) - min(before)


def measure_reset(path, vdd=None, report=None):
    folder = Path(path).parent
    swings = [reset_swing(folder / RESET_FILE.format(index=index), supply) for index, supply in enumerate(RESET_SUPPLIES)]
    nominal = swings[1]
    if nominal <= 0:
        raise MeasureError(f"{folder}: the reset at {RESET_SUPPLIES[1]:g} V leaves no swing")
    if report:
        report(", ".join(f"{supply:g} V: {1000 * swing:.2f} mV" for supply, swing in zip(RESET_SUPPLIES, swings)))
    residual = max(abs(swing - nominal) for swing in swings) / nominal
    return {"residual_pct": 100 * residual, "swing_mv": 1000 * nominal}


BENCHES = {
    "fe_linearity": ((LINEARITY_FILE.format(index=0),), measure_linearity),
    "fe_reset": ((RESET_FILE.format(index=0),), measure_reset),
}
USAGE = "usage: python -m smidgen.converter_measure fe_linearity|fe_reset [FIRST_FILE]"


def main(argv=None):
    return post(BENCHES, USAGE, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
