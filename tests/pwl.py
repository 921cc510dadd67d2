import re


def pwl_level(line, time_ns, **parameters):
    """The level of a deck's PWL source at a time, with its parameters set.

    Expressions in braces are evaluated with vdd 1.6, hold_delay 0, search 1 and
    toggling 1 unless parameters say otherwise, and levels ramp between points.
    """
    points = re.search(r"pwl\((.*)\)", line)[1].split()
    values = {"vdd": 1.6, "hold_delay": 0.0, "search": 1, "toggling": 1, **parameters}

    def evaluate(text):
        return eval(re.sub(r"(\d)n", r"\1e-9", text.strip("{}")), {}, values)

    pairs = [(evaluate(points[i]), evaluate(points[i + 1])) for i in range(0, len(points), 2)]
    time = time_ns * 1e-9
    if time <= pairs[0][0]:
        return pairs[0][1]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return pairs[-1][1]
