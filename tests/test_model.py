"""Behavioural model tests."""

import dataclasses
import re

import numpy as np
import pytest

from model import blocks, coilnet, spiral
from model.amplifier import OWNER, STAGES, Z0, Amplifier, chain_noise, coil_stage, fit_curve, noise_factor, shunt_stage, two_port
from model.blocks import BlockError
from model.coilnet import Route
from model.lumped import BOLTZMANN, PACKAGE, Nodes, read_coils, read_package, route_admittance, with_ground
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


def end_to_end_inductance(model, frequency):
    """Inductance from td_r to fol_g of a T-coil's pi model, the tap left open."""
    admittance = spiral.admittance(model, frequency, 27)
    nodes = Nodes(frequency, ["td_r", "tap", "fol_g"])
    nodes.add(["td_r", "tap", "fol_g"], admittance, np.zeros_like(admittance))
    end_to_end, _ = nodes.reduce(["td_r", "fol_g"])
    return (1 / end_to_end[0, 0, 0]).imag / (2 * np.pi * frequency[0])


def with_mutual(model, half_a, half_b, mutual):
    values = {"whole": half_a + half_b + 2 * mutual, "a": half_a, "b": half_b, "mutual": mutual}
    return dataclasses.replace(model, inductance=values)


def test_tcoil_series_inductance_and_sign():
    print("checking the T-coil's end-to-end inductance for both signs of k")
    frequency = np.array([1e6])
    model = spiral.pi_model(spiral.Spiral("tcoil", 4, 10, 2, 160, 2))
    half_a, half_b, coupling = 2e-9, 1e-9, 0.5
    mutual = coupling * np.sqrt(half_a * half_b)
    for sign in (1, -1):
        inductance = end_to_end_inductance(with_mutual(model, half_a, half_b, sign * mutual), frequency)
        print(f"  k {sign * coupling:+.1f}: {inductance * 1e9:.4f} nH")

        # Allow 1 %: the capacitance across the coil moves the reading by about R^2 C / L
        assert inductance == pytest.approx(half_a + half_b + 2 * sign * mutual, rel=1e-2)


def test_drawn_tcoil_is_series_aiding():
    print("checking that the drawn T-coil's halves aid each other from td_r to fol_g")
    frequency = np.array([1e6])
    coils, _ = read_coils()
    model = coils["tcoil"].model
    values = model.inductance
    drawn = end_to_end_inductance(model, frequency)
    opposed = end_to_end_inductance(with_mutual(model, values["a"], values["b"], -values["mutual"]), frequency)
    print(f"  k {model.coupling:.3f}: {drawn * 1e9:.3f} nH, {opposed * 1e9:.3f} nH with the halves opposed")
    assert model.coupling > 0
    assert drawn > opposed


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
    assert matrix.shape == (3, len(blocks.PINS), len(blocks.PINS))
    assert np.allclose(matrix, -1e-3)


def test_missing_block_file_fails(tmp_path):
    print("checking that a missing admittance file fails")
    write_admittances(tmp_path)
    (tmp_path / "admittance_fol_g.dat").unlink()
    with pytest.raises(BlockError):
        blocks.read_admittances(tmp_path)


