"""Reader for ngspice binary raw files with real data."""

import array
import sys


class RawError(Exception):
    pass


def read(path):
    """Return {vector name: list of floats}, the first vector being the scale (time or sweep)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None

    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise RawError(f"{path}: no 'Binary:' section; only binary raw files are read")
    header = data[:split].decode("ascii", errors="replace").splitlines()
    body = data[split + len(marker):]

    # HEADER
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1])
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    if fields.get("Flags", "").split() != ["real"]:
        raise RawError(f"{path}: flags '{fields.get('Flags')}', only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks the variable or point count") from None
    if count != len(names):
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
    if points < 2:
        raise RawError(f"{path}: {points} points")

    # VALUES
    values = array.array("d")
    expected = 8 * count * points
    if len(body) < expected:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values.frombytes(body[:expected])
    if sys.byteorder != "little":
        values.byteswap()
    return {name: list(values[index::count]) for index, name in enumerate(names)}
