"""Noise figure from ngspice .noise, referred to a 290 K source."""

import re
import sys
from pathlib import Path

import numpy as np

from measure.ngspice_data import DataError, band_mask, figure_line, post_main, read_table

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND = (3.1e9, 4.8e9)


def noise_factor(input_noise, source_ohms=50.0):
    """F from the input-referred noise density (V/rtHz) of the amplifier alone.

    The source resistor must be noiseless in the run (noisy=0), so that the
    input-referred noise holds the amplifier's own noise only, whatever the
    circuit temperature; its share is then taken at 290 K here.
    """
    input_noise = np.asarray(input_noise, float)
    if np.any(input_noise < 0):
        raise DataError("a noise density is negative")
    return 1 + input_noise**2 / (4 * BOLTZMANN * T0 * source_ohms)


def noise_figure_db(input_noise, source_ohms=50.0):
    return 10 * np.log10(noise_factor(input_noise, source_ohms))


def contributors(path, count=8):
    """The largest output noise densities by device, from a 'print all' listing.

    ngspice lists each device's total and then its parts under the same name
    with a suffix (rlg_thermal, ...nfet_01v8.id); only the totals are kept.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no contributor listing")
    listed = {name: float(value) for name, value in re.findall(r"(?m)^onoise[._](\S+)\s*=\s*(\S+)\s*$", path.read_text())}
    listed.pop("spectrum", None)
    parents = {name: {name.rsplit(mark, 1)[0] for mark in "._" if mark in name} for name in listed}
    totals = {name: value for name, value in listed.items() if not parents[name] & listed.keys()}
    if not totals:
        raise DataError(f"{path}: no device noise listed")
    return sorted(totals.items(), key=lambda item: -item[1])[:count]


def report(folder, source_ohms=50.0):
    columns = read_table(folder / "noise.dat")
    if "inoise_spectrum" not in columns:
        raise DataError(f"{folder / 'noise.dat'}: no column inoise_spectrum")
    frequency = columns["frequency"].real
    inside = band_mask(frequency, *BAND)
    figure = noise_figure_db(columns["inoise_spectrum"].real, source_ohms)[inside]
    worst = int(np.argmax(figure))
    print(f"noise figure from {figure.min():.3f} to {figure.max():.3f} dB, worst at {frequency[inside][worst] / 1e9:.3f} GHz")

    # List the largest contributors
    total = None
    text = (folder / "noise_4g.txt").read_text() if (folder / "noise_4g.txt").is_file() else ""
    if match := re.search(r"(?m)^onoise_spectrum\s*=\s*(\S+)", text):
        total = float(match[1])
    for name, value in contributors(folder / "noise_4g.txt"):
        share = f" ({100 * value**2 / total**2:.1f}% of the output noise power)" if total else ""
        print(f"noise at 4 GHz from {name}: {value:.3e} V/rtHz{share}")
    print(figure_line("nf_max_db", float(figure.max())))


def main(argv):
    return post_main(argv, "noise", report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
