import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

MIRROR_DC_FILE = "mirror_dc.txt"
MIRROR_FLOOR_FILE = "mirror_dc_floor.txt"
MIRROR_DC_COLUMNS = ("input", "input_node", "output", "supply", "shift")

MIRROR_AC_FILE = "mirror_ac.txt"
MIRROR_AC_OP_FILE = "mirror_ac_op.txt"
MIRROR_AC_COLUMNS = ("frequency", "input", "sensor", "output")
MIRROR_AC_OP_COLUMNS = ("input", "sensor", "input_node", "shift", "supply")
AC_CURRENTS = (10e-12, 100e-12, 1e-9, 10e-9)
AC_SENSORS = (0.0, 50e-15, 2e-12)           # capacitance on iin
COMBINATIONS = tuple((current, sensor) for current in AC_CURRENTS for sensor in AC_SENSORS)

MIRROR_RECOVERY_FILE = "mirror_recovery.txt"
MIRROR_RECOVERY_COLUMNS = ("time", "input", "output", "input_node", "supply")
HELD = 1e-12                    # input before the step
STEPPED = 10e-12                # input after the step
BAND = 0.05                     # relative, around STEPPED
LATE = 0.8                      # fraction of the run after which settling is too late to judge
BELOW_VSS = -0.05               # lowest v(iin) of a real recovery, in V

STEP = 10 ** 0.25               # quarter decade
TOLERANCE = 1e-5                # relative, on a swept current
FLAT = 1e-3                     # relative, between the first two points of a response
LEVEL = 1e-3                    # relative, on the held and stepped input


class MeasureError(Exception):
    pass


class OutsideWindow(MeasureError):
    """A point whose v(iin) lies outside VSN to VDD."""


@dataclass(frozen=True)
class Sweep:
    """One DC sweep of the mirror, a point per row, currents in A and voltages in V."""

    input: tuple                # current sourced into iin
    input_node: tuple           # v(iin)
    output: tuple               # current sunk from iout
    supply: tuple               # v(VDD)
    shift: tuple                # v(VSN)


def read_table(path, columns):
    """Columns of a file that ngspice's wrdata wrote with wr_vecnames, {name: values}, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1) if line.strip()]

    # Lines above the header that begin with # are notes, such as the one that names the
    # generator of a test case. ngspice never writes them.
    while lines and lines[0][1][0].startswith("#"):
        del lines[0]
    if not lines:
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line is cut off")

    # HEADER
    names = [name.lower() for name in lines[0][1]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: the header lacks {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header repeats a column")

    # ROWS
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no points")
    return {name: tuple(row[index] for row in rows) for index, name in enumerate(names)}


def read_mirror_dc(path):
    table = read_table(path, MIRROR_DC_COLUMNS)
    return Sweep(**{name: table[name] for name in MIRROR_DC_COLUMNS})


def check_supply(supply, vdd, run, prefix=""):
    """Raise unless the supply is one steady value, and the run's own where vdd is given."""
    if max(supply) - min(supply) > 1e-6:
        raise MeasureError(f"{prefix}the supply changes within {run}")
    if vdd is not None and abs(supply[0] - vdd) > 1e-3:
        raise MeasureError(f"{prefix}{run} ran at vdd {supply[0]:g} V, not at {vdd:g} V")


def check_sweep(sweep, vdd=None):
    """Raise unless every point is a real operating point of one run."""
    if min(sweep.input) <= 0:
        raise MeasureError("an input current is not positive")
    if any(high <= low for low, high in zip(sweep.input, sweep.input[1:])):
        raise MeasureError("the input current does not rise from point to point")
    check_supply(sweep.supply, vdd, "the sweep")

    # The loop has a second DC solution far outside the rails (tens of kV at 85 C),
    # so every point is checked and one outlier voids the whole run.
    for current, node, low, high in zip(sweep.input, sweep.input_node, sweep.shift, sweep.supply):
        if not low <= node <= high:
            raise OutsideWindow(f"v(iin) is {node:.6g} V at {current:.4g} A, outside VSN ({low:g} V) to VDD ({high:g} V)")


