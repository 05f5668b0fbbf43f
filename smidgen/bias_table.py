import argparse
import re
import sys
from pathlib import Path

from .bias_measure import BIAS_DC_FILE, at_temperature, read_bias_dc
from .measure import MeasureError

CORNERS = ("tt", "ss", "ff")
RUN = re.compile(r"(?P<corner>[a-z]{2})(?:_temp_(?P<temp>-?[\d.]+))?_vdd_(?P<vdd>[\d.]+)")
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")


def figures(folder):
    """The name = value lines of a run's post.log, every value a number."""
    path = Path(folder) / "post.log"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    found = {}
    for line in lines:
        if line.startswith("note:"):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}: unreadable line: {line[:80]}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def runs(spec, bench):
    """Every run folder of a bench under a signoff spec folder, keyed by (corner, temp, vdd)."""
    found = {}
    for folder in sorted((Path(spec) / bench).iterdir()):
        match = RUN.fullmatch(folder.name)
        if folder.is_dir() and match:
            temp = float(match["temp"]) if match["temp"] else None
            found[match["corner"], temp, float(match["vdd"])] = folder
    if not found:
        raise MeasureError(f"{Path(spec) / bench}: no runs")
    return found


def order(key):
    corner, temp, vdd = key
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS), temp or 0, vdd


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def dc_table(spec):
    header = ["corner, vdd", "V_lo, V_hi at 27 C (V)", "drift of V_lo, V_hi (%)", "VSN (V)", "VSN load shift (mV)",
              "extractor at -40, 27, 85 C (nA)", "supply current (uA)"]
    rows = []
    for key, folder in sorted(runs(spec, "bias_dc").items(), key=lambda item: order(item[0])):
        corner, _, vdd = key
        found = figures(folder)
        table = read_bias_dc(folder / BIAS_DC_FILE, 0.0, vdd)
        temperatures, extractor = table["temperature"], table["extractor"]
        currents = [1e9 * at_temperature(temperatures, extractor, celsius) for celsius in (-40, 27, 85)]
        rows.append([
            f"{corner}, {vdd:g} V",
            f"{found['v_lo_v']:.4f}, {found['v_hi_v']:.4f}",
            f"{found['v_lo_drift_pct']:.3f}, {found['v_hi_drift_pct']:.3f}",
            f"{found['vsn_low_v']:.4f} to {found['vsn_high_v']:.4f}",
            f"{found['vsn_load_shift_mv']:.3f}",
            ", ".join(f"{current:.1f}" for current in currents),
            f"{found['idd_ua']:.3f}",
        ])
    return rst_table(header, rows)


def startup_table(spec):
    header = ["corner, temperature, vdd", "settled after the 1 us ramp (ms)", "settled after the 1 ms ramp (ms)",
              "run again", "started", "start-up branch running (nA)"]
    rows = []
    for key, folder in sorted(runs(spec, "bias_startup").items(), key=lambda item: order(item[0])):
        corner, temp, vdd = key
        found = figures(folder)
        settled = [f"{found[name]:.3f}" if name in found else "not settled" for name in ("settle_fast_ms", "settle_slow_ms")]
        retried = [ramp for ramp in ("fast", "slow") if found.get(f"retried_{ramp}")]
        rows.append([f"{corner}, {temp:g} C, {vdd:g} V", *settled, ", ".join(retried) or "no",
                     "yes" if found["started"] == 1 else "no", f"{found['startup_na']:.1f}"])
    return rst_table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m smidgen.bias_table",
                                     description="Tables of the bias benches from signoff sim runs, as reStructuredText.")
    parser.add_argument("dc", help="spec folder of a signoff sim run of bias_dc")
    parser.add_argument("startup", help="spec folder of a signoff sim run of bias_startup")
    parser.add_argument("--out", required=True, help="file to write")
    parser.add_argument("--source", required=True, help="the run that made the tables, named in the file")
    args = parser.parse_args(argv)
    try:
        text = "\n\n".join([
            f"Made by ``python -m smidgen.bias_table`` from {args.source}, on the schematic. The first table is "
            "bias_dc at each corner and supply end, the second bias_startup at each corner, temperature and supply end.",
            dc_table(args.dc),
            startup_table(args.startup),
        ])
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