def test_missing_ground_admittance_fails(tmp_path):
    print("checking that a missing ground pin's admittance file or column fails")
    for ground in ("vss_in", "vss", "vss_out"):
        print(f"  {ground}")
        write_admittances(tmp_path)
        (tmp_path / f"admittance_{ground}.dat").unlink()
        with pytest.raises(BlockError):
            blocks.read_admittances(tmp_path)

    # Drop the ground's column from another pin's run
    write_admittances(tmp_path)
    path = tmp_path / "admittance_rfin.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words[:-2]) for words in lines) + "\n")
    with pytest.raises(BlockError):
        blocks.read_admittances(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    print("checking that a garbled admittance file fails")
    write_admittances(tmp_path)
    path = tmp_path / "admittance_cs_d.dat"
    path.write_text(path.read_text().replace("1e-3", "nan", 1))
    with pytest.raises(BlockError):
        blocks.read_admittances(tmp_path)


def write_noise(folder, frequency, own_a, own_b, correlation, pair=("rfin", "cg_d")):
    ratio = 1 / (2 * np.pi * frequency * blocks.QUADRATURE_FARADS)
    values = {pin: np.full(len(frequency), 1e-24) for pin in blocks.PINS}
    values[pair[0]], values[pair[1]] = own_a, own_b
    for first, second in blocks.CORRELATED_PAIRS:
        a, b = values[first], values[second]
        cross = correlation if (first, second) == pair else 0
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


def test_ground_correlation_is_read_for_its_stage(tmp_path):
    print("checking the correlation of each ground with its own stage's pins")
    frequency = np.array([2e9, 4e9])
    own_a, own_b = np.array([4e-22, 4e-22]), np.array([9e-22, 9e-22])
    correlation = np.array([-5e-22 + 1e-22j, -4e-22 - 2e-22j])
    for pair in [("rfin", "vss_in"), ("cs_d", "vss"), ("rfout", "vss_out")]:
        print(f"  {pair[0]} with {pair[1]}")
        write_noise(tmp_path, frequency, own_a, own_b, correlation, pair)
        matrix = blocks.read_noise(tmp_path, frequency)
        first, second = (blocks.PINS.index(pin) for pin in pair)
        assert np.allclose(matrix[:, first, second], correlation, rtol=1e-6)
        assert np.allclose(matrix[:, second, first], np.conj(correlation), rtol=1e-6)

        # Leave the other stages' grounds uncorrelated with this pair
        for ground in ("vss_in", "vss", "vss_out"):
            if ground != pair[1]:
                assert np.all(matrix[:, first, blocks.PINS.index(ground)] == 0)


def test_missing_ground_noise_fails(tmp_path):
    print("checking that a missing ground noise or ground pair file fails")
    frequency = np.array([2e9, 4e9])
    density = np.array([4e-22, 4e-22])
    for name in ("vss_out", "cs_d_minus_vss", "rfin_minus_quad_vss_in"):
        print(f"  noise_{name}.dat")
        write_noise(tmp_path, frequency, density, density, np.zeros(2))
        (tmp_path / f"noise_{name}.dat").unlink()
        with pytest.raises(BlockError):
            blocks.read_noise(tmp_path, frequency)


def test_noise_groups_are_the_stages():
    print("checking that each noise group holds the pins that one stage owns")
    for number, group in enumerate(blocks.NOISE_GROUPS):
        assert group == [pin for pin in blocks.PINS if OWNER[pin] == number]
        assert set(group) <= set(STAGES[number][1])


def test_core_deck_measures_every_pin_and_pair():
    print("checking that the core deck shorts every pin and runs every pair that the reader wants")
    text = (blocks.ROOT / "benches" / "model_core.sp").read_text()
    assert re.findall(r"(?m)^vshort_(\w+) ", text) == blocks.PINS
    for pin in blocks.PINS:
        assert re.search(rf"(?m)^cblock_{pin} short_{pin} \w+ 1$", text)
        assert re.search(rf"(?m)^hsense_{pin} sense_{pin} 0 vshort_{pin} 1$", text)
    loops = re.findall(r"(?m)^foreach pin (.+)$", text)
    assert loops and all(loop.split() == blocks.PINS for loop in loops)
    columns = re.search(r"wrdata admittance_\{\$pin\}\.dat (.+)", text)[1].split()
    assert columns == [f"i(vshort_{pin})" for pin in blocks.PINS]

    # Each pair's loop pairs one first pin with the seconds it lists
    pairs = []
    for seconds, first in re.findall(r"(?m)^foreach second (.+)\n  noise v\(sense_(\w+),sense_", text):
        pairs += [(first, second) for second in seconds.split()]
    print(f"  {len(pairs)} pairs")
    assert pairs == blocks.CORRELATED_PAIRS
    for second in {second for _, second in pairs}:
        assert re.search(rf"(?m)^xquad_{second} sense_{second} quad_{second} quadrature$", text)


def test_operating_point_file_is_read(tmp_path):
    print("checking the core deck's supply current and a garbled copy")
    path = tmp_path / "operating_point.txt"
    path.write_text("supply_ma 13.6323\n")
    assert blocks.read_operating_point(tmp_path) == pytest.approx(13.6323)
    for garbled in ("supply_ma\n", "supply_ma 13.6 mA\n", "supply_ma x\n"):
        path.write_text(garbled)
        with pytest.raises(BlockError):
            blocks.read_operating_point(tmp_path)
    path.unlink()
    with pytest.raises(BlockError):
        blocks.read_operating_point(tmp_path)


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


def table_copy(folder, name, row):
    """The coil table with the named coil's row replaced, or dropped when row is empty."""
    text, count = re.subn(rf"(?m)^[ \t]*\{{{name}\s[^}}]*\}}[ \t]*\n", row and f"    {row}\n", spiral.TABLE.read_text(), count=1)
    assert count == 1
    path = folder / "coils.tcl"
    path.write_text(text)
    return path


def table_row(coil):
    return f"{{{coil.name} {coil.turns} {coil.width:g} {coil.spacing:g} {coil.outer:g} {coil.tap}}}"


def test_missing_signal_coil_fails(tmp_path):
    print("checking that a table without a signal-path coil fails")
    with pytest.raises(BlockError):
        read_coils(table_copy(tmp_path, "lg", ""))


def test_unreadable_coil_row_fails(tmp_path):
    print("checking that a garbled coil row fails")
    row = table_row(spiral.read_table()["ld1"])
    with pytest.raises(BlockError):
        read_coils(table_copy(tmp_path, "ld1", row.replace(" ", " x", 1)))


def test_tcoil_without_tap_fails(tmp_path):
    print("checking that a T-coil drawn without a tap fails, since cs_d would be left open")
    tcoil = spiral.read_table()["tcoil"]
    with pytest.raises(BlockError):
        read_coils(table_copy(tmp_path, "tcoil", table_row(dataclasses.replace(tcoil, tap=0))))


def test_stale_netlist_fails(tmp_path):
    print("checking that a coil or route netlist that no longer follows the table fails")
    _, models, route_list, rfout_route = coilnet.build()
    (tmp_path / "coils.spice").write_text(coilnet.coils_netlist(models))
    (tmp_path / "wires.spice").write_text(coilnet.wires_netlist(route_list, rfout_route))
    read_coils(netlists=tmp_path)
    for name in ("coils.spice", "wires.spice"):
        path = tmp_path / name
        fresh = path.read_text()
        path.write_text(fresh.replace("tc1=", "tc1=1", 1))
        with pytest.raises(BlockError):
            read_coils(netlists=tmp_path)
        path.write_text(fresh)


def test_coils_keep_the_signal_path_only():
    print("checking that the signal path's coils reach their pins and the supply choke is left out")
    coils, rfout_route = read_coils()
    assert set(coils) == {"ls", "ld1", "lg", "tcoil"}
    assert coils["ls"].pins == ["rfin", "vss_in"]
    assert coils["ld1"].pins == ["cg_supply", "cg_d"]
    assert coils["lg"].pins == ["cg_d", "cs_in"]
    assert coils["tcoil"].pins == ["td_r", "cs_d", "fol_g"]
    assert coils["tcoil"].nodes == ["tcoil_a", "tcoil_tap", "tcoil_b"]
    assert rfout_route.start == "rfout"


def test_table_value_reaches_the_model(tmp_path):
    print("checking that a changed outer size in the table changes L_S in the model")
    frequency = np.array([1e6])
    omega = 2 * np.pi * frequency[0]
    ls = spiral.read_table()["ls"]
    for outer in (ls.outer + 10, ls.outer + 30):
        changed = dataclasses.replace(ls, outer=outer)
        model = read_coils(table_copy(tmp_path, "ls", table_row(changed)))[0]["ls"].model
        expected = spiral.current_sheet(ls.turns, outer, changed.inner_size(ls.turns, outer))
        admittance = spiral.admittance(model, frequency, 27)

        # Take the series branch alone: the capacitance across the coil shares the off-diagonal term
        series = -1 / (admittance[0, 0, 1] + 1j * omega * model.across())
        print(f"  outer {outer:g} um: {series.imag / omega * 1e9:.3f} nH, current sheet {expected * 1e9:.3f} nH")
        assert model.spiral.outer == outer
        assert series.imag / omega == pytest.approx(expected, rel=1e-9)


def test_route_is_series_then_half_its_capacitance_at_each_end():
    print("checking a route's series impedance against temperature and its end capacitances")
    frequency = np.array([1e9, 4e9])
    route = Route("test", "cs_d", "tcoil_tap", 250.0)
    omega = 2 * np.pi * frequency
    for celsius in (-40, 27, 85):
        admittance = route_admittance(route, frequency, celsius)
        series = -1 / admittance[:, 0, 1]
        ohms = route.resistance() * (1 + spiral.SHEET_TEMPCO * (celsius - 27))
        print(f"  {celsius} C: {series[1].real:.3f} ohm")
        assert np.allclose(series, ohms + 1j * omega * route.inductance())
        for end in (0, 1):
            assert np.allclose(admittance[:, end, :2].sum(axis=1), 1j * omega * route.capacitance() / 2)
            assert np.allclose(admittance[:, 2, end], -1j * omega * route.capacitance() / 2)
        assert np.allclose(admittance.sum(axis=2), 0)


def test_route_from_its_own_ground_keeps_only_its_far_capacitance():
    print("checking a route that starts on the ground its capacitance returns to")
    frequency = np.array([1e9, 4e9])
    omega = 2 * np.pi * frequency
    route = Route("ls_b", "vss_in", "ls_b", 400.0, "vss_in")
    admittance = route_admittance(route, frequency, 27)
    nodes = Nodes(frequency, ["vss_in", "ls_b"])
    nodes.add(["vss_in", "ls_b", "vss_in"], admittance, np.zeros_like(admittance))
    expected = -admittance[:, 0, 1] + 1j * omega * route.capacitance() / 2
    assert np.allclose(nodes.admittance[:, 1, 1], expected)
    assert np.allclose(nodes.admittance[:, 0, 1], -expected)
    assert np.allclose(nodes.admittance.sum(axis=2), 0)


def test_coil_goes_to_the_first_stage_that_holds_its_pins():
    print("checking the stage of each coil, with its pins in both orders")
    for pins, stage in [(["rfin", "vss_in"], 0), (["cg_d", "cs_in"], 0), (["td_r", "cs_d", "fol_g"], 1)]:
        assert coil_stage(pins) == stage
        assert coil_stage(list(reversed(pins))) == stage
    with pytest.raises(BlockError):
        coil_stage(["rfin", "rfout"])
    with pytest.raises(BlockError):
        coil_stage(["vss_in", "vss"])


def package_copy(folder, *changes):
    """The package netlist with each (old, new) text replaced once."""
    text = PACKAGE.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = folder / "package.spice"
    path.write_text(text)
    return path


def bond_impedance(path_ohms, wires, henries, frequency, coupling=0.5, wire_ohms=0.1):
    """A ground pin's path and its parallel wires, each pair coupled, by hand."""
    omega = 2 * np.pi * frequency
    wire = wire_ohms + 1j * omega * henries * (1 + coupling * (wires - 1))
    return path_ohms + wire / wires


def test_bond_follows_the_package(tmp_path):
    print("checking each ground bond's impedance and noise against the package netlist")
    frequency = np.array([1e9, 4e9, 8e9])
    kelvin = 300.0
    path = package_copy(tmp_path, (".param ground_wire=0.5n", ".param ground_wire=0.8n"),
                        ("xbond_mid vss 0 ground_one path=0.84", "xbond_mid vss 0 ground_one path=2.5"))
    bonds = read_package(path)
    for ground, path_ohms, wires in [("vss_in", 0.13, 2), ("vss", 2.5, 1), ("vss_out", 0.1, 2)]:
        admittance, noise = bonds[ground].network(frequency, kelvin)
        expected = bond_impedance(path_ohms, wires, 0.8e-9, frequency)
        print(f"  {ground}: {1 / admittance[1, 0, 0]:.3f} ohm at 4 GHz")
        assert np.allclose(1 / admittance[:, 0, 0], expected)
        assert np.allclose(noise[:, 0, 0], 4 * BOLTZMANN * kelvin * np.real(1 / expected))

    # Quiet resistors make a quiet bond
    quiet = read_package(package_copy(tmp_path, (".param package_noise=1", ".param package_noise=0")))
    assert np.allclose(quiet["vss"].network(frequency, kelvin)[1], 0)


@pytest.mark.parametrize("old, new", [
    ("lwire1 pad wire1 {wire}", "lwire1 pad wire1 {wire"),
    ("rpath pin pad {path} noisy={package_noise}", "rpath pin pad"),
    ("kwires lwire1 lwire2 0.5", "kwires lwire1 lwire3 0.5"),
    ("lwire pad wire_end {wire}", "lwire pad wire_end {length}"),
    ("xbond_mid vss 0 ground_one", "xbond_mid vss 0 ground_three"),
    ("xbond_out vss_out 0", "xbond_out vss_out vss"),
    ("xbond_in vss_in 0 ground_two path=0.13", "xbond_in vss_in 0 ground_two path=-0.13"),
    ("xbond_mid vss 0 ground_one path=0.84 wire={ground_wire}", ""),
])
def test_garbled_package_line_fails(tmp_path, old, new):
    print(f"checking that the package line {new or '(none)'!r} fails")
    with pytest.raises(BlockError):
        read_package(package_copy(tmp_path, (old, new)))


def test_capacitor_on_another_stages_ground_fails():
    print("checking that a pad returning to another stage's ground fails")
    assert shunt_stage("rfin", "vss_in") == 0
    assert shunt_stage("rfout", None) == 2
    with pytest.raises(BlockError):
        shunt_stage("rfin", "vss_out")
    with pytest.raises(BlockError):
        shunt_stage("vdd", "vss")


def transistor(core, index, gate, source, drain, gm):
    """Stamp a transconductance from gate to source, its current from drain to source."""
    for row, sign in [(drain, 1), (source, -1)]:
        core[:, index[row], index[gate]] += sign * gm
        core[:, index[row], index[source]] -= sign * gm


def test_cascade_counts_each_coil_route_and_bond_once(tmp_path):
    print("checking the three-stage cascade against one nodal solution stamped by hand")
    frequency = np.linspace(1e9, 8e9, 8)
    omega = 2 * np.pi * frequency
    count = len(blocks.PINS)
    index = {pin: position for position, pin in enumerate(blocks.PINS)}
    celsius = 85
    kelvin = celsius + 273.15

    # Build a core with no branch between stages: pin capacitance and loss, one transistor a stage on its ground
    core = np.zeros((len(frequency), count, count), complex)
    for pin, position in index.items():
        core[:, position, position] = 2e-3 + 1j * omega * 150e-15
    transistor(core, index, "vss_in", "rfin", "cg_d", 40e-3)
    transistor(core, index, "cs_in", "vss", "cs_d", 30e-3)
    transistor(core, index, "fol_g", "rfout", "vss_out", 25e-3)
    bridge = 1j * omega * 50e-15
    for first, second, sign in [("td_r", "td_r", 1), ("fol_g", "fol_g", 1), ("td_r", "fol_g", -1), ("fol_g", "td_r", -1)]:
        core[:, index[first], index[second]] += sign * bridge

    # Give each stage's pins their own channel noise, correlated between drain and source
    noise = np.zeros_like(core)
    for pin, position in index.items():
        noise[:, position, position] = 4 * BOLTZMANN * kelvin * 2e-3
    for source, drain, gm in [("rfin", "cg_d", 40e-3), ("vss", "cs_d", 30e-3), ("rfout", "vss_out", 25e-3)]:
        for first, second, sign in [(source, source, 1), (drain, drain, 1), (source, drain, -1), (drain, source, -1)]:
            noise[:, index[first], index[second]] += sign * 4 * BOLTZMANN * kelvin * gm

    coils, rfout_route = read_coils()
    shunts = {("rfin", "vss_in"): 100e-15, ("rfout", "vss_out"): 100e-15 + rfout_route.capacitance()}
    bonds = read_package(package_copy(tmp_path, ("xbond_mid vss 0 ground_one path=0.84", "xbond_mid vss 0 ground_one path=1.7")))
    amplifier = Amplifier(frequency, core, noise, coils, shunts, bonds, celsius)

    # Solve the whole network at once, each ground on its bond by hand
    nodes = Nodes(frequency, list(blocks.PINS) + [node for coil in coils.values() for node in coil.nodes])
    nodes.add(list(blocks.PINS), core, noise)
    for (node, ground), farads in shunts.items():
        nodes.add_capacitor(node, farads, ground)
    for coil in coils.values():
        nodes.add_passive(coil.nodes + [coil.ground], with_ground(spiral.admittance(coil.model, frequency, celsius)), kelvin)
        for route, end in zip(coil.routes, coil.nodes):
            nodes.add_passive([route.start, end, route.ground], route_admittance(route, frequency, celsius), kelvin)
    for ground, path_ohms, wires in [("vss_in", 0.13, 2), ("vss", 1.7, 1), ("vss_out", 0.1, 2)]:
        admittance = (1 / bond_impedance(path_ohms, wires, 0.5e-9, frequency))[:, None, None]
        nodes.add_passive([ground], admittance, kelvin)
    whole = two_port(frequency, *nodes.reduce(["rfin", "rfout"]))

    gap = np.abs(20 * np.log10(np.abs(amplifier.whole.s[:, 1, 0] / whole.s[:, 1, 0])))
    noise_gap = np.abs(10 * np.log10(noise_factor(amplifier.whole) / noise_factor(whole)))
    print(f"  largest S21 gap {gap.max():.2e} dB, largest NF gap {noise_gap.max():.2e} dB")
    assert gap.max() < 1e-9
    assert np.allclose(amplifier.whole.s, whole.s, atol=1e-9)
    assert noise_gap.max() < 1e-9

    # The model's own nodal solution is the same network
    assert np.allclose(amplifier.nodal().s, whole.s, atol=1e-9)


def test_bond_values_reach_the_model(tmp_path):
    print("checking that a softer cascode ground degenerates M2 and lowers the model's gain")
    frequency = np.array([4e9])
    count = len(blocks.PINS)
    index = {pin: position for position, pin in enumerate(blocks.PINS)}
    core = np.zeros((len(frequency), count, count), complex)
    for position in index.values():
        core[:, position, position] = 20e-3
    transistor(core, index, "vss_in", "rfin", "cg_d", 40e-3)
    transistor(core, index, "cs_in", "vss", "cs_d", 30e-3)
    transistor(core, index, "fol_g", "rfout", "vss_out", 25e-3)
    coils, _ = read_coils()
    gains = []
    for path_ohms in (0.84, 5.0):
        bonds = read_package(package_copy(tmp_path, ("path=0.84", f"path={path_ohms}")))
        amplifier = Amplifier(frequency, core, np.zeros_like(core), coils, {}, bonds, 27)
        gains.append(abs(amplifier.whole.s[0, 1, 0]))
        print(f"  vss path {path_ohms} ohm: S21 {20 * np.log10(gains[-1]):.2f} dB")
    assert gains[1] < gains[0]
