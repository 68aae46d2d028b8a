"""ngspice raw files"""

import dataclasses
import re

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, cut short or not in ngspice's format."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        key = vector_name(name)
        if key not in self.names:
            raise KeyError(f"no vector {name} in plot '{self.name}' (it holds {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    def __contains__(self, name):
        return vector_name(name) in self.names


def vector_name(name):
    """One spelling for a vector: v(node) and i(source), in lower case."""
    name = name.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    if name == "time" or re.fullmatch(r"[vi]\(.*\)", name):
        return name
    return f"v({name})"


def read(path):
    """Every plot of a raw file, binary or ASCII."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None
    if not blob:
        raise RawFileError(f"{path} is empty")
    plots, at = [], 0
    while blob[at:].strip():
        plot, at = _plot(blob, at, path)
        plots.append(plot)
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path} holds {len(plots)} plots, and one was expected")
    return plots[0]


def _plot(blob, at, path):
    header, names = {}, []
    while blob[at:at + 1] in (b"\n", b"\r"):
        at += 1
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise RawFileError(f"{path}: the header is cut short")
        line = blob[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: header line '{line[:60]}' is not 'Key: value'")
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", at)
                if end < 0:
                    raise RawFileError(f"{path}: the list of variables is cut short")
                words = blob[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: variable line '{' '.join(words)}' is garbled")
                names.append(vector_name(words[1]))
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()

    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {count} variables announced and {len(names)} listed")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex plots are not read here")
    if key == "binary":
        size = 8 * count * points
        if len(blob) - at < size:
            found = (len(blob) - at) // (8 * count)
            raise RawFileError(f"{path}: truncated, {points} points announced and {found} present")
        data = np.frombuffer(blob, "<f8", count * points, at).reshape(points, count).copy()
        at += size
    else:
        data, at = _ascii_values(blob, at, count, points, path)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: the data hold values that are not finite")
    return Plot(header.get("title", ""), header.get("plotname", ""), names, data), at


def _count(header, key, path):
    text = header.get(key)
    if text is None or not text.isdigit():
        raise RawFileError(f"{path}: header '{key}' is missing or not a whole number")
    return int(text)


def _lines(blob, at):
    """(text, offset after it) of each line from at on."""
    while at < len(blob):
        end = blob.find(b"\n", at)
        end = len(blob) if end < 0 else end
        yield blob[at:end].decode("latin-1"), end + 1
        at = end + 1


def _ascii_values(blob, at, count, points, path):
    values = np.empty((points, count))
    filled = 0
    for line, after in _lines(blob, at):
        if filled == points * count:
            break
        at = after
        words = line.split()
        if not words:
            continue
        point, column = divmod(filled, count)
        try:
            values[point, column] = float(words[1] if column == 0 else words[0])
        except (IndexError, ValueError):
            raise RawFileError(f"{path}: value line '{line[:60]}' is garbled") from None
        filled += 1
    if filled < points * count:
        raise RawFileError(f"{path}: truncated, {points} points announced and {filled // count} present")
    return values, at


def write(path, names, data, title="kompensation", plotname="Transient Analysis"):
    """A binary raw file that ngspice and read() both take."""
    data = np.asarray(data, "<f8")
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    lines = [f"Title: {title}", "Date: -", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("latin-1"))
        stream.write(data.tobytes())
