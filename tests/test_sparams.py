"""S-parameter reduction against two-ports with known answers."""

import numpy as np
import pytest
import skrf

from measure import sparams
from measure.ngspice_data import DataError

FREQUENCY = np.linspace(0.1e9, 15e9, 1491)


def two_port(s11, s21, s12, s22, frequency=FREQUENCY):
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (np.broadcast_to(v, frequency.shape) for v in (s11, s21, s12, s22))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s)


def write(path, network, order=("s_1_1", "s_2_1", "s_1_2", "s_2_2")):
    index = {"s_1_1": (0, 0), "s_2_1": (1, 0), "s_1_2": (0, 1), "s_2_2": (1, 1)}
    header = ["frequency"] + [name for name in order for _ in range(2)]
    rows = [" ".join(header)]
    for n, f in enumerate(network.f):
        values = [f"{f:.10e}"]
        for name in order:
            value = network.s[n][index[name]]
            values += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" ".join(values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_matched_attenuator(tmp_path):
    # Ideal 50 ohm attenuator of 6.02 dB
    loss = 0.5
    values = sparams.figures(sparams.network(write(tmp_path / "a.dat", two_port(0, loss, loss, 0))))
    assert values["s21_min_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert values["s11_max_db"] < -150
    assert values["k_min"] == pytest.approx((1 + loss**4) / (2 * loss**2), rel=1e-9)
    assert values["delta_max"] == pytest.approx(loss**2, rel=1e-9)
    assert values["s21_flat_db"] == pytest.approx(0, abs=1e-9)


def test_matched_through(tmp_path):
    values = sparams.figures(sparams.network(write(tmp_path / "t.dat", two_port(0, 1, 1, 0))))
    assert values["s21_min_db"] == pytest.approx(0, abs=1e-9)
    assert values["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert values["delta_max"] == pytest.approx(1.0, abs=1e-9)


def test_gain_and_match_are_not_swapped(tmp_path):
    # An amplifier of 10 dB with S11 of -20 dB, and the same with S11 and S21 swapped
    right = sparams.figures(sparams.network(write(tmp_path / "r.dat", two_port(0.1, np.sqrt(10), 0.01, 0.2))))
    swapped = sparams.figures(sparams.network(write(tmp_path / "s.dat", two_port(np.sqrt(10), 0.1, 0.01, 0.2))))
    assert right["s21_min_db"] == pytest.approx(10, abs=1e-6)
    assert right["s11_max_db"] == pytest.approx(-20, abs=1e-6)
    assert swapped["s21_min_db"] == pytest.approx(-20, abs=1e-6)
    assert swapped["s11_max_db"] == pytest.approx(10, abs=1e-6)


def test_columns_are_read_by_name(tmp_path):
    network = two_port(0.1, np.sqrt(10), 0.01, 0.2)
    normal = sparams.figures(sparams.network(write(tmp_path / "n.dat", network)))
    reordered = sparams.figures(sparams.network(write(tmp_path / "o.dat", network, ("s_2_1", "s_2_2", "s_1_1", "s_1_2"))))
    assert reordered == pytest.approx(normal)


@pytest.mark.parametrize("falling", [False, True])
def test_worst_in_band_either_order(tmp_path, falling):
    # S21 from 12 dB to 16 dB across the band, rising or falling; worst S11 at the other edge
    gain_db = np.interp(FREQUENCY, [3.1e9, 4.8e9], [16, 12] if falling else [12, 16])
    match_db = np.interp(FREQUENCY, [3.1e9, 4.8e9], [-15, -9] if falling else [-9, -15])
    network = two_port(10 ** (match_db / 20), 10 ** (gain_db / 20), 0.01, 0.1)
    values = sparams.figures(sparams.network(write(tmp_path / "w.dat", network)))
    assert values["s21_min_db"] == pytest.approx(12, abs=1e-6)
    assert values["s11_max_db"] == pytest.approx(-9, abs=1e-6)
    assert values["s21_flat_db"] == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("late", [False, True])
def test_stability_worst_either_end(tmp_path, late):
    # A dip of K at 0.2 GHz or at 14 GHz, outside the signal band
    s11 = np.where(np.abs(FREQUENCY - (14e9 if late else 0.2e9)) < 0.05e9, 0.9, 0.1)
    values = sparams.figures(sparams.network(write(tmp_path / "k.dat", two_port(s11, 3.0, 0.2, 0.1))))
    expected = two_port(0.9, 3.0, 0.2, 0.1).stability[0]
    assert values["k_min"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("falling", [False, True])
def test_blocker_gain_against_band_minimum(tmp_path, falling):
    # S21 falls or rises by 2 dB per GHz through 2.4 GHz and the band, so S21 at
    # 2.4 GHz is 1.4 dB from the 3.1 GHz edge and 4.8 dB from the 4.8 GHz edge
    slope = -2.0 if falling else 2.0
    gain_db = 15 + slope * (FREQUENCY - 3.1e9) / 1e9
    values = sparams.figures(sparams.network(write(tmp_path / "g.dat", two_port(0.1, 10 ** (gain_db / 20), 0.01, 0.1))))
    assert values["s21_min_db"] == pytest.approx(15 - 3.4 if falling else 15, abs=1e-6)
    assert values["s21_2g4_db"] == pytest.approx(4.8 if falling else -1.4, abs=1e-6)


def test_blocker_gain_interpolated_between_points(tmp_path):
    # Points at 2.39 and 2.41 GHz only, 12 and 18 dB on a flat 12 dB: 2.4 GHz reads 15 dB
    frequency = np.arange(0.11e9, 15e9, 20e6)
    gain_db = np.where(np.isclose(frequency, 2.41e9), 18.0, 12.0)
    values = sparams.figures(sparams.network(write(tmp_path / "p.dat", two_port(0.1, 10 ** (gain_db / 20), 0.01, 0.1, frequency))),
                             span=(0.11e9, 14.99e9))
    assert values["s21_2g4_db"] == pytest.approx(3, abs=1e-6)


def test_sweep_without_blocker_frequency(tmp_path):
    network = two_port(0, 1, 1, 0, np.linspace(2.5e9, 15e9, 1251))
    with pytest.raises(DataError, match="does not reach"):
        sparams.figures(sparams.network(write(tmp_path / "n.dat", network)), span=(2.5e9, 15e9))


def test_band_not_covered(tmp_path):
    network = two_port(0, 1, 1, 0, np.linspace(0.1e9, 4e9, 391))
    with pytest.raises(DataError, match="does not cover"):
        sparams.figures(sparams.network(write(tmp_path / "b.dat", network)))


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such results file"):
        sparams.network(tmp_path / "absent.dat")


@pytest.mark.parametrize("case", ["sparams_short_row.dat", "sparams_no_s21.dat", "sparams_text_value.dat"])
def test_garbled_file(case, cases):
    with pytest.raises(DataError):
        sparams.network(cases / case)


def test_main_fails_on_missing_file(tmp_path):
    assert sparams.main(["sparams", str(tmp_path)]) == 1
