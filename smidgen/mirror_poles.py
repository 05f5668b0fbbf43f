import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, read_table

OP_FILE = "mirror_poles_op.txt"
AC_FILE = "mirror_poles_ac.txt"
MIRROR = ("ma0", "ma1")
OUTPUT = ("mb0", "mb1")
CASCODE = ("mca0", "mca1")      # in series with MIRROR, finger by finger
TAIL = ("mt0", "mt1", "mt2")
CONVERGED = 1e-3                # relative change of w0 between fits
MISFIT = 0.02                   # relative, largest of the fit in its band
AGREEMENT = 1.5                 # factor between hand and simulated values


@dataclass(frozen=True)
class Hand:
    """Hand calculation of the loop at one operating point, capacitances in F and frequencies in rad/s."""

    c_in: float                 # on iin
    c_gate: float               # on G
    c_cascode: float            # on da0 and da1 together
    bootstrapped: float         # Mf gate to source and body, on neither node
    w_u: float                  # integrator unity gain
    follower: float             # pole of Mf driving G
    cascode: float              # pole of Mca at da
    drain_zero: float           # right half-plane zero of the drain charge of Ma
    p2: float
    w0: float
    q: float


@dataclass(frozen=True)
class Fit:
    """Second-order fit of a simulated |Iout/Iin|, frequencies in rad/s."""

    w0: float
    q: float
    zero: float                 # inf where the fit finds none
    top: float                  # highest frequency fitted
    worst: float                # largest relative misfit of |Iout/Iin| in the band


