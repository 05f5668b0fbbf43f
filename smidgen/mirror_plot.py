import argparse
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import TOLERANCE, MeasureError, OutsideWindow, check_sweep, mirror_dc, point_index, read_mirror_dc

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)    # C
NOMINAL_VDD = 1.8               # V, gain error
HEADROOM_VDD = 1.62             # V, headroom
TABLE_CURRENTS = (1e-12, 10e-12, 100e-12, 1e-9, 10e-9)      # A
CURRENT_NAMES = ("1 pA", "10 pA", "100 pA", "1 nA", "10 nA")
OUTPUTS = ("doc/*_table.rst", "doc/images/*_gain.png")   # written by this generator, so no source change


@dataclass(frozen=True)
class Point:
    """One corner and temperature of the nine, gain error in % against input current in A."""

    corner: str
    temperature: int             # C
    currents: tuple
    errors: tuple
    headroom: float             # V at HEADROOM_VDD

    def error_at(self, current):
        """Gain error at current, or None where v(iin) left VSN to VDD there."""
        for swept, error in zip(self.currents, self.errors):
            if abs(swept / current - 1) <= TOLERANCE:
                return error
        return None


# READING
def run_folder(out, bench, corner, temperature, vdd):
    """The folder where signoff sim leaves one run of bench."""
    return Path(out) / "spec" / bench / f"{corner}_temp_{float(temperature):.1f}_vdd_{vdd:g}"


def read_curve(folder, bench, vdd=NOMINAL_VDD):
    """Swept input currents and their gain errors in %, the floor sweep's points below the main sweep first.

    Every point of the main sweep must lie between VSN and VDD. A floor point outside
    that window is left out, because at 85 C the input side's junction leakage can pull
    iin below VSN at 1 pA, and its ratio then says nothing of the mirror.
    """
    folder = Path(folder)
    sweep = read_mirror_dc(folder / f"{bench}.txt")
    check_sweep(sweep, vdd)
    floor = read_mirror_dc(folder / f"{bench}_floor.txt")
    try:
        check_sweep(floor, vdd)
    except OutsideWindow:
        pass

    # every table point swept
    start = sweep.input[0] * (1 - TOLERANCE)
    for current in TABLE_CURRENTS:
        point_index(floor if current < start else sweep, current)

    points = [
        (current, output)
        for current, node, output, low, high in zip(floor.input, floor.input_node, floor.output, floor.shift, floor.supply)
        if current < start and low <= node <= high
    ]
    points += list(zip(sweep.input, sweep.output))

    currents = tuple(current for current, _ in points)
    errors = tuple(100 * abs(output / current - 1) for current, output in points)
    return currents, errors


def read_headroom(folder, bench, vdd=HEADROOM_VDD):
    """VDD minus v(iin) at 10 nA, as the headroom row takes it."""
    return mirror_dc(read_mirror_dc(Path(folder) / f"{bench}.txt"), vdd)["headroom_v"]


def read_points(out, bench, files=None):
    """The nine points of bench, whose deck writes FILES.txt and FILES_floor.txt (files defaults to bench)."""
    files = files or bench
    points = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            try:
                currents, errors = read_curve(run_folder(out, bench, corner, temperature, NOMINAL_VDD), files)
                headroom = read_headroom(run_folder(out, bench, corner, temperature, HEADROOM_VDD), files)
            except MeasureError as error:
                raise MeasureError(f"{corner}, {temperature} C: {error}") from None
            points.append(Point(corner, temperature, currents, errors, headroom))
    return points


# WRITING
def format_error(error):
    return "withheld" if error is None else f"{error:.3f}"


def write_table(points, path, origin):
    lines = [
        f"{origin} Gain error is |Iout/Iin - 1| at {NOMINAL_VDD} V, and headroom is VDD less v(iin) at 10 nA "
        f"with a {HEADROOM_VDD} V supply. A point whose v(iin) left VSN to VDD is withheld.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - temperature (C)",
    ]
    lines += [f"     - {name} (%)" for name in CURRENT_NAMES]
    lines.append("     - headroom_v (V)")
    for point in points:
        lines.append(f"   * - {point.corner}")
        lines.append(f"     - {point.temperature}")
        lines += [f"     - {format_error(point.error_at(current))}" for current in TABLE_CURRENTS]
        lines.append(f"     - {point.headroom:.3f}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def write_plot(points, path, bench, origin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    styles = {-40: ":", 27: "-", 85: "--"}
    figure, axes = pyplot.subplots(figsize=(8, 5.5))
    for point in points:
        axes.plot(point.currents, point.errors, styles[point.temperature], marker=".",
                  color=colours[point.corner], label=f"{point.corner}, {point.temperature} C")
    axes.set_xscale("log")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("|Iout/Iin - 1| (%)")
    axes.set_title(f"{bench}, gain error at {NOMINAL_VDD} V, extracted netlist")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=3, fontsize="small")
    figure.text(0.01, 0.01, origin, fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, metadata={"Comment": origin})
    pyplot.close(figure)


# PROVENANCE
def commit(outputs=()):
    """The short hash of HEAD, marked where tracked files other than outputs differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    excluded = [f":(exclude){path}" for path in outputs]
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *excluded],
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with local changes" if changes else head


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m smidgen.mirror_plot",
                                     description="Gain error of a mirror DC bench at tt, ss and ff by -40, 27 and 85 C.")
    parser.add_argument("bench", nargs="?", default="mirror_dc", help="a bench whose deck writes FILES.txt and FILES_floor.txt")
    parser.add_argument("--files", help="name of the deck's tables (default: the bench's name)")
    parser.add_argument("--config", default="signoff/smidgen.toml")
    parser.add_argument("--out", help="folder for the signoff runs (default build/plot/BENCH)")
    parser.add_argument("--table", help="RST table (default doc/BENCH_table.rst)")
    parser.add_argument("--plot", help="PNG plot (default doc/images/BENCH_gain.png)")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    out = Path(args.out or f"build/plot/{args.bench}")
    table = Path(args.table or f"doc/{args.bench}_table.rst")
    plot = Path(args.plot or f"doc/images/{args.bench}_gain.png")

    # SIMULATION
    simulation = [
        "signoff", "sim", args.config, args.bench, "--corner", ",".join(CORNERS),
        "--at", "temp=" + ",".join(str(temperature) for temperature in TEMPERATURES),
        "--at", f"vdd={NOMINAL_VDD},{HEADROOM_VDD}", "--samples", "0", "-j", str(args.jobs), "--out", str(out),
    ]
    print(shlex.join(simulation), flush=True)
    if subprocess.run(simulation).returncode != 0:
        print("error: signoff sim failed", file=sys.stderr)
        return 1

    # TABLE AND PLOT
    try:
        points = read_points(out, args.bench, args.files)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    origin = (f"Made by ``python -m smidgen.mirror_plot {shlex.join(argv)}`` on commit {commit(OUTPUTS)}, "
              f"which ran ``{shlex.join(simulation)}`` on the extracted netlist.")
    write_table(points, table, origin)
    write_plot(points, plot, args.bench, origin.replace("``", ""))
    print(f"wrote {table}\nwrote {plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
