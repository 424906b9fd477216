"""Coils, fixed capacitances and nodal reduction."""

import re
from pathlib import Path

import numpy as np
import skrf

from model.blocks import BlockError

BOLTZMANN = 1.380649e-23
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BlockError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


SIGNAL_COILS = ["ls", "ld1", "lg"]
GROUNDS = ("vss_in", "vss", "vss_out", "0")


def read_coils(path):
    """The signal path's coils: each single coil's nodes and L, and the T-coil's halves and k.

    The follower's supply choke is left out, since the model's core pin data
    are measured with it in place.
    """
    text = Path(path).read_text()
    coils = {}
    for name, first, second, value in re.findall(r"(?im)^x(\w+)\s+(\w+)\s+(\w+)\s+vss\w*\s+coil\s+l=(\S+)", text):
        if name.lower() in SIGNAL_COILS:
            coils[name.lower()] = (first, second, spice_number(value))
    # follow each half through its loss resistor to its far end
    halves = {}
    for name, first, middle, value in re.findall(r"(?im)^(lt[ab])\s+(\w+)\s+(\w+)\s+(\S+)", text):
        loss = re.search(rf"(?im)^r\w+\s+{middle}\s+(\w+)\s", text)
        if not loss:
            raise BlockError(f"{path}: no loss resistor after {name}")
        halves[name.lower()] = (first, loss[1], spice_number(value))
    coupling = re.search(r"(?im)^kt\s+(\w+)\s+(\w+)\s+(\S+)", text)
    for name in SIGNAL_COILS:
        if name not in coils:
            raise BlockError(f"{path}: no coil x{name}")
    if set(halves) != {"lta", "ltb"} or not coupling:
        raise BlockError(f"{path}: the T-coil's halves or coupling are missing")
    if [coupling[1].lower(), coupling[2].lower()] != ["lta", "ltb"]:
        raise BlockError(f"{path}: the coupling does not join lta to ltb")
    coils["tcoil"] = (halves["lta"], halves["ltb"], spice_number(coupling[3]))
    return coils


def read_shunt_capacitors(path, ground=GROUNDS):
    """Capacitors from a node to ground in a netlist, summed by node."""
    shunts = {}
    for node, other, value in re.findall(r"(?im)^c\w+\s+(\w+)\s+(\w+)\s+(\S+)\s*$", Path(path).read_text()):
        if other.lower() in ground:
            shunts[node] = shunts.get(node, 0.0) + spice_number(value)
    return shunts


def loss_ohms(inductance):
    """Series resistance of a coil for a Q of 10 at 4 GHz."""
    return 2 * np.pi * 4e9 * inductance / 10


def coil(frequency, inductance, terminal_farads=10e-15):
    """One coil as a scikit-rf two-port: terminal capacitance, L and its loss, terminal capacitance."""
    line = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z0=50)
    return (line.shunt_capacitor(terminal_farads) ** line.inductor(inductance)
            ** line.resistor(loss_ohms(inductance)) ** line.shunt_capacitor(terminal_farads))


def tcoil(frequency, half_a, half_b, coupling, terminal_farads=10e-15):
    """Nodal admittance of the T-coil on (td_r, tap, fol_g).

    Half A runs from td_r to the tap and half B from the tap to fol_g. The
    branch impedances with mutual inductance M = k sqrt(La Lb) are inverted and
    placed on the nodes through the branches' incidence (a coupled pair has no
    two-port form with a common ground).
    """
    omega = 2 * np.pi * np.asarray(frequency)
    mutual = coupling * np.sqrt(half_a * half_b)
    branch = np.empty((len(omega), 2, 2), complex)
    branch[:, 0, 0] = 1j * omega * half_a + loss_ohms(half_a)
    branch[:, 1, 1] = 1j * omega * half_b + loss_ohms(half_b)
    branch[:, 0, 1] = branch[:, 1, 0] = 1j * omega * mutual
    incidence = np.array([[1, -1, 0], [0, 1, -1]])
    admittance = incidence.T @ np.linalg.inv(branch) @ incidence
    admittance += (1j * omega * terminal_farads)[:, None, None] * np.eye(3)
    return admittance


def passive_noise(admittance, kelvin):
    """Correlation of a passive network's short-circuit noise currents (A^2/Hz, one-sided): 2kT (Y + Y^H)."""
    return 2 * BOLTZMANN * kelvin * (admittance + np.conj(np.swapaxes(admittance, -1, -2)))


class Nodes:
    """Admittance and noise correlation matrices of a small network, stamped node by node."""

    def __init__(self, frequency, names):
        self.frequency = np.asarray(frequency)
        self.names = list(names)
        size = (len(self.frequency), len(self.names), len(self.names))
        self.admittance = np.zeros(size, complex)
        self.noise = np.zeros(size, complex)

    def _index(self, nodes):
        return [self.names.index(node) for node in nodes]

    def add(self, nodes, admittance, noise):
        """Place a block's matrices on these nodes; None is ground and drops its row and column."""
        keep = [position for position, node in enumerate(nodes) if node is not None]
        index = self._index([nodes[position] for position in keep])
        grid = np.ix_(range(len(self.frequency)), index, index)
        self.admittance[grid] += admittance[:, keep][:, :, keep]
        self.noise[grid] += noise[:, keep][:, :, keep]

    def add_passive(self, nodes, admittance, kelvin):
        self.add(nodes, admittance, passive_noise(admittance, kelvin))

    def add_capacitor(self, node, farads):
        admittance = (2j * np.pi * self.frequency * farads)[:, None, None]
        self.add([node], admittance, np.zeros_like(admittance))

    def reduce(self, ports):
        """Two-port (or n-port) admittance and noise seen at the ports once the other nodes are left open.

        Y = Ypp - Ypi Yii^-1 Yip, and the noise currents map through
        T = [I, -Ypi Yii^-1], so C = T C T^H.
        """
        outer = self._index(ports)
        inner = [index for index in range(len(self.names)) if index not in outer]
        ypp = self.admittance[:, outer][:, :, outer]
        if not inner:
            return ypp, self.noise[:, outer][:, :, outer]
        ypi = self.admittance[:, outer][:, :, inner]
        yip = self.admittance[:, inner][:, :, outer]
        yii = self.admittance[:, inner][:, :, inner]
        through = -ypi @ np.linalg.inv(yii)
        transform = np.concatenate([np.broadcast_to(np.eye(len(outer)), through.shape[:1] + (len(outer), len(outer))), through], axis=2)
        order = outer + inner
        noise = self.noise[:, order][:, :, order]
        return ypp + through @ yip, transform @ noise @ np.conj(np.swapaxes(transform, 1, 2))