def read_operating_point(path):
    """The deck's table of device parameters and node voltages, {(device, parameter): value}, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: empty, or the last line is cut off")
    lines = text.split("\n")
    if lines[0].split() != ["device", "parameter", "value"]:
        raise MeasureError(f"{path}: no header 'device parameter value'")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.lower().split()
        try:
            value = float(words[2]) if len(words) == 3 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} is not 'device parameter number': {line[:80]}")
        table[words[0], words[1]] = value
    return table


def hand_poles(point, gm_a_factor=1.0, c_in_factor=1.0):
    """The loop's poles and closed-loop w0 and Q, worked from the operating point as on paper."""
    try:
        iin, shift, supply = (point[node, "voltage"] for node in ("iin", "vsn", "vdd"))
        if not shift <= iin <= supply:
            raise MeasureError(f"v(iin) is {iin:.6g} V, outside VSN ({shift:g} V) to VDD ({supply:g} V)")

        def total(devices, *parameters):
            return sum(point[device, parameter] for device in devices for parameter in parameters)

        def gate_drain(devices):
            return total(devices, "cgdo") - total(devices, "cgd")

        # CAPACITANCE ON EACH NODE
        # Mf's body is its source, G, which follows iin, so its gate-source and gate-body
        # capacitances carry almost no current and count on neither node.
        c_in = (point["cc", "capacitance"] + gate_drain(CASCODE) + total(CASCODE, "capbd")
                + gate_drain(["mf"])) * c_in_factor
        c_gate = (total(MIRROR + OUTPUT, "cgg", "cgso", "cgdo", "cgbo") + gate_drain(TAIL) + total(TAIL, "capbd")
                  + point["mf", "capbd"])
        c_cascode = (gate_drain(MIRROR) + total(MIRROR, "capbd") + total(CASCODE, "cgso", "capbs")
                     - total(CASCODE, "cgs"))
        bootstrapped = point["mf", "cgso"] + point["mf", "cgbo"] - point["mf", "cgs"] - point["mf", "cgb"]

        # POLES
        # Ma's drain charge follows its gate (cdg, large at L = 8 um), so a step on G first
        # draws current the wrong way, which is a right half-plane zero at gm/|cdg|.
        gm_a = total(MIRROR, "gm") * gm_a_factor
        w_u = gm_a / c_in
        follower = point["mf", "gm"] / c_gate
        cascode = total(CASCODE, "gm", "gmbs") / c_cascode
        drain_zero = -gm_a / total(MIRROR, "cdg")
    except KeyError as missing:
        raise MeasureError(f"the operating point lacks {' '.join(missing.args[0])}") from None
    if min(c_in, c_gate, c_cascode, w_u, follower, cascode, drain_zero) <= 0:
        raise MeasureError("a capacitance, conductance or pole of the hand calculation is not positive")

    # CLOSED LOOP
    # Iout/Iin = (1 - s/z) / (1 + s (1/w_u - 1/z) + s^2 / (w_u p2)), the zero being the same in Ma and Mb.
    p2 = 1 / (1 / follower + 1 / cascode)
    w0 = math.sqrt(w_u * p2)
    first = 1 / w_u - 1 / drain_zero
    if first <= 0:
        raise MeasureError("the drain zero lies below w_u, so the hand model does not apply")
    return Hand(c_in, c_gate, c_cascode, bootstrapped, w_u, follower, cascode, drain_zero, p2, w0, 1 / (w0 * first))


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            scale = rows[row][column] / rows[column][column]
            rows[row] = [a - scale * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def _fit_band(frequencies, gains, top):
    """One least-squares fit of |H|^2 = (1 + w^2/z^2) / ((1 - w^2/w0^2)^2 + w^2/(w0 Q)^2) up to top."""
    # |H|^2 (1 + k1 x + k2 x^2) = 1 + k3 x is linear in k, with x = (w/top)^2 for conditioning.
    columns, targets = [], []
    for w, gain in zip(frequencies, gains):
        if w > top:
            break
        x, square = (w / top) ** 2, gain * gain
        columns.append((square * x, square * x * x, -x))
        targets.append(1 - square)
    if len(columns) < 6:
        raise MeasureError(f"fewer than six points below {top:.4g} rad/s")
    normal = [[sum(a[i] * a[j] for a in columns) for j in range(3)] for i in range(3)]
    k1, k2, k3 = _solve(normal, [sum(a[i] * t for a, t in zip(columns, targets)) for i in range(3)])
    if k2 <= 0 or k1 + 2 * math.sqrt(k2) <= 0:
        raise MeasureError(f"the response up to {top:.4g} rad/s is not of second order")
    w0 = top / k2 ** 0.25
    q = k2 ** 0.25 / math.sqrt(k1 + 2 * math.sqrt(k2))
    zero = top / math.sqrt(k3) if k3 > 0 else math.inf
    return w0, q, zero


def fit_response(frequencies, magnitudes):
    """w0 and Q of |Iout/Iin| against frequency in Hz, fitted up to 2 w0 with a right half-plane zero."""
    if len(frequencies) < 2 or frequencies[0] <= 0 or min(magnitudes) <= 0:
        raise MeasureError("the response needs two or more points at positive frequency and |Iout|")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequency does not rise from point to point")
    w = [2 * math.pi * frequency for frequency in frequencies]
    gains = [magnitude / magnitudes[0] for magnitude in magnitudes]

    # The first band ends where the gain has halved, and each next one at 2 w0 of the fit before.
    half = next((wi for wi, gain in zip(w, gains) if gain < 0.5), None)
    if half is None:
        raise MeasureError("the response never falls to half its low-frequency value")
    top = half
    for _ in range(20):
        w0, q, zero = _fit_band(w, gains, top)
        if abs(2 * w0 / top - 1) < CONVERGED:
            break
        if 2 * w0 > w[-1]:
            raise MeasureError(f"2 w0 = {2 * w0:.4g} rad/s lies above the swept band")
        top = 2 * w0
    else:
        raise MeasureError("the fitted w0 does not settle")

    def model(wi):
        x = wi / w0
        return math.sqrt((1 + (wi / zero) ** 2) / ((1 - x * x) ** 2 + (x / q) ** 2))

    worst = max(abs(model(wi) / gain - 1) for wi, gain in zip(w, gains) if wi <= top)
    if worst > MISFIT:
        raise MeasureError(f"the second-order fit misses |Iout/Iin| by {100 * worst:.1f} % below {top:.4g} rad/s")
    return Fit(w0, q, zero, top, worst)


def read_response(path):
    table = read_table(path, ("frequency", "output"))
    return table["frequency"], table["output"]


# A factor of 2 in w_u moves w0 and Q by only about its square root each, so their
# product and quotient are held to the same agreement.
def ratios(hand, fit):
    """Hand over simulated for w0, Q, w0 Q and w0/Q."""
    return {"w0": hand.w0 / fit.w0, "Q": hand.q / fit.q,
            "w0 Q": hand.w0 * hand.q / (fit.w0 * fit.q), "w0/Q": hand.w0 / hand.q * fit.q / fit.w0}


def disagreements(hand, fit):
    """Names of the ratios that lie outside a factor AGREEMENT."""
    return [name for name, ratio in ratios(hand, fit).items() if not 1 / AGREEMENT <= ratio <= AGREEMENT]


def report(folder):
    """Lines that set the hand calculation against the simulated response of one run of the deck."""
    point = read_operating_point(Path(folder) / OP_FILE)
    hand = hand_poles(point)
    fit = fit_response(*read_response(Path(folder) / AC_FILE))
    femto, mega = 1e15, 1e-6
    lines = [
        f"gm of Ma {sum(point[d, 'gm'] for d in MIRROR) * 1e9:.1f} nS, of Mca with gmbs "
        f"{sum(point[d, p] for d in CASCODE for p in ('gm', 'gmbs')) * 1e9:.1f} nS, of Mf {point['mf', 'gm'] * 1e6:.3f} uS",
        f"C on iin {hand.c_in * femto:.1f} fF (MiM {point['cc', 'capacitance'] * femto:.1f} fF), on G "
        f"{hand.c_gate * femto:.1f} fF, on da0 and da1 {hand.c_cascode * femto:.1f} fF, "
        f"Mf bootstrapped {hand.bootstrapped * femto:.1f} fF",
        f"hand: w_u {hand.w_u * mega:.3f}, follower {hand.follower * mega:.3f}, cascode {hand.cascode * mega:.3f}, "
        f"p2 {hand.p2 * mega:.3f}, drain zero {hand.drain_zero * mega:.3f} Mrad/s",
        f"hand: w0 {hand.w0 * mega:.3f} Mrad/s ({hand.w0 / (2 * math.pi) / 1e3:.1f} kHz), Q {hand.q:.3f}",
        f"simulated: w0 {fit.w0 * mega:.3f} Mrad/s ({fit.w0 / (2 * math.pi) / 1e3:.1f} kHz), Q {fit.q:.3f}, "
        f"zero {fit.zero * mega:.3f} Mrad/s, misfit {100 * fit.worst:.2f} % up to {fit.top * mega:.3f} Mrad/s",
        "hand/simulated: " + ", ".join(f"{name} {value:.3f}" for name, value in ratios(hand, fit).items()),
    ]
    wrong = disagreements(hand, fit)
    lines.append(f"outside a factor {AGREEMENT:g}: {', '.join(wrong)}" if wrong else f"within a factor {AGREEMENT:g}")
    return lines, not wrong


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m smidgen.mirror_poles RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        lines, agreed = report(argv[0])
    except MeasureError as error:
        print(f"error: mirror_poles: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
