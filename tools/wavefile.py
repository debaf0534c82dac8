"""Crusa waveform records written by ngspice's wrdata"""

import numpy as np


def read_wave(path):
    """Time and value columns of a record, with an optional header line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields[:2]]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(row) < 2:
            raise ValueError(f"{path}:{number}: needs time and value")
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: not a finite number: {line.strip()}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]
