import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# Written by generate.py in this folder."
COLUMNS = ("time", "input", "output", "input_node", "shift", "supply")

TIMES = [0.0, 1e-6] + [2e-3 * step for step in range(1, 201)]     # to 400 ms
HELD = 1e-12
STEPPED = 10e-12


def write(name, rows, cut=0):
    lines = [NOTE, " " + "".join(f"{column:<18}" for column in COLUMNS)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text[:len(text) - cut])


def step(time):
    """PWL(0 1p 1u 10p) of the bench."""
    return HELD + (STEPPED - HELD) * min(time / 1e-6, 1)


def node(output, held=0.73):
    """v(iin), from its held value to 0.81 V as the output recovers."""
    return held + (0.81 - held) * (output - HELD) / (STEPPED - HELD)


def rows(output, current=step, held=0.73):
    return [[time, current(time), output(time), node(output(time), held), 0.3, 1.8] for time in TIMES]


def approach(settled, start=HELD):
    """Exponential approach from start to 10 pA that enters the 5 % band at settled, in s."""
    tau = settled / math.log((STEPPED - start) / (0.05 * STEPPED))
    return lambda time: STEPPED - (STEPPED - start) * math.exp(-time / tau)


def piecewise(points):
    """Linear between (time, current) points."""
    def output(time):
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= time <= end:
                return low + (high - low) * (time - start) / (end - start)
        return points[-1][1]
    return output


def main():
    # LIMITS AND LAST DEPARTURE FROM THE BAND
    write("exponential_10ms.txt", rows(lambda time: STEPPED * (1 - math.exp(-time / 10e-3))))
    write("just_over_50ms.txt", rows(approach(50.5e-3)))
    write("just_inside_50ms.txt", rows(approach(49.5e-3)))
    write("left_early.txt", rows(piecewise([(0, HELD), (10e-3, STEPPED), (12e-3, 11e-12), (14e-3, STEPPED),
                                             (0.4, STEPPED)])))
    write("left_late.txt", rows(piecewise([(0, HELD), (10e-3, STEPPED), (200e-3, STEPPED), (202e-3, 9e-12),
                                            (204e-3, STEPPED), (0.4, STEPPED)])))
    write("collapsed_85c.txt", rows(approach(150e-3), held=0.07))

    # RUNS THAT MUST FAIL
    write("unsettled.txt", rows(lambda time: STEPPED - (STEPPED - HELD) * math.exp(-time / 0.2)))
    write("settles_late.txt", rows(approach(350e-3)))
    write("no_step.txt", rows(lambda time: HELD, current=lambda time: HELD))
    write("held_in_band.txt", rows(lambda time: STEPPED))
    false_solution = rows(approach(40e-3))
    for row in false_solution:
        row[3] = 27012.4
    write("false_solution_85c.txt", false_solution)
    write("below_vss.txt", rows(approach(150e-3), held=-0.06))
    repeated_time = rows(approach(40e-3))
    repeated_time[50][0] = repeated_time[49][0]
    write("time_not_rising.txt", repeated_time)
    write("truncated.txt", rows(approach(40e-3)), cut=30)
    garbled = rows(approach(40e-3))
    write("garbled.txt", garbled)
    lines = (HERE / "garbled.txt").read_text().split("\n")
    lines[30] = "timestep too small at 0.06 s"
    (HERE / "garbled.txt").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
