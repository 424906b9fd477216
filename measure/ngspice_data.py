"""Reading of ngspice wrdata tables."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A results file that is missing, empty or garbled."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A complex vector has two columns of the same name (real, imaginary) and is
    returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such results file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def band_mask(frequency, low, high):
    """Points from low to high inclusive; both edges must lie in the sweep."""
    tolerance = 1e-6 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise DataError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    mask = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if not mask.any():
        raise DataError(f"no point from {low:.4g} to {high:.4g} Hz")
    return mask


def figure_line(name, value, digits=4):
    """One 'name = value' line, as the sign-off reads it."""
    if not math.isfinite(value):
        raise DataError(f"{name} is not finite")
    return f"{name} = {value:.{digits}f}"


def post_main(argv, label, report):
    """Run report on the bench's results folder; a DataError fails the post."""
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        report(folder)
    except DataError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0