def point_index(sweep, current):
    """Index of the swept point at current, which must be swept."""
    for i, value in enumerate(sweep.input):
        if abs(value / current - 1) <= TOLERANCE:
            return i
    raise MeasureError(f"the sweep has no point at {current:g} A")


def _window(sweep, low, high):
    """Indices of the points from low to high, which must both be swept, with no gap over a quarter decade."""
    first, last = point_index(sweep, low), point_index(sweep, high)
    for below, above in zip(sweep.input[first:last], sweep.input[first + 1:last + 1]):
        if above / below > STEP * (1 + TOLERANCE):
            raise MeasureError(f"the sweep skips from {below:.4g} A to {above:.4g} A")
    return range(first, last + 1)


def _ratios(sweep):
    return [output / current for output, current in zip(sweep.output, sweep.input)]


def _gain_error(sweep, low):
    ratio = _ratios(sweep)
    return 100 * max(abs(ratio[i] - 1) for i in _window(sweep, low, 10e-9))


def mirror_dc(sweep, vdd=None):
    """Figures of the binding rows, from the sweep that starts at 10 pA."""
    check_sweep(sweep, vdd)
    ratio = _ratios(sweep)
    flat = [ratio[i] for i in _window(sweep, 100e-12, 10e-9)]
    top = _window(sweep, 10e-9, 10e-9)[0]
    return {
        "gain_error_pct": _gain_error(sweep, 10e-12),
        "headroom_v": sweep.supply[top] - sweep.input_node[top],
        "ratio_drift_pct": 100 * (max(flat) - min(flat)) / (sum(flat) / len(flat)),
    }


def mirror_floor(sweep, vdd=None):
    """The stretch figure from 1 pA, from a sweep of its own."""
    check_sweep(sweep, vdd)
    return {"gain_error_1p_pct": _gain_error(sweep, 1e-12)}


def measure_mirror_dc(path, vdd=None, floor_path=None, report=None):
    """Every figure of mirror_dc.

    A floor sweep whose v(iin) leaves VSN to VDD withholds only the 1 pA figure, with
    the reason sent to report: at 85 C the junction leakage of the input side can
    exceed 1 pA and pull iin down, which says nothing of the points from 10 pA up.
    Any other fault of the floor file fails the run.
    """
    sweep = read_mirror_dc(path)
    figures = mirror_dc(sweep, vdd)
    floor = read_mirror_dc(floor_path if floor_path is not None else Path(path).with_name(MIRROR_FLOOR_FILE))
    try:
        figures.update(mirror_floor(floor, vdd))
    except OutsideWindow as error:
        if report is None:
            raise
        report(f"gain_error_1p_pct withheld: floor sweep: {error}")
    figures["ratio_100p"] = _ratios(sweep)[point_index(sweep, 100e-12)]
    return figures


# SMALL-SIGNAL RESPONSE
def _engineering(value, unit):
    """A value with its SI prefix, 50 fF for 5e-14 F."""
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                          (1e-15, "f")):
        if abs(value) >= scale * (1 - TOLERANCE):
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:g} {unit}"


def _label(combination):
    current, sensor = combination
    return f"{_engineering(current, 'A')} with {_engineering(sensor, 'F')} on iin"


def _near(value, nominal):
    return value == 0 if nominal == 0 else abs(value / nominal - 1) <= TOLERANCE


def _combination(path, current, sensor):
    """The bench's combination of input current and sensor capacitance that a row was run at."""
    for combination in COMBINATIONS:
        if _near(current, combination[0]) and _near(sensor, combination[1]):
            return combination
    raise MeasureError(f"{path}: {current:g} A with {sensor:g} F is not a combination of the bench")


