"""S-parameter reduction: band gain, match, flatness, out-of-band gain, Rollett K and |delta|."""

import sys

import numpy as np
import skrf

from measure.ngspice_data import DataError, band_mask, figure_line, post_main, read_table

BAND = (3.1e9, 4.8e9)
STABILITY_SPAN = (0.1e9, 15e9)
WLAN = 2.4e9
FLOOR_DB = -200.0


def network(path):
    """The two-port that an ngspice sp run wrote, as a scikit-rf network."""
    columns = read_table(path)
    wanted = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    if missing := [name for name in wanted if name not in columns]:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    frequency = columns["frequency"].real
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequencies do not rise")
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = columns["s_1_1"]
    s[:, 0, 1] = columns["s_1_2"]
    s[:, 1, 0] = columns["s_2_1"]
    s[:, 1, 1] = columns["s_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s)


def decibels(values):
    return 20 * np.log10(np.maximum(np.abs(values), 10 ** (FLOOR_DB / 20)))


def gain_at(two_port, frequency):
    """S21 in dB at one frequency, interpolated in dB between the two points around it."""
    if not two_port.f[0] <= frequency <= two_port.f[-1]:
        raise DataError(f"the sweep {two_port.f[0]:.4g} to {two_port.f[-1]:.4g} Hz does not reach {frequency:.4g} Hz")
    return float(np.interp(frequency, two_port.f, decibels(two_port.s[:, 1, 0])))


def figures(two_port, band=BAND, span=STABILITY_SPAN, blocker=WLAN):
    """The sparam bench's figures of one two-port."""
    frequency = two_port.f
    inside = band_mask(frequency, *band)
    stable = band_mask(frequency, *span)
    s21 = decibels(two_port.s[:, 1, 0])[inside]
    s11 = decibels(two_port.s[:, 0, 0])[inside]

    # Rollett factor and determinant
    k = two_port.stability[stable]
    s = two_port.s[stable]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])

    return {
        "s21_min_db": float(s21.min()),
        "s11_max_db": float(s11.max()),
        "k_min": float(k.min()),
        "delta_max": float(delta.max()),
        "s21_flat_db": float((s21.max() - s21.min()) / 2),
        "s21_2g4_db": gain_at(two_port, blocker) - float(s21.min()),
    }


def report(path):
    two_port = network(path)
    values = figures(two_port)
    frequency = two_port.f
    at = int(np.argmin(np.abs(frequency - 4e9)))
    print(f"at {frequency[at] / 1e9:.3f} GHz: S21 {decibels(two_port.s[at, 1, 0]):.2f} dB, "
          f"S11 {decibels(two_port.s[at, 0, 0]):.2f} dB, S22 {decibels(two_port.s[at, 1, 1]):.2f} dB, "
          f"S12 {decibels(two_port.s[at, 0, 1]):.2f} dB")
    for name, value in values.items():
        print(figure_line(name, value))


def main(argv):
    return post_main(argv, "sparams", lambda folder: report(folder / "sparams.dat"))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
