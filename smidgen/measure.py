import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

MIRROR_DC_FILE = "mirror_dc.txt"
MIRROR_FLOOR_FILE = "mirror_dc_floor.txt"
MIRROR_DC_COLUMNS = ("input", "input_node", "output", "supply", "shift")

STEP = 10 ** 0.25               # quarter decade
TOLERANCE = 1e-5                # relative, on a swept current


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


def check_sweep(sweep, vdd=None):
    """Raise unless every point is a real operating point of one run."""
    if min(sweep.input) <= 0:
        raise MeasureError("an input current is not positive")
    if any(high <= low for low, high in zip(sweep.input, sweep.input[1:])):
        raise MeasureError("the input current does not rise from point to point")
    if max(sweep.supply) - min(sweep.supply) > 1e-6:
        raise MeasureError("the supply changes within the sweep")
    if vdd is not None and abs(sweep.supply[0] - vdd) > 1e-3:
        raise MeasureError(f"the sweep ran at vdd {sweep.supply[0]:g} V, not at {vdd:g} V")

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
    figures = mirror_dc(read_mirror_dc(path), vdd)
    floor = read_mirror_dc(floor_path if floor_path is not None else Path(path).with_name(MIRROR_FLOOR_FILE))
    try:
        figures.update(mirror_floor(floor, vdd))
    except OutsideWindow as error:
        if report is None:
            raise
        report(f"gain_error_1p_pct withheld: floor sweep: {error}")
    return figures


BENCHES = {
    "mirror_dc": (MIRROR_DC_FILE, measure_mirror_dc),
}


def run_file(given, default):
    """The file named on the command line, else the bench's file in signoff's run folder, else None."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2, 3) or argv[0] not in BENCHES:
        print(f"usage: python3 -m smidgen.measure {{{'|'.join(BENCHES)}}} [FILE [FLOOR_FILE]]", file=sys.stderr)
        return 2
    name, *given = argv
    default, measure = BENCHES[name]

    # Under signoff the supply is the run's.
    floor = Path(given[1]) if len(given) == 2 else None
    path = run_file(given[0] if given else None, default)
    if path is None:
        print("error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        figures = measure(path, vdd, floor, report=lambda text: print(f"note: {text}", file=sys.stderr))
    except ValueError:
        print(f"error: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
