from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
LINEARITY_COLUMNS = ("time", "ramp", "fout", "v_lo", "vsn", "input_node", "supply", "input", "output", "trip")
RESET_COLUMNS = ("time", "ramp", "fout", "supply", "v_lo")
HAND_COLUMNS = ("time", "ramp", "fout", "output")

VDD = 1.8
V_LO = 0.8
VSN = 0.25
NODE = 1.1                      # V, v(iin) held by the mirror's loop
CURRENTS = tuple(100e-12 * 100 ** (index / 4) for index in range(5))
CAPACITANCE = 1.25e-12          # F, C_int
SWING = 0.4                     # V, reset level above V_lo
START = 0.04                    # V, first ramp level above V_lo, as in the benches
DELAY = 0.5e-6                  # s, from the comparator's output to fout
HELD = 1.5e-6                   # s, width of the fout pulse
EDGE = 5e-9                     # s, half the rise or fall time of fout
TAIL = 2e-6                     # s, run after the last reset

RESET_SUPPLIES = (1.62, 1.8, 1.98)
RESET_CURRENT = 1e-9
RESET_CAPACITANCE = 1e-12
FIRST_TOP = 1.25                # V, ramp after the first reset, from a full reservoir


def write(folder, name, columns, rows, cut=0):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in columns)]
    lines += [" " + "  ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    (HERE / folder).mkdir(exist_ok=True)
    (HERE / folder / name).write_text(text[:len(text) - cut])


def at(points, moment):
    """Value of a piecewise-linear signal, given as (time, value) breakpoints."""
    for time, value in points:
        if time == moment:
            return value
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start < moment < stop:
            return low + (high - low) * (moment - start) / (stop - start)
    raise ValueError(f"{moment:g} s lies outside the breakpoints")


def sawtooth(current, tops, capacitance=CAPACITANCE, start=START, supply=VDD, release=0.0, tail=TAIL, cut=None,
             offset=0.0, response=0.0, lag=0.0):
    """Rows of time, ramp, fout and the comparator's output, sampled at every breakpoint.

    The ramp falls at current / capacitance from start above V_lo. The comparator's output rises
    through a fifth of the supply response after the ramp crosses V_lo + offset, and fout rises DELAY
    later. The ramp is reset to the next of tops lag after fout's rise, which releases the
    comparator, and fout falls HELD after its rise. The ramp leaves its top release after fout's
    fall. With cut, the run ends cut after the last rise of fout.
    """
    slope = current / capacitance
    ramp = [(0.0, V_LO + start)]
    fout = [(0.0, 0.0)]
    trip = [(0.0, 0.0)]
    level, begin = V_LO + start, 0.0
    rises = []
    for top in tops:
        tripped = begin + (level - V_LO - offset) / slope + response
        rise = tripped + DELAY
        reset = rise + lag
        fall = rise + HELD
        rises.append(rise)
        ramp += [(reset - EDGE, level - slope * (reset - EDGE - begin)), (reset + EDGE, top), (fall + release, top)]
        fout += [(rise - EDGE, 0.0), (rise + EDGE, supply), (fall - EDGE, supply), (fall + EDGE, 0.0)]
        trip += [(tripped - 0.4 * EDGE, 0.0), (tripped + 1.6 * EDGE, supply), (reset + EDGE, supply), (reset + 3 * EDGE, 0.0)]
        level, begin = top, fall + release
    end = begin + tail
    ramp.append((end, level - slope * tail))
    fout.append((end, 0.0))
    trip.append((end, 0.0))

    stop = end if cut is None else rises[-1] + cut
    times = sorted({moment for moment, _ in ramp + fout + trip if moment < stop} | {stop})
    return [(moment, at(ramp, moment), at(fout, moment), at(trip, moment)) for moment in times]


def bottom(current, capacitance):
    """Lowest ramp level, the sample just before fout rises."""
    return V_LO - current / capacitance * (DELAY - EDGE)


# HAND CALCULATION
def hand_sawtooth():
    """1 nA into 1 pF, reset from 0.9 V to 1.1 V at a fout pulse of 1 us every 200 us."""
    starts = [0.0] + [200e-6 * pulse + 1e-9 for pulse in (1, 2, 3)]
    edges = [(200e-6 * pulse + shift, fout) for pulse in (1, 2, 3)
             for shift, fout in ((-1e-9, 0.0), (1e-9, VDD), (1e-6 - 1e-9, VDD), (1e-6 + 1e-9, 0.0))]
    rows = []
    for moment, fout in [(0.0, 0.0)] + edges + [(800e-6, 0.0)]:
        start = max(begin for begin in starts if begin <= moment)
        rows.append([moment, 1.1 - 1e3 * (moment - start), fout, 1e-9])
    return rows


# FE_LINEARITY
def point(current, pulses, start=START, ratio=1.0, tail=TAIL, offset=0.0, response=0.0, lag=0.0):
    """Rows of one point of the sweep, the ramp discharged by the mirror's output of ratio times current."""
    output = ratio * current
    waves = sawtooth(output, [V_LO + SWING] * pulses, start=start, tail=tail, offset=offset, response=response, lag=lag)
    return [[time, ramp, fout, V_LO, VSN, NODE, VDD, current, output, trip] for time, ramp, fout, trip in waves]


def sweep(folder, currents=CURRENTS, indices=None, offsets=None, response=0.0, lag=0.0):
    """One period is counted at the first point and two at every other, and the first pulse starts the count.

    offsets are the comparator's trip levels over V_lo, one for each point, and 0 V without them.
    """
    for index, current in enumerate(currents):
        if indices is None or index in indices:
            offset = offsets[index] if offsets else 0.0
            rows = point(current, 2 if index == 0 else 3, offset=offset, response=response, lag=lag)
            write(folder, f"fe_linearity_{index}.txt", LINEARITY_COLUMNS, rows)


def first_point(folder, rows, cut=0, columns=LINEARITY_COLUMNS):
    write(folder, "fe_linearity_0.txt", columns, rows, cut)


# FE_RESET
def reset_run(supply, swing, cut=None):
    """Rows of one supply, the second reset lifting the ramp by swing from its lowest level."""
    tops = [FIRST_TOP, bottom(RESET_CURRENT, RESET_CAPACITANCE) + swing]

    # Every reset holds the ramp 100 ns past fout's fall, so that the top is a sample inside the
    # settling window whichever way the fall's crossing rounds.
    waves = sawtooth(RESET_CURRENT, tops, capacitance=RESET_CAPACITANCE, supply=supply, release=100e-9,
                     tail=5e-6, cut=cut)
    return [[time, ramp, fout, supply, V_LO] for time, ramp, fout, _ in waves]


def reset_runs(folder, swings, cut=None):
    for index, (supply, swing) in enumerate(zip(RESET_SUPPLIES, swings)):
        write(folder, f"fe_reset_{index}.txt", RESET_COLUMNS, reset_run(supply, swing, cut if index == 2 else None))


def main():
    # HAND CALCULATION
    write("hand", "ramp.txt", HAND_COLUMNS, [[50e-6 * step, 1.2 - 50e-3 * step, 0.0, 1e-9] for step in range(9)])
    write("hand", "sawtooth.txt", HAND_COLUMNS, hand_sawtooth())

    # SWEEPS
    sweep("linearity_sweep")
    sweep("linearity_from_316p", CURRENTS[1:])
    sweep("linearity_gap", indices=(0, 1, 3, 4))

    # TRIP LEVEL
    # In the hand case the comparator's output rises 0.25 us after the ramp crosses 3 mV over V_lo.
    # The others trip at once, 6 mV above and below V_lo, and in the last two the comparator at
    # 10 nA trips 3.92 mV and 4.08 mV above the level found at 100 pA, so that the ramp reaches
    # that level 10 ns before and after fout's rise. The reset there follows fout by 50 ns, so the
    # ramp is still falling.
    sweep("linearity_trip_hand", offsets=(3e-3,) * 5, response=0.25e-6)
    sweep("linearity_trip_above", offsets=(6e-3,) * 5)
    sweep("linearity_trip_below", offsets=(-6e-3,) * 5)
    sweep("linearity_trip_just_before", offsets=(-2e-3,) * 4 + (1.92e-3,), lag=50e-9)
    sweep("linearity_trip_just_after", offsets=(-2e-3,) * 4 + (2.08e-3,), lag=50e-9)

    # FIRST POINTS
    # Point 0 fails before the others are read, so these cases hold only their first file.
    first_point("linearity_start_just_inside", point(CURRENTS[0], 2, start=0.0499))
    first_point("linearity_start_just_outside", point(CURRENTS[0], 2, start=0.0501))
    first_point("linearity_ratio_low", point(CURRENTS[0], 2, ratio=0.499))
    first_point("linearity_ratio_high", point(CURRENTS[0], 2, ratio=2.001))
    first_point("linearity_no_pulse", point(CURRENTS[0], 0, tail=1e-3))
    first_point("linearity_one_pulse", point(CURRENTS[0], 1))
    below = point(CURRENTS[0], 2)
    below[3][5] = VSN - 1e-3
    first_point("linearity_iin_below_vsn", below)
    for name, move in (("linearity_v_lo_just_steady", 4.9e-3), ("linearity_v_lo_moved", 5.1e-3)):
        moved = point(CURRENTS[0], 2)
        moved[-2][3] = V_LO + move
        first_point(name, moved)
    tripped = point(CURRENTS[0], 2)
    tripped[0][2] = VDD
    first_point("linearity_tripped_at_start", tripped)

    # GARBLED FILES
    garbled = [[f"{value:.10e}" for value in row] for row in point(CURRENTS[0], 2)]
    garbled[4][1] = garbled[4][1].replace("e+00", "e+0O")
    first_point("linearity_garbled", garbled)
    first_point("linearity_missing_column", [row[:4] + row[5:] for row in point(CURRENTS[0], 2)],
                columns=LINEARITY_COLUMNS[:4] + LINEARITY_COLUMNS[5:])
    first_point("linearity_truncated", point(CURRENTS[0], 2), cut=25)
    trip = LINEARITY_COLUMNS.index("trip")
    first_point("linearity_missing_trip", [row[:trip] + row[trip + 1:] for row in point(CURRENTS[0], 2)],
                columns=LINEARITY_COLUMNS[:trip] + LINEARITY_COLUMNS[trip + 1:])
    never = point(CURRENTS[0], 2)
    for row in never:
        row[trip] = 0.0
    first_point("linearity_never_trips", never)

    # The comparator's output stalls just above and just below a fifth of the supply.
    for name, peak in (("linearity_trip_stalls_above", 0.21), ("linearity_trip_stalls_below", 0.19)):
        stalled = point(CURRENTS[0], 2)
        for row in stalled:
            row[trip] = min(row[trip], peak * VDD)
        first_point(name, stalled)

    # FE_RESET
    # The run at 1.98 V of reset_one_pulse ends during its second pulse.
    reset_runs("reset_low_larger", (0.404, 0.400, 0.398))
    reset_runs("reset_high_larger", (0.399, 0.400, 0.406))
    reset_runs("reset_one_pulse", (0.400, 0.400, 0.400), cut=HELD / 2)
    reset_runs("reset_v_lo_moved", (0.400, 0.400, 0.400))
    moved = reset_run(RESET_SUPPLIES[0], 0.400)
    moved[-1][4] = V_LO + 5.1e-3
    write("reset_v_lo_moved", "fe_reset_0.txt", RESET_COLUMNS, moved)


if __name__ == "__main__":
    main()
