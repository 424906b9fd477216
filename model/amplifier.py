"""Behavioural model of the amplifier as three cascaded noisy two-ports."""

from pathlib import Path

import numpy as np
import skrf

from model import blocks, spiral
from model.blocks import BlockError
from model.lumped import BOLTZMANN, Nodes, read_coils, read_package, read_shunt_capacitors, route_admittance, with_ground

T0 = 290.0
Z0 = 50.0
BAND = (3.1e9, 4.8e9)
CENTRE = 4e9
COMPRESSION_FIT_DB = 3.0

# Stages, their core pins with their own ground, and their ports
STAGES = [
    ("common-gate stage and load", ["rfin", "cg_d", "cg_supply", "vss_in"], ["rfin", "cs_in"]),
    ("cascode and T-coil", ["cs_in", "cs_d", "td_r", "fol_g", "vss"], ["cs_in", "fol_g"]),
    ("follower", ["fol_g", "rfout", "vss_out"], ["fol_g", "rfout"]),
]

# The stage that holds each pin's own admittance and noise
OWNER = {"rfin": 0, "cg_d": 0, "cg_supply": 0, "vss_in": 0, "cs_in": 1, "cs_d": 1, "td_r": 1, "vss": 1,
         "fol_g": 2, "rfout": 2, "vss_out": 2}
TONE_STAGES = [("rfin", "cs_in"), ("cs_in", "fol_g"), ("fol_g", "rfout")]


def stage_blocks(core_admittance, core_noise):
    """Each stage's share of the core's pin matrices.

    A pin that two stages touch (fol_g) keeps its own admittance and noise in
    the stage that owns it. The other stage gets only the branches from that
    pin to its own pins, read from the pin's row, and the owner gives them up.
    Entries between pins of different stages are left out, among them the
    coupling of the stages through vdd and their ground pins, which the nodal
    solution of Amplifier.nodal keeps.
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


def coil_stage(pins):
    """The stage that holds every pin of a coil, its ground among them, and owns the first of them."""
    if unknown := [pin for pin in pins if pin not in OWNER]:
        raise BlockError(f"a coil on {', '.join(pins)} reaches {', '.join(unknown)}, no pin of the model")
    number = min(OWNER[pin] for pin in pins)
    _, stage_pins, ports = STAGES[number]
    if outside := [pin for pin in pins if pin not in stage_pins and pin not in ports]:
        raise BlockError(f"a coil on {', '.join(pins)} reaches {', '.join(outside)} beyond the {STAGES[number][0]}")
    return number


def shunt_stage(node, ground):
    """The stage that owns a fixed capacitor's node, which must also hold its ground."""
    if node not in OWNER:
        raise BlockError(f"a capacitor on {node}, no pin of the model")
    number = OWNER[node]
    if ground is not None and ground not in STAGES[number][1]:
        raise BlockError(f"a capacitor from {node} returns to {ground}, beyond the {STAGES[number][0]}")
    return number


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
    """Three stages from the core's pin data, the coils and their routes, the bonds, and each stage's compression."""

    def __init__(self, frequency, core_admittance, core_noise, coils, shunts, bonds, celsius, tone=None):
        self.frequency = np.asarray(frequency)
        self.celsius = celsius
        self.kelvin = celsius + 273.15
        self.core = (core_admittance, core_noise)
        self.coils = coils
        self.shunts = shunts
        self.bonds = bonds

        # Sort the passive parts into the stages that hold their nodes
        placed = [{"coils": [], "shunts": {}, "bonds": []} for _ in STAGES]
        for coil in coils.values():
            placed[coil_stage(coil.pins + [coil.ground])]["coils"].append(coil)
        for (node, ground), farads in shunts.items():
            placed[shunt_stage(node, ground)]["shunts"][node, ground] = farads
        for ground, bond in bonds.items():
            placed[OWNER[ground]]["bonds"].append(bond)

        self.stages = []
        shares = stage_blocks(core_admittance, core_noise)
        for (name, pins, ports), (admittance, noise), parts in zip(STAGES, shares, placed):
            names = sorted(set(pins) | set(ports), key=lambda pin: blocks.PINS.index(pin))
            nodes = Nodes(self.frequency, names + [node for coil in parts["coils"] for node in coil.nodes])
            nodes.add(pins, admittance, noise)
            self._stamp(nodes, **parts)
            self.stages.append(two_port(self.frequency, *nodes.reduce(ports)))
            self.stages[-1].name = name
        self.cascade = self.stages[0] ** self.stages[1] ** self.stages[2]

        # Take the small-signal figures from the whole network in one piece
        # The cascade drops the core's entries between stages, which run through
        # vdd and the ground bonds and moved S21 by up to 0.9 dB from 1 to 8 GHz
        # once the coils' substrate and routes returned to the stage grounds.
        # The stages still carry the gains and curves of the compression model.
        self.whole = self.nodal()
        self.curves = None
        if tone is not None:
            self.fit_compression(*tone)

    def _stamp(self, nodes, coils, shunts, bonds):
        """Stamp coils with their routes, fixed capacitors and ground bonds on a network that holds their nodes.

        Each coil's substrate shunts and each route's capacitance return to the
        coil's ground pin, and each ground pin reaches the board through its bond.
        """
        for coil in coils:
            admittance = with_ground(spiral.admittance(coil.model, self.frequency, self.celsius))
            nodes.add_passive(coil.nodes + [coil.ground], admittance, self.kelvin)
            for route, end in zip(coil.routes, coil.nodes):
                admittance = route_admittance(route, self.frequency, self.celsius)
                nodes.add_passive([route.start, end, route.ground], admittance, self.kelvin)
        for (node, ground), farads in shunts.items():
            nodes.add_capacitor(node, farads, ground)
        for bond in bonds:
            nodes.add([bond.pin], *bond.network(self.frequency, self.kelvin))

    def nodal(self):
        """The same core, coils, routes, capacitors and bonds as one network, core entries between stages kept.

        The core's noise between stages is not measured and stays uncorrelated here too.
        """
        nodes = Nodes(self.frequency, list(blocks.PINS) + [node for coil in self.coils.values() for node in coil.nodes])
        nodes.add(list(blocks.PINS), *self.core)
        self._stamp(nodes, list(self.coils.values()), self.shunts, list(self.bonds.values()))
        return two_port(self.frequency, *nodes.reduce(["rfin", "rfout"]))

    @classmethod
    def from_folder(cls, folder, celsius, root=blocks.ROOT):
        frequency, admittance = blocks.read_admittances(folder)
        noise = blocks.read_noise(folder, frequency)
        coils, rfout_route = read_coils(Path(root) / "layout" / "coils.tcl", Path(root) / "spice")
        bonds = read_package(Path(root) / "benches" / "package.spice")

        # Keep the pads and the rfout route as shunts; every other route comes with its coil
        shunts = read_shunt_capacitors(Path(root) / "benches" / "environment.spice")
        key = (rfout_route.start, rfout_route.ground)
        shunts[key] = shunts.get(key, 0.0) + rfout_route.capacitance()
        return cls(frequency, admittance, noise, coils, shunts, bonds, celsius, blocks.read_tone(folder))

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

