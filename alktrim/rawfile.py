"""Reader of ngspice binary raw files."""

import numpy as np


class RawFileError(Exception):
    pass


HEADER_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


def read(path):
    """Every plot in the file, as a list of dicts: name, flags, and one array per vector."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def _plot(data, offset, path):
    fields, names = {}, []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its Binary line")
        line = data[offset:end].decode("ascii", "replace")
        offset = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawFileError(f"{path}: ASCII raw files are not read; write with filetype=binary")
        if line.startswith("Variables:"):
            count = _count(fields, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if end < 0 or len(words) < 3 or words[0] != str(len(names)):
                    raise RawFileError(f"{path}: variable list is garbled")
                names.append(words[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if missing := [key for key in HEADER_KEYS if key not in fields]:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    count, points = _count(fields, "No. Variables", path), _count(fields, "No. Points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_data = "complex" in fields["Flags"].lower()
    width = count * (2 if complex_data else 1)
    size = points * width * 8
    if offset + size > len(data):
        raise RawFileError(f"{path}: body holds {len(data) - offset} bytes, header promises {size}")
    values = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset).reshape(points, width)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: body holds NaN or infinite values")
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    plot = {"name": fields["Plotname"], "flags": fields["Flags"], "vectors": {}}
    for index, name in enumerate(names):
        plot["vectors"][name.lower()] = values[:, index].copy()
    return plot, offset + size


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header field '{key}' is missing or not a number") from None
    if value <= 0:
        raise RawFileError(f"{path}: header field '{key}' is {value}")
    return value


def vector(plot, name):
    try:
        return plot["vectors"][name.lower()]
    except KeyError:
        raise RawFileError(f"plot '{plot['name']}' has no vector {name}; it has {', '.join(plot['vectors'])}") from None


def write(path, names, columns, plotname="Transient Analysis", title="written by alktrim"):
    """A real binary raw file, as ngspice writes one; the tests use it for signals with known answers."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    kinds = ["time" if index == 0 else "voltage" for index in range(len(names))]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Binary:")
    body = np.column_stack(columns).astype("<f8").tobytes()
    with open(path, "wb") as out:
        out.write(("\n".join(lines) + "\n").encode("ascii") + body)
