import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))


def write_raw(path, vectors):
    """Binary ngspice raw file with the given vectors; time first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: %d" % len(names),
        "No. Points: %d" % points,
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        header.append("\t%d\t%s\t%s" % (index, name, kind))
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


def lo_line(time, phase, rise, fall, high=1.75, edge=150e-12, delay=150e-12, clock=1 / 480e6):
    """An LO line of the ring started at LO0 and LO1 high, with its edges offset."""
    points_t, points_v = [time[0]], [high if phase in (0, 1) else 0.0]
    first = clock / 2 + delay
    events = []
    for cycle in range(int(time[-1] / (6 * clock)) + 2):
        events.append((first + (phase - 2 + 6 * cycle) * clock + rise, high))
        events.append((first + (phase + 6 * cycle) * clock + fall, 0.0))
    for at, level in sorted(events):
        if at - edge / 2 <= time[0]:
            continue
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)
