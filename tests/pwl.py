"""Reading back the PWL sources that the decks write."""


def pwl_points(line):
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(body[0::2], body[1::2])]


def level_at(points, instant):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= instant <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    return points[-1][1]
