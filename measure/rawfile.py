# ngspice raw file reader

import re

import numpy as np


class RawError(Exception):
    pass


class Raw:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, *aliases):
        for alias in aliases:
            if alias in self.names:
                return self.data[:, self.names.index(alias)]
        raise RawError(f"{self.path}: no vector {aliases[0]} among {' '.join(self.names)}")

    def voltage(self, node):
        node = node.lower()
        return self.column(f"v({node})", node)

    def current(self, source):
        source = source.lower()
        return self.column(f"i({source})", f"{source}#branch")


def read(path, scale="time"):
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot be read ({error.strerror})") from None

    # split header from data
    marker = re.search(rb"^(Binary|Values):[ \t]*\r?\n", content, re.MULTILINE)
    if marker is None:
        raise RawError(f"{path}: garbled header, no Binary: or Values: line")
    binary = marker.group(1) == b"Binary"
    header = content[:marker.start()].decode("latin-1")
    body = content[marker.end():]

    names, points, flags = parse_header(path, header)
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not supported, real vectors are expected")
    if "real" not in flags or "unpadded" in flags:
        raise RawError(f"{path}: garbled header, flags '{' '.join(flags)}'")

    if binary:
        data = binary_values(path, body, points, len(names))
    else:
        data = ascii_values(path, body, points, len(names))

    # check values and scale
    if names[0] != scale:
        raise RawError(f"{path}: first vector is {names[0]}, not {scale}")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        point, column = bad[0]
        raise RawError(f"{path}: non-finite value in {names[column]} at point {point}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise RawError(f"{path}: {scale} does not increase at point {point} ({scale} {data[point, 0]:.6g})")

    return Raw(path, names, data)


def parse_header(path, header):
    fields = {}
    entries = None
    for line in header.splitlines():
        if not line.strip():
            continue
        if entries is not None:
            entries.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line '{line.strip()[:40]}'")
        key = key.strip().lower()
        fields[key] = value.strip()
        if key == "variables":
            entries = [value.split()] if value.strip() else []

    # read the counts
    counts = []
    for label in ("No. Variables", "No. Points"):
        key = label.lower()
        if key not in fields:
            raise RawError(f"{path}: garbled header, no {label} line")
        try:
            count = int(fields[key])
        except ValueError:
            raise RawError(f"{path}: garbled header, {label} is '{fields[key]}'") from None
        if count < 1:
            raise RawError(f"{path}: garbled header, {label} is {count}")
        counts.append(count)
    variables, points = counts

    # match the variable list
    if entries is None:
        raise RawError(f"{path}: garbled header, no variable list")
    if len(entries) != variables:
        raise RawError(f"{path}: garbled header, {len(entries)} variables listed for No. Variables {variables}")
    names = []
    for index, entry in enumerate(entries):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawError(f"{path}: garbled variable entry '{' '.join(entry)}'")
        names.append(entry[1].lower())

    flags = fields.get("flags", "").lower().split()
    return names, points, flags


def binary_values(path, body, points, variables):
    expected = points * variables * 8
    if len(body) < expected:
        raise RawError(f"{path}: truncated, {len(body) // 8} of {points * variables} values present")
    if len(body) > expected:
        raise RawError(f"{path}: {len(body) - expected} bytes beyond the {points} points declared")
    return np.frombuffer(body, dtype="<f8").reshape(points, variables).copy()


def ascii_values(path, body, points, variables):
    tokens = body.split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawError(f"{path}: truncated, {len(tokens)} of {expected} fields present")
    if len(tokens) > expected:
        raise RawError(f"{path}: {len(tokens) - expected} fields beyond the {points} points declared")
    rows = [tokens[start:start + variables + 1] for start in range(0, expected, variables + 1)]
    data = np.empty((points, variables))
    for point, row in enumerate(rows):
        if row[0] != str(point).encode():
            raise RawError(f"{path}: point {point} is numbered '{row[0].decode('latin-1')}'")
        try:
            data[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise RawError(f"{path}: unparsed value at point {point}") from None
    return data