def check_operating_points(path, vdd=None):
    """Raise unless the file holds one real operating point for every combination."""
    table = read_table(path, MIRROR_AC_OP_COLUMNS)
    seen = set()
    for current, sensor, node, low, high in zip(*(table[name] for name in MIRROR_AC_OP_COLUMNS)):
        combination = _combination(path, current, sensor)
        if combination in seen:
            raise MeasureError(f"{path}: the operating point at {_label(combination)} is written twice")
        seen.add(combination)
        if vdd is not None and abs(high - vdd) > 1e-3:
            raise MeasureError(f"{path}: the bench ran at vdd {high:g} V, not at {vdd:g} V")

        # A false DC solution here sits tens of kV outside the rails, and its response means nothing.
        if not low <= node <= high:
            raise OutsideWindow(f"{path}: v(iin) is {node:.6g} V at {_label(combination)}, "
                                f"outside VSN ({low:g} V) to VDD ({high:g} V)")

    missing = [combination for combination in COMBINATIONS if combination not in seen]
    if missing:
        raise MeasureError(f"{path}: no operating point at {_label(missing[0])}")


def read_responses(path):
    """|Iout| against frequency for every combination, {combination: (frequencies, magnitudes)}."""
    table = read_table(path, MIRROR_AC_COLUMNS)
    responses = {}
    previous = None
    for frequency, current, sensor, output in zip(*(table[name] for name in MIRROR_AC_COLUMNS)):
        combination = _combination(path, current, sensor)
        if combination != previous:
            if combination in responses:
                raise MeasureError(f"{path}: the response at {_label(combination)} is written twice")
            responses[combination] = ([], [])
            previous = combination
        frequencies, magnitudes = responses[combination]
        if frequencies and frequency <= frequencies[-1]:
            again = abs(frequency / frequencies[0] - 1) <= TOLERANCE
            raise MeasureError(f"{path}: the response at {_label(combination)} "
                               + ("is written twice" if again else f"does not rise in frequency at {frequency:g} Hz"))
        frequencies.append(frequency)
        magnitudes.append(output)

    missing = [combination for combination in COMBINATIONS if combination not in responses]
    if missing:
        raise MeasureError(f"{path}: no response at {_label(missing[0])}")
    return responses


def peaking(path, combination, frequencies, magnitudes):
    """max(|Iout|) over |Iout| at the lowest frequency, and the frequency of the maximum."""
    if len(frequencies) < 2:
        raise MeasureError(f"{path}: the response at {_label(combination)} has fewer than two points")
    if frequencies[0] <= 0:
        raise MeasureError(f"{path}: the response at {_label(combination)} starts at {frequencies[0]:g} Hz")
    if min(magnitudes) <= 0:
        raise MeasureError(f"{path}: |Iout| is not positive in the response at {_label(combination)}")

    # A response that still moves at its first points was swept from too high a
    # frequency, so its first value is not the low-frequency gain.
    if abs(magnitudes[1] / magnitudes[0] - 1) > FLAT:
        raise MeasureError(f"{path}: the response at {_label(combination)} is not flat from {frequencies[0]:g} Hz "
                           f"to {frequencies[1]:g} Hz ({magnitudes[0]:.6g} to {magnitudes[1]:.6g})")
    top = max(range(len(magnitudes)), key=magnitudes.__getitem__)
    return magnitudes[top] / magnitudes[0], frequencies[top]


def measure_mirror_ac(path, vdd=None, op_path=None, report=None):
    """The largest peaking of Iout/Iin over every current and sensor capacitance, in dB."""
    check_operating_points(op_path if op_path is not None else Path(path).with_name(MIRROR_AC_OP_FILE), vdd)
    responses = read_responses(path)
    found = {combination: peaking(path, combination, *responses[combination]) for combination in COMBINATIONS}
    worst = max(COMBINATIONS, key=lambda combination: found[combination][0])
    ratio, frequency = found[worst]
    if report is not None:
        report(f"peaking_db is largest at {_label(worst)}, "
               f"{20 * math.log10(ratio):.3g} dB at {_engineering(frequency, 'Hz')}")
    return {"peaking_db": 20 * math.log10(ratio)}


