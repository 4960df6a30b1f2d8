"""Reader for ngspice's binary raw files (the first real plot)."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Waves:
    """Vectors of one transient by lower-case name, with time in seconds."""

    def __init__(self, names, data):
        self.names = [name.lower() for name in names]
        self.data = data
        self.time = data[:, 0]
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise RawError("time is not increasing")

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            key = f"v({key})"
        if key not in self.names:
            raise RawError(f"no vector {name}")
        return self.data[:, self.names.index(key)]

    def at(self, name, when):
        return float(np.interp(when, self.time, self[name]))

    def window(self, name, start, stop):
        """Samples of name between start and stop, with both ends interpolated."""
        inside = (self.time > start) & (self.time < stop)
        values = self[name]
        return np.concatenate(([self.at(name, start)], values[inside], [self.at(name, stop)]))

    def cross(self, name, level, start, stop, rising=True):
        """First time in [start, stop] at which name crosses level in the given direction, or None."""
        values, time = self[name], self.time
        inside = np.nonzero((time >= start) & (time <= stop))[0]
        if len(inside) < 2:
            return None
        first, last = inside[0], inside[-1]
        segment = values[first:last + 1] - level
        if rising:
            hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
        else:
            hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
        if len(hits) == 0:
            return None
        index = first + hits[0]
        v0, v1 = values[index] - level, values[index + 1] - level
        t0, t1 = time[index], time[index + 1]
        return float(t0 + (t1 - t0) * (-v0) / (v1 - v0)) if v1 != v0 else float(t1)


def read(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("latin-1").split("\n")
    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("flags", "") or len(names) != count or not names or names[0].lower() != "time":
        raise RawError(f"{path} is not a real transient with {count} named vectors")
    body = blob[marker + len(b"Binary:\n"):]
    need = count * points * 8
    if len(body) < need:
        raise RawError(f"{path} is cut short: {len(body)} of {need} bytes")
    data = np.frombuffer(body[:need], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path} holds values that are not finite")
    return Waves(names, data)


def write(path, names, data, title="test"):
    """Writes a raw file in ngspice's layout, for tests."""
    data = np.asarray(data, dtype="<f8")
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())
