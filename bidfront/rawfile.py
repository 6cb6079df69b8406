# ==============================================================================
# rawfile.py  read ngspice raw files, binary or ascii
# ==============================================================================
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, empty or cannot be parsed."""


def _header(data):
    """Split the text header from the values and read its fields."""
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            return data[:at].decode("latin-1"), marker, data[at + len(marker):]
    raise RawError("no Binary: or Values: section")


def read(path, names=None):
    """Return {vector name: array} of the first plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")
    text, marker, body = _header(data)

    fields, variables, in_variables = {}, [], False
    for line in text.splitlines():
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) >= 3:
                variables.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        elif key:
            fields[key] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if count != len(variables) or count == 0 or points == 0:
        raise RawError(f"{path}: header lists {len(variables)} of {count} variables, {points} points")
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read")

    if marker == b"Binary:\n":
        need = count * points * 8
        if len(body) < need:
            raise RawError(f"{path}: truncated, {len(body)} of {need} bytes")
        table = np.frombuffer(body[:need], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("latin-1").split()
        try:
            flat = [float(word) for i, word in enumerate(numbers) if i % (count + 1) != 0]
        except ValueError as error:
            raise RawError(f"{path}: garbled value") from error
        if len(flat) < count * points:
            raise RawError(f"{path}: truncated ascii values")
        table = np.array(flat[:count * points]).reshape(points, count)

    vectors = {name: table[:, i].copy() for i, name in enumerate(variables)}
    if names is not None:
        missing = [name for name in names if name.lower() not in vectors]
        if missing:
            raise RawError(f"{path}: vectors missing: {', '.join(missing)}")
        vectors = {name: vectors[name.lower()] for name in names}
    return vectors
