import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def read_lines(path):
    full = resolve(path)
    try:
        with open(full, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{full}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{full}: cannot read ({error})") from None


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value {text} is not finite")
    return value


class Record:
    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name} (has {known})")
        return self.vectors[key]

    def only_complex(self):
        if len(self.vectors) != 1:
            raise MeasureError(f"{self.path}: expected one complex vector, found {len(self.vectors)}")
        name, values = next(iter(self.vectors.items()))
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector {name} is real, expected real and imaginary columns")
        return values


def group_columns(names, where):
    # a complex vector is written as two adjacent columns under one name
    groups = []
    index = 0
    while index < len(names):
        width = 2 if index + 1 < len(names) and names[index + 1] == names[index] else 1
        groups.append((names[index], index, width))
        index += width
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasureError(f"{where}: column name {name} repeated")
        seen.add(name)
    return groups


def read_record(path, scale_name):
    where = resolve(path)
    lines = [line for line in read_lines(path) if line.strip()]
    if not lines:
        raise MeasureError(f"{where}: empty record")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != scale_name:
        raise MeasureError(f"{where}: scale is '{names[0]}', expected '{scale_name}'")
    groups = group_columns(names, where)
    if len(groups) < 2:
        raise MeasureError(f"{where}: header names no vector")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{where}: line {number} has {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(field, f"{where}: line {number}") for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{where}: fewer than two data rows")
    table = np.array(rows)

    # ngspice may write the ac scale as a complex pair too
    _, _, width = groups[0]
    if width == 2 and np.any(table[:, 1] != 0.0):
        raise MeasureError(f"{where}: scale has a nonzero imaginary part")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0.0):
        raise MeasureError(f"{where}: {scale_name} is not strictly increasing")

    vectors = {}
    for name, start, width in groups[1:]:
        if width == 2:
            vectors[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            vectors[name] = table[:, start]
    return Record(where, scale_name, scale, vectors)


VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    where = resolve(path)
    found = {}
    for number, line in enumerate(read_lines(path), start=1):
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        value = parse_number(match.group(2), f"{where}: line {number}")
        if name in found and found[name] != value:
            raise MeasureError(f"{where}: {name} given twice, as {found[name]:g} and {value:g}")
        found[name] = value
    for name in names:
        if name not in found:
            raise MeasureError(f"{where}: no value named {name}")
    return found


def interpolate(x, y, at, what):
    if at < x[0] or at > x[-1]:
        raise MeasureError(f"{what}: {at:g} lies outside the record ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(at, x, y))


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def split_tagged(text):
    path, mark, tag = text.rpartition("@")
    if not mark or not path or not tag:
        raise MeasureError(f"'{text}' is not RECORD@TAG")
    return path, tag
