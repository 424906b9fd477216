"""Input compression point against amplifiers with known answers."""

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import compression
from measure.ngspice_data import DataError

STEPS = np.arange(-45.0, -4.0, 1.0)


def tanh_amplifier(input_dbm, gain_db, saturation_volts):
    """Peak output of A tanh(v / a) for a matched 50 ohm source, with A / a the small-signal gain."""
    gain = 10 ** (gain_db / 20)
    available = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(input_dbm) / 10))
    at_input = available / 2
    return saturation_volts * np.tanh(gain * at_input / saturation_volts)


def tanh_p1db(gain_db, saturation_volts):
    # Peak fundamental of A tanh(x sin) over x A: found by quadrature
    def fundamental(x):
        phase = np.linspace(0, 2 * np.pi, 4097)[:-1]
        return 2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase))

    x = brentq(lambda x: fundamental(x) / x - 10 ** (-1 / 20), 0.1, 3)
    at_input = x * saturation_volts / 10 ** (gain_db / 20)
    return 10 * np.log10((2 * at_input) ** 2 / (8 * 50) / 1e-3)


def fundamental_of_tanh(input_dbm, gain_db, saturation_volts):
    gain = 10 ** (gain_db / 20)
    at_input = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(input_dbm) / 10)) / 2
    phase = np.linspace(0, 2 * np.pi, 4097)[:-1]
    return np.array([2 * np.mean(saturation_volts * np.tanh(gain * v * np.sin(phase) / saturation_volts) * np.sin(phase)) for v in at_input])


@pytest.mark.parametrize("gain_db,saturation", [(17.5, 0.25), (12.0, 0.5)])
def test_tanh_amplifier(gain_db, saturation):
    amplitude = fundamental_of_tanh(STEPS, gain_db, saturation)
    point, small = compression.input_p1db(STEPS, amplitude)
    assert small == pytest.approx(gain_db, abs=0.01)
    assert point == pytest.approx(tanh_p1db(gain_db, saturation), abs=0.05)


def test_factor_of_two_in_amplitude_moves_gain_not_point():
    amplitude = fundamental_of_tanh(STEPS, 17.5, 0.25)
    point, small = compression.input_p1db(STEPS, amplitude)
    point2, small2 = compression.input_p1db(STEPS, 2 * amplitude)
    assert small2 - small == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert point2 == pytest.approx(point, abs=1e-9)


def test_linear_drop_is_interpolated():
    # Gain flat at 15 dB, then falling 0.4 dB per dB of input from -30 dBm: 1 dB down at -27.5 dBm
    gain = 15 - 0.4 * np.clip(STEPS + 30, 0, None)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((STEPS + gain) / 10))
    point, _ = compression.input_p1db(STEPS, amplitude)
    assert point == pytest.approx(-27.5, abs=1e-9)


def test_no_compression_in_sweep():
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((STEPS + 10) / 10))
    with pytest.raises(DataError, match="no compression point"):
        compression.input_p1db(STEPS, amplitude)


def test_step_table(tmp_path):
    path = tmp_path / "p1db_steps.txt"
    path.write_text("".join(f"step {p:g} {a:.6e}\n" for p, a in zip(STEPS, fundamental_of_tanh(STEPS, 17.5, 0.25))))
    input_dbm, amplitude = compression.read_steps(path)
    assert input_dbm[0] == -45 and len(amplitude) == len(STEPS)
    assert compression.main(["compression", str(tmp_path)]) == 0


@pytest.mark.parametrize("text", ["step -40 1e-3\nstep -39 abc\nstep -38 1e-3\nstep -37 1e-3\n",
                                  "step -40 1e-3\nstep -41 1e-3\nstep -38 1e-3\nstep -37 1e-3\n",
                                  "step -40 1e-3\n",
                                  "garbage\n"])
def test_garbled_steps(tmp_path, text):
    path = tmp_path / "p1db_steps.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        compression.read_steps(path)


def test_missing_steps(tmp_path):
    assert compression.main(["compression", str(tmp_path)]) == 1
