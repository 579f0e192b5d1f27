import numpy as np


class RawError(ValueError):
    pass


def _header(handle):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise RawError("raw file ends inside its header")
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            if count < 1:
                raise RawError("raw file declares no variables")
            for _ in range(count):
                entry = handle.readline().decode("latin-1").split()
                if len(entry) < 3:
                    raise RawError("garbled variable list")
                names.append(entry[1].lower())
            continue
        if text.startswith("Binary:") or text.startswith("Values:"):
            return fields, names, text.split(":")[0]
        if ":" in text:
            key, value = text.split(":", 1)
            fields[key.strip()] = value.strip()


def read(path):
    """Return a dict of numpy arrays keyed by lower-case vector name (time, v(node), i(source))."""
    with open(path, "rb") as handle:
        fields, names, kind = _header(handle)
        if "complex" in fields.get("Flags", "").lower():
            raise RawError("complex raw data is not supported")
        points = int(fields.get("No. Points", "-1"))
        if points < 1:
            raise RawError("raw file has no points")
        count = len(names)
        if kind == "Binary":
            data = np.fromfile(handle, dtype="<f8", count=points * count)
            if data.size != points * count:
                raise RawError("raw file is cut short: %d of %d values" % (data.size, points * count))
            data = data.reshape(points, count)
        else:
            values = []
            for token in handle.read().decode("latin-1").split():
                try:
                    values.append(float(token))
                except ValueError:
                    continue
            # every point starts with its index
            if len(values) < points * (count + 1):
                raise RawError("ascii raw file is cut short")
            data = np.array(values[: points * (count + 1)]).reshape(points, count + 1)[:, 1:]
    vectors = {name: np.ascontiguousarray(data[:, column]) for column, name in enumerate(names)}
    time = vectors.get("time")
    if time is None:
        raise RawError("raw file has no time vector")
    if np.any(np.diff(time) < 0):
        raise RawError("time is not monotonic")
    return vectors


def node(vectors, name):
    """Voltage of a node, with the ground names taken as zero."""
    key = name.lower()
    if key in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    found = vectors.get("v(%s)" % key)
    if found is None:
        found = vectors.get(key)
    if found is None:
        raise KeyError("no vector for node %s" % name)
    return found
