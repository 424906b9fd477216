"""Behavioural model of the amplifier as three cascaded noisy two-ports."""

from pathlib import Path

import numpy as np
import skrf

from model import blocks
from model.blocks import BlockError
from model.lumped import BOLTZMANN, GROUNDS, Nodes, coil, read_coils, read_shunt_capacitors, tcoil

T0 = 290.0
Z0 = 50.0
BAND = (3.1e9, 4.8e9)
CENTRE = 4e9
COMPRESSION_FIT_DB = 3.0

# Stages, their core pins and the pins whose own admittance and noise they hold
STAGES = [
    ("common-gate stage and load", ["rfin", "cg_d", "cg_supply"], ["rfin", "cs_in"]),
    ("cascode and T-coil", ["cs_in", "cs_d", "td_r", "fol_g"], ["cs_in", "fol_g"]),
    ("follower", ["fol_g", "rfout"], ["fol_g", "rfout"]),
]
OWNER = {"rfin": 0, "cg_d": 0, "cg_supply": 0, "cs_in": 1, "cs_d": 1, "td_r": 1, "fol_g": 2, "rfout": 2}
TONE_STAGES = [("rfin", "cs_in"), ("cs_in", "fol_g"), ("fol_g", "rfout")]


def stage_blocks(core_admittance, core_noise):
    """Each stage's share of the core's pin matrices.

    A pin that two stages touch (fol_g) keeps its own admittance and noise in
    the stage that owns it. The other stage gets only the branches from that
    pin to its own pins, read from the pin's row, and the owner gives them up.
    Entries between pins of different stages are left out.
    """
    shares = []
    for _, pins, _ in STAGES:
        index = [blocks.PINS.index(pin) for pin in pins]
        shares.append([core_admittance[:, index][:, :, index].copy(), core_noise[:, index][:, :, index].copy()])
    for number, (_, pins, _) in enumerate(STAGES):
        for position, pin in enumerate(pins):
            if OWNER[pin] == number:
                continue
            admittance, noise = shares[number]
            branches = -(admittance[:, position, :].sum(axis=1) - admittance[:, position, position])
            owner = shares[OWNER[pin]][0]
            owner_position = STAGES[OWNER[pin]][1].index(pin)
            owner[:, owner_position, owner_position] -= branches
            admittance[:, position, position] = branches
            noise[:, position, :] = 0
            noise[:, :, position] = 0
    return shares


def chain_noise(network, admittance_noise):
    """Chain (ABCD) noise correlation from the admittance one: C_A = T C_Y T^H with T = [[0, B], [1, D]].

    Hillbrand and Russer, "An efficient method for computer aided noise
    analysis of linear amplifier networks", the transformation table.
    """
    chain = network.a
    transform = np.zeros_like(chain)
    transform[:, 0, 1] = chain[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = chain[:, 1, 1]
    return transform @ admittance_noise @ np.conj(np.swapaxes(transform, 1, 2))


def two_port(frequency, admittance, admittance_noise):
    span = skrf.Frequency.from_f(frequency, unit="hz")
    network = skrf.Network(frequency=span, s=skrf.network.y2s(admittance, z0=Z0), z0=Z0)
    network.noise = chain_noise(network, admittance_noise)
    network.noise_freq = span
    return network


def noise_factor(network, source_ohms=Z0):
    """F from the chain noise sources for a source at 290 K.

    The source's open-circuit noise is joined by v_n + Zs i_n, so
    F = 1 + (C11 + 2 Re(C12 Zs*) + C22 |Zs|^2) / (4 k T0 Re(Zs)).
    """
    noise = network.noise
    added = noise[:, 0, 0] + 2 * np.real(noise[:, 0, 1] * np.conj(source_ohms)) + noise[:, 1, 1] * abs(source_ohms) ** 2
    return 1 + np.real(added) / (4 * BOLTZMANN * T0 * np.real(source_ohms))


def fit_curve(amplitude, gain):
    """Complex gain against input amplitude as a0 (1 + c1 u + c2 u^2 + c3 u^3), u the squared amplitude.

    This is the envelope form of an odd memoryless nonlinearity (Razavi,
    "RF Microelectronics", the chapter on nonlinearity). Steps past
    COMPRESSION_FIT_DB of compression are left out.
    """
    drop = -20 * np.log10(np.abs(gain) / abs(gain[0]))
    beyond = np.nonzero(drop > COMPRESSION_FIT_DB)[0]
    used = np.arange(beyond[0] if len(beyond) else len(gain))
    if len(used) < 5:
        raise BlockError(f"only {len(used)} tone steps lie within {COMPRESSION_FIT_DB} dB of compression")
    power = amplitude[used] ** 2
    design = np.vander(power, 4, increasing=True)
    coefficients, *_ = np.linalg.lstsq(design, gain[used], rcond=None)
    fitted = design @ coefficients
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted / gain[used])))))
    return coefficients[1:] / coefficients[0], error_db, float(amplitude[used[-1]])


