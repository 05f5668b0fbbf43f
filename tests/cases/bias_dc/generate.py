from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
COLUMNS = ("temperature", "v_lo", "v_hi", "vsn", "extractor", "supply_current", "supply", "load")

TEMPS = [-40 + 5 * step for step in range(26)]     # .dc temp -40 85 5
ROOM = 27
LOAD = 20e-9


def write(name, rows, columns=COLUMNS, cut=0):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in columns)]
    lines += [" " + "  ".join(value if isinstance(value, str) else f"{value:.10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text[:len(text) - cut])


def linear(at_room, slope):
    return lambda temp: at_room + slope * (temp - ROOM)


def drifting(at_room, percent):
    """Linear in temperature, with a spread over -40 C to 85 C of percent of its value at 27 C."""
    return linear(at_room, at_room * percent / 100 / 125)


def sweep(load=0.0, temps=TEMPS, v_lo=drifting(0.80, 0.5), v_hi=drifting(1.25, 0.8), vsn=linear(0.30, 0.2e-3),
          shift=lambda temp: 1e-3, extractor=linear(10e-9, 0.04e-9), current=linear(2e-6, 4e-9), extra=10e-9,
          supply=1.8):
    """Rows of one sweep. Under load VSN moves by shift and the supply current by extra."""
    if load == 0:
        shift, extra = (lambda temp: 0.0), 0.0
    return [[temp, v_lo(temp), v_hi(temp), vsn(temp) + shift(temp), extractor(temp), current(temp) + extra, supply,
             load] for temp in temps]


def pair(name, **model):
    write(f"{name}.txt", sweep(**model))
    write(f"{name}_load.txt", sweep(LOAD, **model))


def changed(rows, temp, column, value):
    """rows with one value replaced at temp."""
    index = COLUMNS.index(column)
    return [row[:index] + [value] + row[index + 1:] if row[0] == temp else row for row in rows]


def main():
    # HAND CASE
    # V_lo bends, so its value at 27 C comes from the points at 25 C and 30 C alone.
    pair("hand", v_lo=lambda temp: 0.80 + 2e-6 * (temp - ROOM) ** 2, v_hi=linear(1.25, 80e-6))

    # WORST, LEAST AND GREATEST
    # Lowest VSN unloaded at -40 C, highest loaded at 85 C, larger drift on V_lo
    pair("rising", v_lo=drifting(0.80, 1.5), v_hi=drifting(1.25, 0.8), vsn=linear(0.30, 0.2e-3),
         shift=lambda temp: 0.5e-3 + 1e-5 * (temp + 40), extractor=linear(10e-9, 0.04e-9),
         current=linear(2e-6, 4e-9), extra=10e-9)
    # Lowest VSN loaded at 85 C, highest unloaded at -40 C, larger drift on V_hi
    pair("falling", v_lo=drifting(0.80, -0.5), v_hi=drifting(1.25, -1.2), vsn=linear(0.30, -0.2e-3),
         shift=lambda temp: -1.75e-3 + 1e-5 * (temp + 40), extractor=linear(10e-9, -0.04e-9),
         current=linear(2e-6, -4e-9), extra=-10e-9)

    # DRIFT LIMIT
    pair("drift_just_over", v_hi=drifting(1.25, 2.01))
    pair("drift_just_inside", v_hi=drifting(1.25, 1.99))

    # FILES THAT MUST FAIL
    nominal = sweep()
    write("empty.txt", [])
    garbled = [[f"{value:.10e}" for value in row] for row in nominal]
    garbled[7][3] = "2.9#60000000e-01"
    write("garbled.txt", garbled)
    write("truncated.txt", nominal, cut=30)
    write("missing_column.txt", [row[:3] + row[4:] for row in nominal], COLUMNS[:3] + COLUMNS[4:])
    write("temp_gap.txt", [row for row in nominal if row[0] != 30])
    write("temp_short.txt", [row for row in nominal if row[0] != 85])
    write("temp_repeated.txt", nominal[:10] + nominal[9:])
    write("extra_point_load.txt", sorted(sweep(LOAD) + sweep(LOAD, temps=[ROOM])))
    write("load_changes_load.txt", changed(sweep(LOAD), 60, "load", 10e-9))
    write("supply_changes.txt", changed(nominal, 60, "supply", 1.79))
    write("other_supply_load.txt", sweep(LOAD, supply=1.62))
    write("references_swapped.txt", [[row[0], row[2], row[1], *row[3:]] for row in nominal])
    write("vsn_false_solution.txt", changed(nominal, 85, "vsn", 2.3e4))
    write("v_lo_collapsed.txt", changed(nominal, -40, "v_lo", 0.0))
    write("extractor_dead.txt", changed(nominal, -40, "extractor", 0.0))
    write("idd_negative.txt", [row[:5] + [-row[5]] + row[6:] for row in nominal])


if __name__ == "__main__":
    main()
