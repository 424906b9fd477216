"""Behavioural model tests."""

import numpy as np
import pytest

from model import blocks
from model.amplifier import Z0, chain_noise, fit_curve, noise_factor, two_port
from model.blocks import BlockError
from model.lumped import BOLTZMANN, Nodes, read_coils, tcoil
from model.records import intercept

T0 = 290.0
FREQUENCY = np.array([1e9, 4e9, 8e9])


def attenuator(loss_db, kelvin=T0):
    """Matched T-pad in a 50 ohm system, with its resistors' noise."""
    k = 10 ** (loss_db / 20)
    series = Z0 * (k - 1) / (k + 1)
    shunt = 2 * Z0 * k / (k * k - 1)
    nodes = Nodes(FREQUENCY, ["in", "middle", "out"])
    for first, second, ohms in [("in", "middle", series), ("middle", "out", series), ("middle", None, shunt)]:
        conductance = np.full(len(FREQUENCY), 1 / ohms)[:, None, None] * np.array([[1, -1], [-1, 1]])
        nodes.add_passive([first, second], conductance, kelvin)
    return two_port(FREQUENCY, *nodes.reduce(["in", "out"]))


def gain_block(voltage_gain, input_noise=False):
    """Matched 50 ohm block with S21 = voltage_gain; optionally a 50 ohm resistor's noise at its input."""
    admittance = np.zeros((len(FREQUENCY), 2, 2), complex)
    admittance[:, 0, 0] = admittance[:, 1, 1] = 1 / Z0
    admittance[:, 1, 0] = -voltage_gain * 4 / (2 * Z0)
    noise = np.zeros_like(admittance)
    if input_noise:
        noise[:, 0, 0] = 4 * BOLTZMANN * T0 / Z0
    return two_port(FREQUENCY, admittance, noise)


def test_attenuator_gain_match_and_noise():
    print("checking a 6 dB pad against its textbook S-parameters and noise factor")
    pad = attenuator(6.0206)
    assert np.allclose(np.abs(pad.s[:, 1, 0]), 0.5, atol=1e-6)
    assert np.allclose(np.abs(pad.s[:, 0, 0]), 0, atol=1e-9)

    # a matched pad at 290 K has F equal to its loss
    assert np.allclose(noise_factor(pad), 4.0, rtol=1e-4)


def test_pad_then_gain_block_follows_friis():
    print("checking a pad and a noisy gain block in both orders")
    pad = attenuator(6.0206)
    block = gain_block(10.0, input_noise=True)
    assert np.allclose(noise_factor(block), 2.0, rtol=1e-6)

    # F = F1 + (F2 - 1)/G1
    forward = pad ** block
    assert np.allclose(np.abs(forward.s[:, 1, 0]), 5.0, rtol=1e-6)
    assert np.allclose(noise_factor(forward), 4.0 + (2.0 - 1) / 0.25, rtol=1e-4)
    backward = block ** pad
    assert np.allclose(np.abs(backward.s[:, 1, 0]), 5.0, rtol=1e-6)
    assert np.allclose(noise_factor(backward), 2.0 + (4.0 - 1) / 100.0, rtol=1e-4)


def test_swapped_ports_are_seen():
    print("checking that a mismatched L-section keeps its ports apart")
    nodes = Nodes(FREQUENCY, ["in", "out"])
    series = np.full(len(FREQUENCY), 1 / 50.0)[:, None, None] * np.array([[1, -1], [-1, 1]])
    nodes.add_passive(["in", "out"], series, T0)
    nodes.add_passive(["out", None], np.full((len(FREQUENCY), 2, 2), 1 / 50.0), T0)
    section = two_port(FREQUENCY, *nodes.reduce(["in", "out"]))

    # 50 ohm in series, then 50 ohm to ground: Zin = 50 + 25, Zout = 50 || 100
    assert np.allclose(section.s[:, 0, 0], (75 - 50) / (75 + 50))
    assert np.allclose(section.s[:, 1, 1], (100 / 3 - 50) / (100 / 3 + 50))