class Amplifier:
    """Three stages from the core's pin data, the coils as lumped elements, and each stage's compression."""

    def __init__(self, frequency, core_admittance, core_noise, coils, shunts, kelvin, tone=None):
        self.frequency = np.asarray(frequency)
        self.kelvin = kelvin
        self.coils = coils
        shares = stage_blocks(core_admittance, core_noise)
        self.stages = []
        for number, ((name, pins, ports), (admittance, noise)) in enumerate(zip(STAGES, shares)):
            nodes = Nodes(self.frequency, sorted(set(pins) | set(ports), key=lambda pin: blocks.PINS.index(pin)))
            nodes.add(pins, admittance, noise)
            for node, farads in shunts.items():
                if node in nodes.names and OWNER.get(node) == number:
                    nodes.add_capacitor(node, farads)
            self._add_coils(nodes, number)
            self.stages.append(two_port(self.frequency, *nodes.reduce(ports)))
            self.stages[-1].name = name
        self.whole = self.stages[0] ** self.stages[1] ** self.stages[2]
        self.curves = None
        if tone is not None:
            self.fit_compression(*tone)

    def _add_coils(self, nodes, number):
        """Place each coil in the stage that holds all its ends and owns the first of them."""
        (a_start, a_end, half_a), (b_start, b_end, half_b), coupling = self.coils["tcoil"]
        if a_end != b_start:
            raise BlockError("the T-coil's halves do not share a tap")
        elements = [([first, second], coil(self.frequency, inductance).y)
                    for name, (first, second, inductance) in self.coils.items() if name != "tcoil"]
        elements.append(([a_start, a_end, b_end], tcoil(self.frequency, half_a, half_b, coupling)))
        for ends, admittance in elements:
            ends = [None if end in GROUNDS else end for end in ends]
            if all(end is None or end in nodes.names for end in ends) and number == min(OWNER[end] for end in ends if end):
                nodes.add_passive(ends, admittance, self.kelvin)

    @classmethod
    def from_folder(cls, folder, kelvin, root=blocks.ROOT):
        frequency, admittance = blocks.read_admittances(folder)
        noise = blocks.read_noise(folder, frequency)
        coils = read_coils(Path(root) / "spice" / "coils.spice")
        shunts = read_shunt_capacitors(Path(root) / "spice" / "wires.spice")
        for node, farads in read_shunt_capacitors(Path(root) / "benches" / "environment.spice").items():
            shunts[node] = shunts.get(node, 0.0) + farads
        return cls(frequency, admittance, noise, coils, shunts, kelvin, blocks.read_tone(folder))

    # small-signal figures
    def s21_db(self):
        return 20 * np.log10(np.abs(self.whole.s[:, 1, 0]))

    def s11_db(self):
        return 20 * np.log10(np.abs(self.whole.s[:, 0, 0]))

    def nf_db(self):
        return 10 * np.log10(noise_factor(self.whole))

    def at(self, values, frequency=CENTRE):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise BlockError(f"{frequency:.4g} Hz lies outside the model's sweep")
        return float(np.interp(frequency, self.frequency, values))

    def in_band(self, values):
        inside = (self.frequency >= BAND[0] - 1) & (self.frequency <= BAND[1] + 1)
        return values[inside]

    def stage_gains(self, frequency=CENTRE):
        """Input impedance and each stage's voltage gain at one frequency, with the 50 ohm load."""
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        load = Z0
        gains = []
        for stage in reversed(self.stages):
            (a, b), (c, d) = stage.a[index]
            gains.insert(0, load / (a * load + b))
            load = (a * load + b) / (c * load + d)
        return load, gains

    # compression
    def fit_compression(self, powers, phasors):
        self.curves = []
        self.tone_gains = []
        for first, second in TONE_STAGES:
            gain = phasors[second] / phasors[first]
            coefficients, error_db, reach = fit_curve(np.abs(phasors[first]), gain)
            self.curves.append((coefficients, error_db, reach))
            self.tone_gains.append(gain[0])

    def output_voltage(self, envelope_in):
        """rfout's envelope for the source's open-circuit envelope, through each stage's curve at 4 GHz."""
        if self.curves is None:
            raise BlockError("the model has no compression curves")
        impedance, gains = self.stage_gains()
        voltage = np.asarray(envelope_in, complex) * impedance / (impedance + Z0)
        for gain, (coefficients, _, _) in zip(gains, self.curves):
            power = np.abs(voltage) ** 2
            voltage = voltage * gain * (1 + coefficients[0] * power + coefficients[1] * power**2 + coefficients[2] * power**3)
        return voltage

    def single_tone(self, input_dbm):
        source = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(input_dbm, float) / 10))
        output = self.output_voltage(source)
        return 10 * np.log10(np.abs(output) ** 2 / (2 * Z0) / 1e-3)

    def ip1db_dbm(self):
        """Input power where the gain at 4 GHz has fallen 1 dB, within the fitted curves' reach."""
        levels = np.arange(-60.0, -5.0, 0.05)
        gain = self.single_tone(levels) - levels
        drop = gain[0] - gain
        above = np.nonzero(drop >= 1.0)[0]
        if len(above) == 0:
            raise BlockError("the model's gain does not fall 1 dB below -5 dBm")
        last = above[0]
        crossing = levels[last - 1] + (1.0 - drop[last - 1]) / (drop[last] - drop[last - 1]) * (levels[last] - levels[last - 1])
        impedance, gains = self.stage_gains()
        amplitude = abs(np.sqrt(8 * Z0 * 1e-3 * 10 ** (crossing / 10)) * impedance / (impedance + Z0))
        for gain_k, (coefficients, _, reach) in zip(gains, self.curves):
            if amplitude > reach:
                raise BlockError("the 1 dB point lies beyond a stage's fitted curve")
            amplitude *= abs(gain_k)
        return float(crossing)

    def two_tone(self, input_dbm, points=256):
        """Output power of one tone and of the lower third-order product, in dBm, for equal tones of this power each.

        The tones sit on envelope bins 1 and 2 of one beat period, so the lower
        product 2 f1 - f2 falls on bin 0.
        """
        source = np.sqrt(8 * Z0 * 1e-3 * 10 ** (input_dbm / 10))
        time = np.arange(points) / points
        envelope = source * (np.exp(2j * np.pi * time) + np.exp(4j * np.pi * time))
        spectrum = np.fft.fft(self.output_voltage(envelope)) / points
        to_dbm = lambda amplitude: 10 * np.log10(np.abs(amplitude) ** 2 / (2 * Z0) / 1e-3)
        return to_dbm(spectrum[1]), to_dbm(spectrum[0])

