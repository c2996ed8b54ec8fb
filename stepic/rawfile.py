"""Reader for ngspice raw files, ASCII or binary."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    data = path.read_bytes()
    if not data:
        raise WaveformError(f"{path}: waveform file is empty")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _integer(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveformError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("values", "binary"):
            kind = key
            break
        elif key:
            header[key] = value.strip()

    count = len(names)
    points = _integer(header, "no. points", path)
    complex_data = "complex" in header.get("flags", "").lower()
    if count == 0:
        raise WaveformError(f"{path}: no variables")

    if kind == "binary":
        width = 2 if complex_data else 1
        needed = points * count * width * 8
        block = data[position:position + needed]
        if len(block) < needed:
            raise WaveformError(f"{path}: {len(block)} of {needed} data bytes")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
        if complex_data:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        table = _ascii_values(data[position:].decode("ascii", errors="replace"),
                              points, count, complex_data, path)

    if not np.all(np.isfinite(table.real if complex_data else table)):
        raise WaveformError(f"{path}: data holds nan or inf")
    return {name: table[:, index] for index, name in enumerate(names)}


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: header has no valid '{key}'") from None


def _ascii_values(text, points, count, complex_data, path):
    tokens = text.split()
    table = np.empty((points, count), dtype=complex if complex_data else float)
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise WaveformError(f"{path}: point {point} is out of order")
            index += 1
            for variable in range(count):
                token = tokens[index]
                index += 1
                if complex_data:
                    real, imaginary = token.split(",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(token)
    except (IndexError, ValueError):
        raise WaveformError(f"{path}: value table is cut short or garbled") from None
    return table


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveformError(f"vector {name} is missing (have {', '.join(sorted(waves))})")
    return waves[key]
