import re
from pathlib import Path

import numpy as np

COUNT = re.compile(r"^No\. (Variables|Points):\s*(\d+)\s*$")


class RawError(Exception):
    pass


def read(path):
    """Plot name, vector names and data (points by vectors) of a real plot that ngspice's
    write command saved in its binary format."""
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise RawError(f"{path}: {err.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary data (filetype must be binary)")
    try:
        header = data[:marker].decode()
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header") from None

    plot, flags, counts, names = None, None, {}, None
    for line in header.splitlines():
        count = COUNT.match(line)
        if line.startswith("Plotname:"):
            plot = line.split(":", 1)[1].strip()
        elif line.startswith("Flags:"):
            flags = line.split(":", 1)[1].split()
        elif count:
            counts[count.group(1)] = int(count.group(2))
        elif line.startswith("Variables:"):
            names = []
        elif names is not None and line.startswith("\t"):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawError(f"{path}: unreadable variable line {line.strip()!r}")
            names.append(fields[1].lower())
    if plot is None or flags is None or names is None or len(counts) != 2:
        raise RawError(f"{path}: header lacks the plot name, flags, counts or variables")
    if "real" not in flags:
        raise RawError(f"{path}: plot {plot!r} is not real ({' '.join(flags)})")
    if len(names) != counts["Variables"]:
        raise RawError(f"{path}: {len(names)} variables listed, {counts['Variables']} declared")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable is listed twice")

    body = data[marker + len(b"Binary:\n"):]
    expected = counts["Points"] * len(names) * 8
    if counts["Points"] < 1 or len(body) != expected:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(counts["Points"], len(names))
    return plot, names, values
