"""Writes the synthetic runs of fe_startup and fe_static in this folder: python3 generate.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
STARTUP_COLUMNS = ("time", "ramp", "fout", "supply", "v_lo", "v_hi", "vsn", "rst", "input_node", "input")
STATIC_COLUMNS = ("time", "supply", "idd", "input", "ramp", "v_lo", "comparator", "trip", "rst", "extractor", "shift",
                  "followers", "reference", "buffer", "comparator_branch", "delay", "logic")

VDD = 1.8
REACHED = 1.62                  # V
V_LO = 0.8
V_HI = 1.25
VSN = 0.25
NODE = 1.0                      # V, v(iin) held by the mirror's loop
SWING = 0.37                    # V
HELD = 0.2e-6                   # s, width of a pulse of fout
EDGE = 10e-9                    # s, rise and fall of fout
FAST = 1e-6                     # s, supply ramps
SLOW = 1e-3
PERIOD = 40e-6                  # s, at 10 nA
PARKED = 0.95                   # V, ramp with no input


def write(name, columns, rows, cut=0, folder=None):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in columns)]
    lines += [" " + "  ".join(value if isinstance(value, str) else f"{value:.12e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    path = HERE / folder if folder else HERE
    path.mkdir(exist_ok=True)
    (path / name).write_text(text[:len(text) - cut])


def at(points, moment):
    """Value of a piecewise-linear signal, given as (time, value) breakpoints, held after the last."""
    if moment >= points[-1][0]:
        return points[-1][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= moment <= stop:
            return low if stop == start else low + (high - low) * (moment - start) / (stop - start)
    raise ValueError(f"{moment:g} s lies before the breakpoints")


# FE_STARTUP
def startup(rises, ramp=FAST, current=10e-9, end=None, final=VDD, start_supply=0.0, stuck=False, parked=None,
            drift=0.0, rst_dip=None, v_hi=V_HI, node=NODE, supply_step=None, input_error=0.0):
    """Rows of one power-up: the supply ramps from start_supply to final in ramp, and fout pulses at rises.

    After each pulse the ramp starts SWING above V_lo and falls to V_lo at the next rise. With
    parked, the ramp rests at that level after the last pulse and falls by drift until the end.
    With stuck, the last pulse never ends. rst_dip is (time, level) of a dip of the reset's gate
    that lasts 1 us. supply_step is (time, volts) added to the supply from that time on.
    """
    end = end if end is not None else rises[-1] + PERIOD / 2
    supply = [(0.0, start_supply), (ramp, final), (end, final)]
    if supply_step:
        moment, volts = supply_step
        supply = [(0.0, start_supply), (ramp, final), (moment, final), (moment + EDGE, final + volts), (end, final + volts)]

    # fout and the reset's gate, as fractions of the supply
    high = [(0.0, 0.0)]
    for index, rise in enumerate(rises):
        high += [(rise, 0.0), (rise + EDGE, 1.0)]
        if not (stuck and index == len(rises) - 1):
            high += [(rise + HELD, 1.0), (rise + HELD + EDGE, 0.0)]
    high.append((end, high[-1][1]))

    # RAMP
    ramp_points = [(0.0, parked if parked is not None else V_LO + SWING)]
    for rise in rises:
        ramp_points += [(rise, V_LO), (rise + HELD + EDGE, V_LO + SWING)]
    if parked is not None:
        settle = rises[-1] + HELD + 2 * EDGE if rises else 0.0
        if rises:
            ramp_points.append((settle, parked))
        ramp_points += [(settle + (end - settle) / 2, parked), (end, parked - drift)]
    else:
        tail = max(V_LO + SWING * (1 - (end - rises[-1] - HELD) / PERIOD), V_LO - 0.05) if rises else V_LO + SWING
        ramp_points.append((end, tail))

    moments = sorted({moment for points in (supply, high, ramp_points) for moment, _ in points if 0.0 <= moment <= end})
    if rst_dip:
        dip, low = rst_dip
        moments = sorted(set(moments) | {dip, dip + 0.5e-6, dip + 1e-6})
    rows = []
    for moment in moments:
        level_supply = at(supply, moment)
        fraction = at(high, moment)
        rst = level_supply * (1 - fraction)
        if rst_dip and moment == rst_dip[0] + 0.5e-6:
            rst = rst_dip[1] * level_supply
        rows.append((moment, at(ramp_points, moment), level_supply * fraction, level_supply, V_LO, v_hi, VSN, rst,
                     node, current * (1 + input_error)))
    return rows


def train(first, count, period=PERIOD):
    return [first + index * period for index in range(count)]


def startup_cases():
    start = FAST * REACHED / VDD            # the supply reaches 1.62 V
    chatter = [8e-6, 10e-6, 12e-6]
    cases = {
        # The steady pulses begin just inside and just past two periods, and a pulse before them
        # that is spaced within 10 % of the period joins them while one outside does not.
        "steady_inside": startup(chatter + train(start + 1.95 * PERIOD, 4)),
        "steady_outside": startup(chatter + train(start + 2.05 * PERIOD, 4)),
        "steady_joins": startup([start + 2.05 * PERIOD - 0.91 * PERIOD] + train(start + 2.05 * PERIOD, 3)),
        "steady_not_joined": startup([start + 2.05 * PERIOD - 0.89 * PERIOD] + train(start + 2.05 * PERIOD, 3)),
        "hand": startup(chatter + train(start + 1.5 * PERIOD, 3)),
        # The run ends 1.45 and 1.55 periods after the last pulse.
        "ends_inside": startup(train(start + PERIOD, 3), end=start + 3 * PERIOD + 1.45 * PERIOD),
        "ends_outside": startup(train(start + PERIOD, 3), end=start + 3 * PERIOD + 1.55 * PERIOD),
        "stuck": startup(train(start + PERIOD, 3), stuck=True),
        "no_pulse": startup([], end=5 * PERIOD),
        "one_pulse": startup([start + PERIOD], end=3 * PERIOD),
        "slow_before": startup(train(0.5e-3, 16), ramp=SLOW),
        # Supply and input
        "ramp_just_long": startup(chatter + train(start + PERIOD, 3), ramp=1.04e-6),
        "ramp_too_long": startup(chatter + train(start + PERIOD, 3), ramp=1.06e-6),
        "supply_from_high": startup(train(start + PERIOD, 3), start_supply=0.011),
        "supply_low": startup(train(start + PERIOD, 3), final=1.6),
        "supply_at_1v62": startup(train(FAST + 1.9 * PERIOD, 3), final=REACHED),
        "supply_moves": startup(train(start + PERIOD, 3), supply_step=(start + 2.5 * PERIOD, -0.01)),
        "input_off": startup(train(start + PERIOD, 3), input_error=0.002),
        "v_hi_just_real": startup(train(start + PERIOD, 3), v_hi=4.9),
        "v_hi_unreal": startup(train(start + PERIOD, 3), v_hi=5.1),
        "iin_below_vsn": startup(train(start + PERIOD, 3), node=0.2),
    }

    # NO INPUT
    # The converter pulses at power-up and then rests with the reset released.
    zero = dict(current=0.0, end=2e-3)
    cases.update({
        "parked": startup(chatter, parked=PARKED, **zero),
        "parked_drift_inside": startup(chatter, parked=PARKED, drift=0.009, **zero),
        "parked_drift_outside": startup(chatter, parked=PARKED, drift=0.011, **zero),
        "parked_above_inside": startup(chatter, parked=V_LO + 0.0011, **zero),
        "parked_above_outside": startup(chatter, parked=V_LO + 0.0009, **zero),
        "parked_reset_inside": startup(chatter, parked=PARKED, rst_dip=(1.5e-3, 0.91), **zero),
        "parked_reset_outside": startup(chatter, parked=PARKED, rst_dip=(1.5e-3, 0.89), **zero),
        "zero_pulsing": startup(train(start + PERIOD, 49), **zero),
        "zero_held": startup(chatter, stuck=True, **zero),
        "zero_input_off": startup(chatter, parked=PARKED, current=2e-15, end=2e-3),
    })
    for name, rows in cases.items():
        write(f"startup_{name}.txt", STARTUP_COLUMNS, rows)

    # A WHOLE RUN
    # The six files of one process, in the bench's order, and the same with one missing.
    slow_start = SLOW * REACHED / VDD
    runs = [startup(chatter, parked=PARKED, current=0.0, end=FAST + 2e-3),
            startup(chatter + train(start + 1.2 * 100 * PERIOD, 3, 100 * PERIOD), current=100e-12),
            startup(chatter + train(start + 1.7 * PERIOD, 4)),
            startup([0.5e-3, 0.6e-3], parked=PARKED, ramp=SLOW, current=0.0, end=SLOW + 2e-3),
            startup(train(slow_start + 0.5 * 100 * PERIOD, 3, 100 * PERIOD), ramp=SLOW, current=100e-12),
            startup(train(slow_start - 3.5 * PERIOD, 8), ramp=SLOW)]
    for folder, skip in (("startup_run", None), ("startup_run_missing", 4)):
        for index, rows in enumerate(runs):
            if index != skip:
                write(f"fe_startup_{index}.txt", STARTUP_COLUMNS, rows, folder=folder)
    return cases


# FE_STATIC
BRANCH_SHARES = (0.25e-6, 0.31e-6, 0.07e-6, 1.03e-6, 0.25e-6, 0.25e-6, 0.10e-6, 0.0)   # A, reference takes the rest


def static(current=0.0, end=200e-6, step=5e-6, missing=0.0, trip=None, ramp_slope=0.0, input_value=None, bumps=()):
    """Rows of one idle run: 2 uA until 150 us and 3 uA after, so that the second half averages 2.5 uA.

    missing is the share of the supply current that no branch carries. With trip = (start, stop)
    the comparator is tripped from start to stop. The ramp starts at V_hi and moves at ramp_slope in V/s.
    bumps are (time, volts) at which the comparator's output rises for one sample but stays released.
    """
    rows = []
    count = round(end / step)
    for index in range(count + 1):
        moment = index * step
        idd = 2e-6 if moment < 150e-6 else 3e-6
        if abs(moment - 150e-6) < step / 2:
            idd = 2.5e-6                  # the step is linear between its two neighbours
        branches = list(BRANCH_SHARES)
        branches[3] = idd * (1 - missing) - (sum(branches) - branches[3])
        tripped = 1.0 if trip is not None and trip[0] <= moment <= trip[1] else 0.0
        tripped = max([tripped] + [volts for time, volts in bumps if abs(moment - time) < step / 2])
        rows.append((moment, VDD, idd, current if input_value is None else input_value, V_HI + ramp_slope * moment,
                     V_LO, VDD - tripped, tripped, VDD, *branches))
    return rows


def static_cases():
    pairs = {
        "static_run": (static(), static(1e-12)),
        "static_branch_inside": (static(missing=0.009), static(1e-12)),
        "static_branch_outside": (static(missing=0.011), static(1e-12)),
        "static_branch_twice": (static(missing=-0.011), static(1e-12)),
        # The comparator's output moves while it stays released: the largest bump first and last
        "static_bump_first": (static(bumps=((120e-6, 0.3), (180e-6, 0.1))), static(1e-12)),
        "static_bump_last": (static(bumps=((120e-6, 0.1), (180e-6, 0.3))), static(1e-12)),
        # The comparator tripped before the averaged half and within it
        "static_tripped_before": (static(trip=(40e-6, 60e-6)), static(1e-12)),
        "static_tripped": (static(trip=(180e-6, 200e-6)), static(1e-12)),
        "static_short": (static(end=150e-6), static(1e-12)),
        "static_input_nonzero": (static(input_value=2e-15), static(1e-12)),
        "static_input_inside": (static(), static(1e-12, input_value=0.995e-12)),
        "static_input_outside": (static(), static(1e-12, input_value=0.985e-12)),
        # Finding 6 of the design review: 100 fA and 1 pA discharging the ramp and 100 fA charging it
        # leave the converter idle over the run.
        "static_discharge_100f": (static(ramp_slope=-0.1), static(1e-12)),
        "static_discharge_1p": (static(ramp_slope=-1.0), static(1e-12)),
        "static_charge_100f": (static(ramp_slope=0.1), static(1e-12)),
    }
    for folder, runs in pairs.items():
        for index, rows in enumerate(runs):
            write(f"fe_static_{index}.txt", STATIC_COLUMNS, rows, folder=folder)

    # Garbled and cut files
    rows = static()
    rows[30] = rows[30][:5] + ("nan?",) + rows[30][6:]
    write("fe_static_0.txt", STATIC_COLUMNS, rows, folder="static_garbled")
    write("fe_static_1.txt", STATIC_COLUMNS, static(1e-12), folder="static_garbled")
    write("fe_static_0.txt", STATIC_COLUMNS, static(), folder="static_cut", cut=20)
    write("fe_static_1.txt", STATIC_COLUMNS, static(1e-12), folder="static_cut")
    write("fe_static_0.txt", STATIC_COLUMNS, static(), folder="static_missing")


if __name__ == "__main__":
    startup_cases()
    static_cases()
    rows = startup(train(FAST * REACHED / VDD + 40e-6, 3))
    rows[5] = rows[5][:2] + ("x",) + rows[5][3:]
    write("startup_garbled.txt", STARTUP_COLUMNS, rows)
    write("startup_missing_column.txt", STARTUP_COLUMNS[:-1], [row[:-1] for row in startup(train(40e-6, 3))])