def test_chain_noise_of_a_series_resistor():
    print("checking the admittance-to-chain noise transformation on a series resistor")
    ohms = 30.0
    admittance = np.full(len(FREQUENCY), 1 / ohms)[:, None, None] * np.array([[1, -1], [-1, 1]])
    noise = 4 * BOLTZMANN * T0 / ohms * np.array([[1, -1], [-1, 1]]) * np.ones((len(FREQUENCY), 1, 1))
    network = two_port(FREQUENCY, admittance.astype(complex), noise.astype(complex))
    chain = chain_noise(network, noise.astype(complex))
    assert np.allclose(chain[:, 0, 0], 4 * BOLTZMANN * T0 * ohms)
    assert np.allclose(chain[:, 1, :], 0, atol=1e-30)


def test_tcoil_series_inductance_and_sign():
    print("checking the T-coil's end-to-end inductance for both signs of k")
    frequency = np.array([1e6])
    half_a, half_b, coupling = 2e-9, 1e-9, 0.5
    mutual = coupling * np.sqrt(half_a * half_b)
    for sign in (1, -1):
        admittance = tcoil(frequency, half_a, half_b, sign * coupling, terminal_farads=0)
        nodes = Nodes(frequency, ["td_r", "tap", "fol_g"])
        nodes.add(["td_r", "tap", "fol_g"], admittance, np.zeros_like(admittance))
        end_to_end, _ = nodes.reduce(["td_r", "fol_g"])
        impedance = 1 / end_to_end[0, 0, 0]
        inductance = impedance.imag / (2 * np.pi * frequency[0])
        assert inductance == pytest.approx(half_a + half_b + 2 * sign * mutual, rel=1e-6)


def test_stage_curve_fit_recovers_its_coefficients():
    print("checking the compression fit on a known cubic curve")
    amplitude = np.linspace(0.01, 0.3, 15)
    truth = np.array([-2.0 + 0.5j, -4.0, 10.0])
    power = amplitude**2
    gain = 3.0 * (1 + truth[0] * power + truth[1] * power**2 + truth[2] * power**3)
    coefficients, error_db, _ = fit_curve(amplitude, gain)
    assert np.allclose(coefficients, truth, rtol=1e-6)
    assert error_db < 1e-9


class CubicStage:
    """One matched stage with envelope gain g (1 + c |x|^2), for the two-tone reading."""

    def __init__(self, gain, cubic):
        self.gain, self.cubic = gain, cubic

    def two_tone(self, input_dbm, points=64):
        source = np.sqrt(8 * Z0 * 1e-3 * 10 ** (input_dbm / 10))
        time = np.arange(points) / points
        envelope = source / 2 * (np.exp(2j * np.pi * time) + np.exp(4j * np.pi * time))
        output = self.gain * envelope * (1 + self.cubic * np.abs(envelope) ** 2)
        spectrum = np.fft.fft(output) / points
        to_dbm = lambda amplitude: 10 * np.log10(np.abs(amplitude) ** 2 / (2 * Z0) / 1e-3)
        return to_dbm(spectrum[1]), to_dbm(spectrum[0])


def test_intercept_of_a_cubic_stage():
    print("checking the two-tone intercept against 1/|c| at the stage input")
    cubic = -4.0
    stage = CubicStage(5.0, cubic)

    # |x| at the intercept is 1/sqrt(|c|), and the source's open-circuit voltage is twice that
    expected = 10 * np.log10((2 / np.sqrt(abs(cubic))) ** 2 / (8 * Z0) / 1e-3)
    value, low, high, spread = intercept(stage)
    assert value == pytest.approx(expected, abs=0.01)
    assert low < high and spread < 0.1


def write_admittances(folder, count=3):
    names = " ".join(f"i(vshort_{pin}) i(vshort_{pin})" for pin in blocks.PINS)
    for pin in blocks.PINS:
        rows = [f"{f:.6e} " + " ".join("1e-3 0" for _ in blocks.PINS) for f in np.linspace(1e9, 2e9, count)]
        (folder / f"admittance_{pin}.dat").write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


def test_admittances_read_with_the_sign_of_pin_current(tmp_path):
    print("checking the admittance reader on a complete set")
    write_admittances(tmp_path)
    frequency, matrix = blocks.read_admittances(tmp_path)
    assert matrix.shape == (3, 8, 8)
    assert np.allclose(matrix, -1e-3)