# RECOVERY
def measure_mirror_recovery(path, vdd=None, report=None):
    """Time from the step after which Iout stays within 5 % of 10 pA, in ms."""
    table = read_table(path, MIRROR_RECOVERY_COLUMNS)
    time, current, output, node, supply = (table[name] for name in MIRROR_RECOVERY_COLUMNS)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if time[0] != 0:
        raise MeasureError(f"{path}: the run starts at {time[0]:g} s, not at the step (t = 0)")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: the time does not rise from point to point")
    if abs(current[0] / HELD - 1) > LEVEL or abs(current[-1] / STEPPED - 1) > LEVEL:
        raise MeasureError(f"{path}: the input runs from {current[0]:g} A to {current[-1]:g} A, "
                           f"not from {HELD:g} A to {STEPPED:g} A")
    check_supply(supply, vdd, "the run", f"{path}: ")

    # The held state may sit below VSN (junction leakage at 85 C), so only the rails bound v(iin).
    for moment, voltage, high in zip(time, node, supply):
        if not BELOW_VSS <= voltage <= high:
            raise MeasureError(f"{path}: v(iin) is {voltage:.6g} V at {1e3 * moment:.6g} ms, "
                                f"outside VSS ({BELOW_VSS:g} V allowed) to VDD ({high:g} V)")

    # SETTLING
    band = f"{_engineering(STEPPED, 'A')} +/- {100 * BAND:g} %"
    outside = [abs(value - STEPPED) > BAND * STEPPED for value in output]
    if outside[-1]:
        raise MeasureError(f"{path}: the output is {output[-1]:.4g} A at the end of the run, outside {band}, "
                           f"so it has not settled")
    if not any(outside):
        raise MeasureError(f"{path}: the output is within {band} from the first point, "
                           f"so the held state was not {_engineering(HELD, 'A')}")
    last = max(i for i, away in enumerate(outside) if away)
    edge = STEPPED * (1 + BAND if output[last] > STEPPED else 1 - BAND)
    settled = time[last] + (edge - output[last]) / (output[last + 1] - output[last]) * (time[last + 1] - time[last])
    if settled > LATE * time[-1]:
        raise MeasureError(f"{path}: the output settles at {1e3 * settled:.4g} ms, in the last "
                           f"{100 * (1 - LATE):.0f} % of the {1e3 * time[-1]:.4g} ms run, too late to show that it stays")
    return {"recovery_ms": 1e3 * settled}


BENCHES = {
    "mirror_dc": ((MIRROR_DC_FILE, MIRROR_FLOOR_FILE), measure_mirror_dc),
    "mirror_ac": ((MIRROR_AC_FILE, MIRROR_AC_OP_FILE), measure_mirror_ac),
    "mirror_recovery": ((MIRROR_RECOVERY_FILE,), measure_mirror_recovery),
}
USAGE = """usage: python3 -m smidgen.measure mirror_dc [FILE [FLOOR_FILE]]
       python3 -m smidgen.measure mirror_ac [FILE [OP_FILE]]
       python3 -m smidgen.measure mirror_recovery [FILE]"""


def run_file(given, default):
    """The file named on the command line, else the bench's file in signoff's run folder, else None."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    return None


def post(benches, usage, argv):
    """The post script of signoff for a table of benches: reads a run's files, prints its figures.

    benches maps a bench's name to its files and its measure(path, vdd, *more_paths, report).
    A figure with two values, such as vsn_v, is printed once for each.
    """
    if not argv or argv[0] not in benches or len(argv) > 1 + len(benches[argv[0]][0]):
        print(usage, file=sys.stderr)
        return 2
    name, *given = argv
    files, measure = benches[name]

    # Under signoff the supply is the run's.
    path = run_file(given[0] if given else None, files[0])
    if path is None:
        print("error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    except ValueError:
        print(f"error: {name}: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    try:
        figures = measure(path, vdd, *map(Path, given[1:]),
                          report=lambda text: print(f"note: {text}", file=sys.stderr))
    except MeasureError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        for each in value if isinstance(value, tuple) else (value,):
            print(f"{key} = {each:.6g}")
    return 0


def main(argv=None):
    return post(BENCHES, USAGE, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
