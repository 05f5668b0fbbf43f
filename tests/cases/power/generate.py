"""Writes the synthetic runs of fe_startup, fe_startup_mc and fe_static in this folder: python3 generate.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
STARTUP_COLUMNS = ("time", "ramp", "fout", "supply", "v_lo", "v_hi", "vsn", "rst", "trip", "input_node", "input",
                   "sensor")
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
CHARGE = 0.4e-12                # C, of one pulse at 10 nA
PARKED = 0.95                   # V, ramp with no input
END_LEVEL = 1e-3                # V, below its end at which the supply counts as having reached it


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


def charge(points, start, stop):
    """Exact integral of a piecewise-linear signal from start to stop."""
    moments = [start] + [moment for moment, _ in points if start < moment < stop] + [stop]
    return sum((later - earlier) * (at(points, earlier) + at(points, later)) / 2
               for earlier, later in zip(moments, moments[1:]))


def charged_train(first, charges, current, extra):
    """Rises of fout from first on, each spacing holding the next of charges from the sensor."""
    sensor = [(moment, current + level) for moment, level in extra]
    rises = [first]
    for wanted in charges:
        low, high = rises[-1], rises[-1] + 1e-3
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if charge(sensor, rises[-1], middle) < wanted else (low, middle)
        rises.append((low + high) / 2)
    return rises


# FE_STARTUP
def startup(rises, ramp=FAST, current=10e-9, end=None, final=VDD, start_supply=0.0, stuck=False, parked=None,
            drift=0.0, rst_dip=None, trip_bumps=(), lone_trip=None, v_hi=V_HI, node=NODE, supply_step=None,
            input_error=0.0, extra=((0.0, 0.0),)):
    """Rows of one power-up: the supply ramps from start_supply to final in ramp, and fout pulses at rises.

    After each pulse the ramp starts SWING above V_lo and falls to V_lo at the next rise. With
    parked, the ramp rests at that level after the last pulse and falls by drift until the end.
    With stuck, the last pulse never ends. The comparator trips just before each rise of fout and
    is released half way through the pulse. rst_dip is (time, level) of a dip of the reset's gate
    and trip_bumps are (time, level) of bumps of the comparator's output, in parts of the supply,
    each lasting 1 us with its level on the one sample in the middle. lone_trip is (start, stop) of
    a trip of the comparator that fout never shows. supply_step is (time, volts) added to the
    supply from that time on. The sensor's column is the input plus extra, the breakpoints
    (time, A) of the current of its junction and capacitance.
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

    # COMPARATOR
    tripped = [(0.0, 0.0)]
    for rise in rises:
        tripped += [(rise - 2 * EDGE, 0.0), (rise - EDGE, 1.0), (rise + HELD / 2, 1.0), (rise + HELD / 2 + EDGE, 0.0)]
    if lone_trip:
        tripped += [(lone_trip[0] - EDGE, 0.0), (lone_trip[0], 1.0), (lone_trip[1], 1.0), (lone_trip[1] + EDGE, 0.0)]
        tripped.sort()
    tripped.append((end, 0.0))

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

    moments = {moment for points in (supply, high, ramp_points, tripped, extra) for moment, _ in points}
    for bump in (rst_dip, *trip_bumps):
        if bump:
            moments |= {bump[0], bump[0] + 0.5e-6, bump[0] + 1e-6}
    moments = {moment for moment in moments if 0.0 <= moment <= end}
    rows = []
    for moment in sorted(moments):
        level_supply = at(supply, moment)
        fraction = at(high, moment)
        rst = level_supply * (1 - fraction)
        if rst_dip and moment == rst_dip[0] + 0.5e-6:
            rst = rst_dip[1] * level_supply
        trip = level_supply * at(tripped, moment)
        for bump, level in trip_bumps:
            if moment == bump + 0.5e-6:
                trip = level * level_supply
        photocurrent = current * (1 + input_error)
        rows.append((moment, at(ramp_points, moment), level_supply * fraction, level_supply, V_LO, v_hi, VSN, rst,
                     trip, node, photocurrent, photocurrent + at(extra, moment)))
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
        # The run ends 0.9 us and 1.1 us after the rise of a pulse that has not ended.
        "cut_inside": startup(train(start + PERIOD, 4), stuck=True, end=start + 4 * PERIOD + 0.9e-6),
        "cut_outside": startup(train(start + PERIOD, 4), stuck=True, end=start + 4 * PERIOD + 1.1e-6),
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

    # CHARGE PER PULSE
    # After the 1 ms ramp the sensor's 2 pF add 3.6 nA to the 10 nA until the supply stops, so the
    # spacing grows by about 26 % there while every spacing holds the same charge.
    ramp_current = [(0.0, 3.6e-9), (SLOW, 3.6e-9), (SLOW + EDGE, 0.0)]
    cases["sensor_step"] = startup(charged_train(0.51e-3, [CHARGE] * 20, 10e-9, ramp_current), ramp=SLOW,
                                   extra=ramp_current)

    # The sensor gives 12.5 nA until 90 us and 10 nA after. The first spacing of the steady
    # pulses holds 9 % and 11 % more or less charge than the others, while every spacing at
    # 12.5 nA lies more than 10 % from the period.
    step = [(0.0, 2.5e-9), (90e-6, 2.5e-9), (90e-6 + EDGE, 0.0)]
    for name, share in (("more_inside", 1.09), ("more_outside", 1.11), ("less_inside", 0.91), ("less_outside", 0.89)):
        rises = charged_train(start + 1.25 * PERIOD, [share * CHARGE] + [CHARGE] * 3, 10e-9, step)
        cases[f"charge_{name}"] = startup(chatter + rises, extra=step)

    # Start-up pulses spaced by the period that hold half the charge, at 5 nA until just after
    # the third rise
    rises = train(start + 0.25 * PERIOD, 5)
    half = [(0.0, -5e-9), (rises[2] + HELD, -5e-9), (rises[2] + HELD + EDGE, 0.0)]
    cases["chatter_same_spacing"] = startup(rises, extra=half)

    # From just after the first rise the sensor gives nothing or -10 nA, so the last two spacings
    # hold no charge or a negative one. In charge_middle_negative it gives -10 nA over most of
    # the first spacing only.
    rises = train(start + 0.9 * PERIOD, 4)
    cases["charge_last_zero"] = startup(rises, extra=[(0.0, 0.0), (rises[0] + HELD, 0.0),
                                                      (rises[0] + HELD + EDGE, -10e-9)])
    cases["charge_last_negative"] = startup(rises, extra=[(0.0, 0.0), (rises[0] + HELD, 0.0),
                                                          (rises[0] + HELD + EDGE, -20e-9)])
    rises = train(start + 0.5 * PERIOD, 5)
    cases["charge_middle_negative"] = startup(rises, extra=[(0.0, 0.0), (rises[0] + HELD, 0.0),
                                                            (rises[0] + HELD + EDGE, -20e-9), (60e-6, -20e-9),
                                                            (60e-6 + EDGE, 0.0)])

    # NO INPUT
    # The converter pulses at power-up and then rests with the reset and the comparator released.
    # The second half of these runs begins half way from the supply reaching its end to 2 ms.
    zero = dict(current=0.0, end=2e-3)
    reached = FAST * (VDD - END_LEVEL) / VDD
    middle = reached + (zero["end"] - reached) / 2
    cases.update({
        "parked": startup(chatter, parked=PARKED, **zero),
        "parked_below_v_lo": startup(chatter, parked=V_LO - 0.004, drift=0.005, **zero),
        "parked_reset_inside": startup(chatter, parked=PARKED, rst_dip=(1.5e-3, 0.91), **zero),
        "parked_reset_outside": startup(chatter, parked=PARKED, rst_dip=(1.5e-3, 0.89), **zero),
        "parked_trip_inside": startup(chatter, parked=PARKED, trip_bumps=((1.5e-3, 0.099),), **zero),
        "parked_trip_outside": startup(chatter, parked=PARKED, trip_bumps=((1.5e-3, 0.101),), **zero),
        "parked_trip_outside_first": startup(chatter, parked=PARKED, trip_bumps=((1.2e-3, 0.101), (1.8e-3, 0.05)),
                                             **zero),
        "parked_trip_outside_last": startup(chatter, parked=PARKED, trip_bumps=((1.2e-3, 0.05), (1.8e-3, 0.101)),
                                            **zero),
        "parked_trip_before_middle": startup(chatter, parked=PARKED, lone_trip=(middle - 2e-6, middle - 1e-6), **zero),
        "parked_trip_after_middle": startup(chatter, parked=PARKED, lone_trip=(middle + 1e-6, middle + 2e-6), **zero),
        "zero_pulsing": startup(train(start + PERIOD, 49), **zero),
        "zero_held": startup(chatter, stuck=True, **zero),
        "zero_input_off": startup(chatter, parked=PARKED, current=5.5e-15, end=2e-3),
        "zero_input_inside": startup(chatter, parked=PARKED, current=4.5e-15, end=2e-3),
    })

    # DRAINING
    # One pulse late in the run with no charge from the sensor, and two with the sensor giving
    # just more and just less than PULSE_CHARGE (0.3 pC) from 1.05 ms to 1.95 ms. The reset's
    # gate and the comparator sit just inside and just past their limits at the last sample.
    # In draining_never_falls fout stays high while the reset's gate reads released at the last
    # sample, which no real run shows, so that the check of the pulse's end is seen alone.
    end = zero["end"]
    cases.update({
        "draining_one": startup(chatter + [1.5e-3], parked=PARKED, **zero),
        "draining_never_ends": startup(chatter + [1.5e-3], parked=PARKED, stuck=True, **zero),
        "draining_never_falls": startup(chatter + [1.5e-3], parked=PARKED, stuck=True, rst_dip=(end - 0.5e-6, 0.95),
                                        **zero),
        "draining_reset_inside": startup(chatter + [1.5e-3], parked=PARKED, rst_dip=(end - 0.5e-6, 0.91), **zero),
        "draining_reset_outside": startup(chatter + [1.5e-3], parked=PARKED, rst_dip=(end - 0.5e-6, 0.89), **zero),
        "draining_trip_inside": startup(chatter + [1.5e-3], parked=PARKED, trip_bumps=((end - 0.5e-6, 0.099),),
                                        **zero),
        "draining_trip_outside": startup(chatter + [1.5e-3], parked=PARKED, trip_bumps=((end - 0.5e-6, 0.101),),
                                         **zero),
    })
    for name, late_charge in (("two_inside", 0.301e-12), ("two_outside", 0.299e-12)):
        level = late_charge / 0.9e-3
        drain = [(0.0, 0.0), (1.05e-3, 0.0), (1.05e-3 + EDGE, level), (1.95e-3, level), (1.95e-3 + EDGE, 0.0)]
        cases[f"draining_{name}"] = startup(chatter + [1.2e-3, 1.45e-3], parked=PARKED, extra=drain, **zero)
    for name, rows in cases.items():
        write(f"startup_{name}.txt", STARTUP_COLUMNS, rows)

    # Parked runs written without the comparator's output and without the sensor's current
    for column in ("trip", "sensor"):
        index = STARTUP_COLUMNS.index(column)
        write(f"startup_missing_{column}.txt", STARTUP_COLUMNS[:index] + STARTUP_COLUMNS[index + 1:],
              [row[:index] + row[index + 1:] for row in cases["parked"]])

    # A WHOLE RUN
    # The six files of one process, in the bench's order, and the same with one missing. After
    # the 1 ms ramp with no input the sensor's 2 pF drain as 3.6 nA x 10 us / (10 us + t), and
    # the converter pulses once more 1.1 ms after the ramp.
    slow_start = SLOW * REACHED / VDD
    drain = [(0.0, 3.6e-9)] + [(SLOW + after, 3.6e-9 * 10e-6 / (10e-6 + after))
                               for after in (0.0, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6,
                                             1e-3, 1.5e-3, 2e-3)]
    runs = [startup(chatter, parked=PARKED, current=0.0, end=FAST + 2e-3),
            startup(chatter + train(start + 1.2 * 100 * PERIOD, 3, 100 * PERIOD), current=100e-12),
            startup(chatter + train(start + 1.7 * PERIOD, 4)),
            startup([0.5e-3, 0.6e-3, SLOW + 1.1e-3], parked=PARKED, ramp=SLOW, current=0.0, end=SLOW + 2e-3,
                    extra=drain),
            startup(train(slow_start + 0.5 * 100 * PERIOD, 3, 100 * PERIOD), ramp=SLOW, current=100e-12),
            startup(train(slow_start - 3.5 * PERIOD, 8), ramp=SLOW)]
    for folder, skip in (("startup_run", None), ("startup_run_missing", 4)):
        for index, rows in enumerate(runs):
            if index != skip:
                write(f"fe_startup_{index}.txt", STARTUP_COLUMNS, rows, folder=folder)

    # The three files of fe_startup_mc for one mismatch sample, whose ramp parks 7 mV below V_lo
    # after the 1 us ramp, and the same with one missing.
    samples = [startup(chatter, parked=V_LO - 0.007, current=0.0, end=FAST + 2e-3),
               startup(chatter + train(start + 1.7 * PERIOD, 4)),
               startup([0.5e-3, 0.6e-3], parked=PARKED, ramp=SLOW, current=0.0, end=SLOW + 2e-3)]
    for folder, skip in (("startup_mc_run", None), ("startup_mc_run_missing", 1)):
        for index, rows in enumerate(samples):
            if index != skip:
                write(f"fe_startup_mc_{index}.txt", STARTUP_COLUMNS, rows, folder=folder)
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
        "static_input_nonzero": (static(input_value=5.5e-15), static(1e-12)),
        "static_input_none_inside": (static(input_value=4.5e-15), static(1e-12)),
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
    rows = startup(train(FAST * REACHED / VDD + 40e-6, 3))
    rows[7] = rows[7][:-1] + ("1.0e-08?",)
    write("startup_garbled_sensor.txt", STARTUP_COLUMNS, rows)
    index = STARTUP_COLUMNS.index("input")
    write("startup_missing_column.txt", STARTUP_COLUMNS[:index] + STARTUP_COLUMNS[index + 1:],
          [row[:index] + row[index + 1:] for row in startup(train(40e-6, 3))])