def test_missing_block_file_fails(tmp_path):
    print("checking that a missing admittance file fails")
    write_admittances(tmp_path)
    (tmp_path / "admittance_fol_g.dat").unlink()
    with pytest.raises(BlockError):
        blocks.read_admittances(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    print("checking that a garbled admittance file fails")
    write_admittances(tmp_path)
    path = tmp_path / "admittance_cs_d.dat"
    path.write_text(path.read_text().replace("1e-3", "nan", 1))
    with pytest.raises(BlockError):
        blocks.read_admittances(tmp_path)


def write_noise(folder, frequency, own_a, own_b, correlation):
    ratio = 1 / (2 * np.pi * frequency * blocks.QUADRATURE_FARADS)
    values = {pin: np.full(len(frequency), 1e-24) for pin in blocks.PINS}
    values["rfin"], values["cg_d"] = own_a, own_b
    for first, second in blocks.CORRELATED_PAIRS:
        a, b = values[first], values[second]
        cross = correlation if (first, second) == ("rfin", "cg_d") else 0
        values[f"{first}_minus_{second}"] = a + b - 2 * np.real(cross)
        values[f"{first}_minus_quad_{second}"] = a + ratio**2 * b + 2 * ratio * np.imag(cross)
    for name, density in values.items():
        rows = [f"{f:.6e} {np.sqrt(d):.12e}" for f, d in zip(frequency, density)]
        (folder / f"noise_{name}.dat").write_text(" frequency onoise_spectrum\n" + "\n".join(rows) + "\n")


def test_noise_correlation_keeps_its_sign(tmp_path):
    print("checking the correlation read from the difference and quadrature runs")
    frequency = np.array([2e9, 4e9])
    own_a, own_b = np.array([4e-22, 4e-22]), np.array([9e-22, 9e-22])
    correlation = np.array([-3e-22 + 1e-22j, -2e-22 - 2e-22j])
    write_noise(tmp_path, frequency, own_a, own_b, correlation)
    matrix = blocks.read_noise(tmp_path, frequency)
    assert np.allclose(matrix[:, 0, 1], correlation, rtol=1e-6)
    assert np.allclose(matrix[:, 1, 0], np.conj(correlation), rtol=1e-6)


def test_garbled_tone_table_fails(tmp_path):
    print("checking that a tone table with a short line fails")
    lines = [f"step {-40 + 2 * n} " + " ".join(["1e-3"] * 8) for n in range(8)]
    lines[3] = "step -34 1e-3 2e-3"
    (tmp_path / "tone_steps.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError):
        blocks.read_tone(tmp_path)
    (tmp_path / "tone_steps.txt").unlink()
    with pytest.raises(BlockError):
        blocks.read_tone(tmp_path)


def test_coils_without_coupling_fail(tmp_path):
    print("checking that a coil file without the T-coil's coupling fails")
    text = (blocks.ROOT / "spice" / "coils.spice").read_text()
    path = tmp_path / "coils.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.lower().startswith("kt ")))
    with pytest.raises(BlockError):
        read_coils(path)
    assert read_coils(blocks.ROOT / "spice" / "coils.spice")["tcoil"][2] > 0


def test_coils_keep_the_signal_path_only():
    print("checking that the coil reader keeps the signal path's coils, on any ground, and leaves the supply choke out")
    coils = read_coils(blocks.ROOT / "spice" / "coils.spice")
    assert set(coils) == {"ls", "ld1", "lg", "tcoil"}
    assert coils["ls"][0] == "rfin" and coils["ls"][1] == "vss_in"
    assert abs(coils["ls"][2] - 8.54e-9) < 1e-12
    assert abs(coils["ld1"][2] - 5.36e-9) < 1e-12


def test_missing_signal_coil_fails(tmp_path):
    print("checking that a coil missing from the signal path fails, whatever its ground is called")
    text = (blocks.ROOT / "spice" / "coils.spice").read_text()
    path = tmp_path / "coils.spice"
    path.write_text(text.replace("xls rfin vss_in vss_in coil", "xlsx rfin vss_in vss_in coil"))
    with pytest.raises(BlockError):
        read_coils(path)
