from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
OP_COLUMNS = ("extractor", "v_lo", "v_hi", "vsn", "startup", "supply")
COLUMNS = ("time", "supply", "extractor", "v_lo", "v_hi", "vsn")

VDD = 1.8
OP = {"extractor": 12e-9, "v_lo": 0.80, "v_hi": 1.25, "vsn": 0.25, "startup": -1.5e-10, "supply": VDD}
FAST = 1e-6                     # s, ramp of the fast run
SLOW = 1e-3                     # s, ramp of the slow run

# Times are kept in ns, so that a settling time such as 1.99 ms is one exact sample.
STEPS_NS = [0, 250, 500, 750, 1000, 1500, 2000] + [50_000 * step for step in range(1, 51)]     # to 2.5 ms


def write(name, columns, rows, cut=0):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in columns)]
    lines += [" " + "  ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text[:len(text) - cut])


def write_op(name, **changes):
    write(name, OP_COLUMNS, [[(OP | changes)[column] for column in OP_COLUMNS]])


def ramp(rise, settled, final=None, leave=None, end_ns=2_500_000, supply=VDD):
    """Rows of one run. Every signal is out of band before settled (s), then at final times its op value.

    leave, a tuple of time in ns, signal and factor, moves one sample after settling out of the band.
    """
    final = {"extractor": 1.0, "v_lo": 1.0, "v_hi": 1.0, "vsn": 1.0} | (final or {})
    times = sorted({step for step in STEPS_NS if step <= end_ns} | {round(settled * 1e9)})
    rows = []
    for step in times:
        time = step / 1e9
        if time < settled:
            fraction = time / settled
            values = {"extractor": 0.5 * fraction * OP["extractor"], "v_lo": 0.8 * fraction * OP["v_lo"],
                      "v_hi": 0.8 * fraction * OP["v_hi"], "vsn": 0.8 * fraction * OP["vsn"]}
        else:
            values = {name: factor * OP[name] for name, factor in final.items()}
        if leave is not None and step == leave[0]:
            values[leave[1]] *= leave[2]
        rows.append([time, supply * min(time / rise, 1), values["extractor"], values["v_lo"], values["v_hi"],
                     values["vsn"]])
    return rows


def main():
    # OPERATING POINTS
    write_op("op.txt")
    write_op("op_dead.txt", extractor=-2.1e-17, v_lo=3.1e-6, v_hi=3.0e-6, startup=4.2e-6)
    write_op("op_dead_references.txt", extractor=4e-16, v_lo=0.0, v_hi=0.0, startup=4.2e-6)
    write("op_two_rows.txt", OP_COLUMNS, [[OP[column] for column in OP_COLUMNS]] * 2)

    # SETTLING
    write("fast.txt", COLUMNS, ramp(FAST, 50e-6))
    write("slow.txt", COLUMNS, ramp(SLOW, 1.2e-3))
    write("fast_just_late.txt", COLUMNS, ramp(FAST, 2.01e-3))
    write("slow_just_late.txt", COLUMNS, ramp(SLOW, 2.01e-3))
    write("slow_just_in_time.txt", COLUMNS, ramp(SLOW, 1.99e-3))
    write("extractor_just_outside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"extractor": 1.101}))
    write("extractor_just_inside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"extractor": 1.099}))
    write("v_lo_just_outside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"v_lo": 0.989}))
    write("v_lo_just_inside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"v_lo": 0.991}))
    write("left_and_returned.txt", COLUMNS, ramp(SLOW, 1.2e-3, leave=(1_800_000, "v_hi", 0.985)))
    write("vsn_just_outside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"vsn": 1.011}))
    write("vsn_just_inside.txt", COLUMNS, ramp(SLOW, 1.2e-3, {"vsn": 1.009}))

    # VSN rings 4 % either way from 1.2 ms to the end, as a shift generator without its capacitor did.
    ringing = ramp(SLOW, 1.2e-3)
    for number, row in enumerate(row for row in ringing if row[0] >= 1.2e-3):
        row[5] = OP["vsn"] * (1.04 if number % 2 else 0.96)
    write("vsn_ringing.txt", COLUMNS, ringing)
    write_op("op_vsn_dead.txt", vsn=0.0)

    # FILES THAT MUST FAIL
    write("empty.txt", COLUMNS, [])
    garbled = [[f"{value:.10e}" for value in row] for row in ramp(SLOW, 1.2e-3)]
    garbled[12][1] = garbled[12][1].replace("e-01", "e-0l")
    write("garbled.txt", COLUMNS, garbled)
    write("truncated.txt", COLUMNS, ramp(SLOW, 1.2e-3), cut=25)
    write("missing_column.txt", COLUMNS[:4] + COLUMNS[5:], [row[:4] + row[5:] for row in ramp(SLOW, 1.2e-3)])
    write("not_from_zero.txt", COLUMNS, [[row[0], VDD, *row[2:]] for row in ramp(SLOW, 1.2e-3)])
    write("short_run.txt", COLUMNS, ramp(SLOW, 1.2e-3, end_ns=2_000_000))
    repeated = ramp(SLOW, 1.2e-3)
    write("time_repeated.txt", COLUMNS, repeated[:20] + repeated[19:])
    write("supply_short.txt", COLUMNS, ramp(SLOW, 1.2e-3, supply=1.75))
    write("in_band_at_start.txt", COLUMNS, ramp(SLOW, 0.0))


if __name__ == "__main__":
    main()
