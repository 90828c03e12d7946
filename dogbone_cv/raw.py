"""ngspice raw files, binary or ASCII."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every plot of a raw file, as a list of {vector name: numpy array}, names in lower case."""
    data = open(path, "rb").read()
    if not data:
        raise RawError(f"{path}: empty file")
    plots, position = [], 0
    while position < len(data):
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path):
    return read(path)[-1]


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
        position += 1
    return position


def _plot(data, position, path):
    header, names, count, points, complex_values = {}, [], None, None, False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise RawError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
        header[key] = value.strip()
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: header lacks the variable count, point count or names")
    if key == "binary":
        values, position = _binary(data, position, count, points, complex_values, path)
    else:
        values, position = _ascii(data, position, count, points, complex_values, path)
    return dict(zip(names, values.T)), position


def _binary(data, position, count, points, complex_values, path):
    width = 16 if complex_values else 8
    size = count * points * width
    if len(data) - position < size:
        raise RawError(f"{path}: binary data cut short ({len(data) - position} of {size} bytes)")
    raw = np.frombuffer(data, dtype="<f8", count=count * points * (2 if complex_values else 1), offset=position)
    values = raw.view("<c16") if complex_values else raw
    return values.reshape(points, count).copy(), position + size


def _ascii(data, position, count, points, complex_values, path):
    values = np.empty((points, count), dtype=complex if complex_values else float)
    lines = data[position:].decode("latin-1").split("\n")
    index, used = 0, 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                used += len(lines[index]) + 1
                index += 1
            if index >= len(lines):
                raise RawError(f"{path}: ASCII data cut short at point {point}")
            words = lines[index].split()
            used += len(lines[index]) + 1
            index += 1
            text = words[-1] if variable else words[-1] if len(words) > 1 else None
            if variable == 0 and (len(words) != 2 or int(words[0]) != point):
                raise RawError(f"{path}: garbled ASCII point {point}")
            values[point, variable] = _number(text, complex_values, path)
    return values, position + used


def _number(text, complex_values, path):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except (ValueError, AttributeError):
        raise RawError(f"{path}: garbled number {text!r}") from None
