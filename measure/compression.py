"""Input 1 dB compression point from a stepped single-tone run."""

import re
import sys
from pathlib import Path

import numpy as np

from measure.ngspice_data import DataError, figure_line, post_main

LOAD_OHMS = 50.0


def read_steps(path):
    """(input power in dBm, output peak amplitude in V) of each step, in rising input power."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no step table")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*step\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            raise DataError(f"{path}:{number}: not a step line: {line!r}")
        try:
            steps.append((float(match[1]), float(match[2])))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {line!r}") from None
    if len(steps) < 4:
        raise DataError(f"{path}: {len(steps)} steps, too few for a compression point")
    steps = np.array(steps)
    if np.any(np.diff(steps[:, 0]) <= 0):
        raise DataError(f"{path}: input powers do not rise")
    if np.any(steps[:, 1] <= 0) or not np.all(np.isfinite(steps)):
        raise DataError(f"{path}: an output amplitude is not positive")
    return steps[:, 0], steps[:, 1]


def output_dbm(amplitude, load_ohms=LOAD_OHMS):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    return 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * load_ohms) / 1e-3)


def input_p1db(input_dbm, output_amplitude, small_signal_steps=3, load_ohms=LOAD_OHMS):
    """The input power at which the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean of the lowest steps. The crossing is
    interpolated linearly in dB between the two steps around it.
    """
    input_dbm = np.asarray(input_dbm, float)
    gain = output_dbm(output_amplitude, load_ohms) - input_dbm
    small = gain[:small_signal_steps].mean()
    if np.ptp(gain[:small_signal_steps]) > 0.1:
        raise DataError("the lowest steps are not in the small-signal range")
    drop = small - gain
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise DataError(f"the gain fell only {drop.max():.2f} dB by {input_dbm[-1]:.1f} dBm: no compression point in the sweep")
    last = above[0]
    if last == 0:
        raise DataError("the gain is already compressed at the first step")
    fraction = (1.0 - drop[last - 1]) / (drop[last] - drop[last - 1])
    return float(input_dbm[last - 1] + fraction * (input_dbm[last] - input_dbm[last - 1])), float(small)


def report(folder):
    input_dbm, amplitude = read_steps(folder / "p1db_steps.txt")
    point, gain = input_p1db(input_dbm, amplitude)
    print(f"small-signal gain {gain:.2f} dB over the first steps")
    print(figure_line("ip1db_dbm", point, 3))


def main(argv):
    return post_main(argv, "compression", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
