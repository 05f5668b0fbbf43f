import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."

CURRENTS = (10e-12, 100e-12, 1e-9, 10e-9)
SENSORS = (0.0, 50e-15, 2e-12)
COMBINATIONS = [(current, sensor) for current in CURRENTS for sensor in SENSORS]
FREQUENCIES = [10.0 ** exponent for exponent in range(-3, 10)]         # 1 mHz to 1 GHz, 1 a decade

GAIN = 0.9995                   # |Iout| at low frequency
PEAK = 8                        # index in FREQUENCIES of the bump (100 kHz)
SECOND_ORDER = (1e-9, 0.0)      # combination that carries the Q = 2 response
Q = 2
NATURAL = 100e3                 # Hz, natural frequency of the Q = 2 response


def write(name, columns, rows, cut=0):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in columns)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text[:len(text) - cut])


# RESPONSES
def pole(index):
    """Pole of the first-order response of a combination, from 1 Hz to 1 MHz."""
    return 10 ** (index / 2)


def first_order(index):
    return [(frequency, GAIN / math.sqrt(1 + (frequency / pole(index)) ** 2)) for frequency in FREQUENCIES]


def bumped(index, peaking_db):
    """The first-order response with its value at 100 kHz raised to peaking_db above its first point."""
    response = first_order(index)
    response[PEAK] = (FREQUENCIES[PEAK], response[0][1] * 10 ** (peaking_db / 20))
    return response


def second_order():
    """1/(1 + s/(w0 Q) + s^2/w0^2), sampled 200 a decade within half a decade of w0."""
    dense = [NATURAL * 10 ** (step / 200) for step in range(-100, 101)]
    grid = sorted({frequency for frequency in FREQUENCIES if abs(math.log10(frequency / NATURAL)) > 0.5} | set(dense))
    response = []
    for frequency in grid:
        x = frequency / NATURAL
        response.append((frequency, GAIN / math.sqrt((1 - x * x) ** 2 + (x / Q) ** 2)))
    return response


def response_rows(responses, order=None):
    rows = []
    for combination in order or COMBINATIONS:
        current, sensor = combination
        rows += [(frequency, current, sensor, magnitude) for frequency, magnitude in responses[combination]]
    return rows


def write_responses(name, responses, order=None, cut=0):
    write(name, ("frequency", "input", "sensor", "output"), response_rows(responses, order), cut)


def with_peaking(levels):
    """Every combination bumped by its level in dB, 0 dB for the first-order response."""
    return {combination: bumped(index, levels[index]) if levels[index] else first_order(index)
            for index, combination in enumerate(COMBINATIONS)}


# OPERATING POINTS
def op_rows():
    rows = []
    for combination in COMBINATIONS:
        current, sensor = combination
        rows.append([1.8, current, sensor, 0.81 + 0.087 * math.log10(current / 10e-12), 0.3, 1.8])
    return rows


def write_op(name, rows):
    write(name, ("vdd", "input", "sensor", "input_node", "shift", "supply"), rows)


def main():
    plain = {combination: first_order(index) for index, combination in enumerate(COMBINATIONS)}

    # LIMITS AND WORST COMBINATION
    write_responses("first_order.txt", plain)
    write_responses("peaking_just_over.txt", with_peaking([0.4, 0, 0.2, 0.9, 0, 0, 0.5, 1.01, 0, 0.7, 0.3, 0]))
    write_responses("peaking_just_inside.txt", with_peaking([0.4, 0, 0.2, 0.9, 0, 0, 0.5, 0.99, 0, 0.7, 0.3, 0]))
    write_responses("worst_first.txt", with_peaking([3.0, 1.0, 0, 2.0, 0, 0, 2.5, 0.5, 0, 1.5, 0, 2.9]))
    write_responses("worst_last.txt", with_peaking([2.9, 1.0, 0, 2.0, 0, 0, 2.5, 0.5, 0, 1.5, 0, 3.0]))
    write_responses("second_order_q2.txt", plain | {SECOND_ORDER: second_order()})

    # RESPONSES THAT MUST FAIL
    write_responses("missing.txt", plain, [combination for combination in COMBINATIONS if combination != (100e-12, 50e-15)])
    write_responses("repeated.txt", plain, COMBINATIONS + [(1e-9, 2e-12)])
    write_responses("repeated_in_place.txt", plain, COMBINATIONS[:8] + [(1e-9, 2e-12)] + COMBINATIONS[8:])
    write_responses("not_flat.txt", plain | {(10e-9, 50e-15): [(frequency, GAIN / math.sqrt(1 + (frequency / 10e-3) ** 2))
                                                              for frequency in FREQUENCIES]})
    falling = first_order(4)
    falling[5], falling[6] = falling[6], falling[5]
    write_responses("falling_frequency.txt", plain | {COMBINATIONS[4]: falling})
    write_responses("zero_output.txt", plain | {COMBINATIONS[10]: first_order(10)[:-1] + [(FREQUENCIES[-1], 0.0)]})
    write_responses("truncated.txt", plain, cut=30)
    rows = [" " + "  ".join(f"{value:.10e}" for value in row) for row in response_rows(plain)]
    rows[40] = "singular matrix: check nodes"
    (HERE / "garbled.txt").write_text("\n".join([NOTE, " frequency         input             sensor            output"] + rows) + "\n")

    # OPERATING POINTS
    write_op("op.txt", op_rows())
    false_solution = op_rows()
    false_solution[8][3] = 27012.4
    write_op("op_27kv.txt", false_solution)
    below_shift = op_rows()
    below_shift[0][3] = 0.07
    write_op("op_below_shift.txt", below_shift)
    write_op("op_missing.txt", op_rows()[:5] + op_rows()[6:])
    write_op("op_repeated.txt", op_rows() + [op_rows()[3]])
    other = op_rows()
    other[2][1] = 20e-12
    write_op("op_other_current.txt", other)


if __name__ == "__main__":
    main()
