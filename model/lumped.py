"""Coils, routes, ground bonds, fixed capacitances and nodal reduction."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import coilnet, spiral
from model.blocks import PINS, ROOT, BlockError

BOLTZMANN = 1.380649e-23
PACKAGE = ROOT / "benches" / "package.spice"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BlockError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


SIGNAL_COILS = ["ls", "ld1", "lg", "tcoil"]
GROUNDS = ("vss_in", "vss", "vss_out")
BOARD = "0"


@dataclass
class Coil:
    """One signal-path coil: its pi model, a node a terminal, the route from each terminal's pin, and its ground."""

    name: str
    model: spiral.PiModel
    nodes: list
    routes: list
    ground: str

    @property
    def pins(self):
        return [route.start for route in self.routes]


def read_coils(table=spiral.TABLE, netlists=None):
    """The signal path's coils and the rfout route, from the coil table and the floorplan.

    The follower's supply choke is left out, since the model's core pin data
    are measured with it and its routes in place.
    """
    try:
        _, models, route_list, rfout_route = coilnet.build(table)
    except (spiral.SpiralError, OSError) as error:
        raise BlockError(f"coil table: {error}") from None

    # Refuse netlists that the table has moved on from
    # The benches simulate coils.spice and wires.spice while the model follows
    # the table, so a stale netlist would show up as a model error.
    if netlists is not None:
        for name, text in [("coils.spice", coilnet.coils_netlist(models)),
                           ("wires.spice", coilnet.wires_netlist(route_list, rfout_route))]:
            path = Path(netlists) / name
            if not path.is_file() or path.read_text() != text:
                raise BlockError(f"{path} does not follow {table}: run python3 -m model.coilnet")

    by_end = {route.end: route for route in route_list}
    coils = {}
    for name in SIGNAL_COILS:
        if name not in models:
            raise BlockError(f"{table}: no coil {name}")
        model = models[name]
        terminals = ["a", "tap", "b"] if model.spiral.tap else ["a", "b"]
        wanted = [terminal for terminal in coilnet.CONNECTIONS[name] if terminal != "ground"]
        if terminals != wanted:
            raise BlockError(f"{table}: coil {name} has the terminals {terminals}, its pins want {wanted}")
        nodes = [f"{name}_{terminal}" for terminal in terminals]
        routes = [by_end[node] for node in nodes]
        ground = coilnet.CONNECTIONS[name]["ground"]
        if ground not in GROUNDS:
            raise BlockError(f"coil {name}: its ground {ground} is no ground pin of the model")
        for route in routes:
            if route.start not in PINS:
                raise BlockError(f"route {route.name}: {route.start} is no pin of the model")
            if route.ground != ground:
                raise BlockError(f"route {route.name}: returns to {route.ground}, its coil to {ground}")
        coils[name] = Coil(name, model, nodes, routes, ground)
    if rfout_route.ground not in GROUNDS:
        raise BlockError(f"route {rfout_route.name}: its ground {rfout_route.ground} is no ground pin of the model")
    return coils, rfout_route


def read_shunt_capacitors(path, grounds=GROUNDS + (BOARD,)):
    """Capacitors from a node to a ground in a netlist, summed by node and ground; the board is None."""
    shunts = {}
    for node, other, value in re.findall(r"(?im)^c\w+\s+(\w+)\s+(\w+)\s+(\S+)\s*$", Path(path).read_text()):
        if other.lower() in grounds:
            key = (node.lower(), None if other == BOARD else other.lower())
            shunts[key] = shunts.get(key, 0.0) + spice_number(value)
    return shunts


def with_ground(admittance):
    """A network's nodal admittance to its ground, with the ground added as the last node.

    Each row and column of the result sums to zero, so the network can be
    stamped on a ground that is itself a node of a larger one.
    """
    count = admittance.shape[-1]
    total = np.zeros(admittance.shape[:-2] + (count + 1, count + 1), complex)
    total[..., :count, :count] = admittance
    total[..., :count, count] = -admittance.sum(axis=-1)
    total[..., count, :count] = -admittance.sum(axis=-2)
    total[..., count, count] = admittance.sum(axis=(-2, -1))
    return total


def route_admittance(route, frequency, celsius):
    """Nodal admittance of a route on (start, end, ground): series R and L, and half its capacitance at each end."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    ohms = route.resistance() * (1 + spiral.SHEET_TEMPCO * (celsius - 27))
    series = 1 / (ohms + 1j * omega * route.inductance())
    matrix = series[:, None, None] * np.array([[1, -1], [-1, 1]])
    matrix = matrix + (1j * omega * route.capacitance() / 2)[:, None, None] * np.eye(2)
    return with_ground(matrix)


@dataclass
class Bond:
    """One ground pin's path to the board: resistors, bond wires and the wires' coupling, by node."""

    pin: str
    resistors: list
    wires: list
    couplings: list

    def network(self, frequency, kelvin):
        """Admittance and noise correlation at the pin, the board being ideal ground.

        Each noisy resistor has a series noise voltage of 4kTR, so the nodal
        short-circuit currents are A^T Z^-1 e, with A the branches' incidence
        and Z their impedances and mutual inductances.
        """
        omega = 2 * np.pi * np.asarray(frequency, float)
        branches = [(first, second) for first, second, _, _ in self.resistors] + [(first, second) for _, first, second, _ in self.wires]
        names = sorted({node for branch in branches for node in branch} - {BOARD}, key=lambda node: node != "pin")
        if "pin" not in names or all(BOARD not in branch for branch in branches):
            raise BlockError(f"the bond on {self.pin} does not join it to the board")
        incidence = np.zeros((len(branches), len(names)))
        for row, (first, second) in enumerate(branches):
            if first != BOARD:
                incidence[row, names.index(first)] += 1
            if second != BOARD:
                incidence[row, names.index(second)] -= 1

        # Set the branch impedances and noise voltages
        impedance = np.zeros((len(omega), len(branches), len(branches)), complex)
        voltage_noise = np.zeros(len(branches))
        for row, (_, _, ohms, noisy) in enumerate(self.resistors):
            impedance[:, row, row] = ohms
            voltage_noise[row] = 4 * BOLTZMANN * kelvin * ohms if noisy else 0.0
        offset = len(self.resistors)
        wire_rows = {name: offset + row for row, (name, _, _, _) in enumerate(self.wires)}
        henries = {name: value for name, _, _, value in self.wires}
        for name, row in wire_rows.items():
            impedance[:, row, row] = 1j * omega * henries[name]
        for first, second, coupling in self.couplings:
            mutual = 1j * omega * coupling * np.sqrt(henries[first] * henries[second])
            impedance[:, wire_rows[first], wire_rows[second]] += mutual
            impedance[:, wire_rows[second], wire_rows[first]] += mutual

        # Stamp the branches and reduce to the pin
        through = np.linalg.inv(impedance) @ incidence
        nodes = Nodes(frequency, names)
        nodes.add(names, incidence.T @ through, np.swapaxes(through, 1, 2) @ (voltage_noise[:, None] * np.conj(through)))
        return nodes.reduce(["pin"])


def _words(path):
    """A netlist's lines as words, comments dropped and continuation lines joined."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = re.sub(r"\s*=\s*", "=", line.split("$")[0].strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"{path}:{number}: a continuation with no line before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.lower().split()))
    return lines


def _settings(words, where):
    settings = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise BlockError(f"{where}: not a setting: {word!r}")
        settings[name] = value
    return settings


def _value(word, scopes, where):
    """A number, or a {name} found in the innermost scope that has it."""
    match = re.fullmatch(r"\{(\w+)\}", word)
    if not match:
        try:
            return spice_number(word)
        except BlockError:
            raise BlockError(f"{where}: not a value: {word!r}") from None
    for scope in scopes:
        if match[1] in scope:
            return _value(scope[match[1]], scopes[1:], where)
    raise BlockError(f"{where}: no parameter {match[1]}")


def read_package(path=PACKAGE):
    """Each ground pin's bond network, from the package's ground subcircuits and their instances."""
    parameters, circuits, instances = {}, {}, []
    inside = None
    for number, words in _words(path):
        where = f"{path}:{number}"
        if words[0] == ".param":
            parameters.update(_settings(words[1:], where))
        elif words[0] == ".subckt":
            if "params:" not in words or words.index("params:") != 4:
                raise BlockError(f"{where}: a bond subcircuit has the pins (pin, board) and then params:")
            inside = words[1]
            circuits[inside] = (words[2:4], _settings(words[5:], where), [])
        elif words[0] == ".ends":
            inside = None
        elif inside is not None:
            circuits[inside][2].append((number, words))
        elif words[0].startswith("x"):
            instances.append((number, words))

    bonds = {}
    for number, words in instances:
        where = f"{path}:{number}"
        if len(words) < 4 or words[1] not in GROUNDS or words[2] != BOARD:
            raise BlockError(f"{where}: not a ground bond from a ground pin to the board: {' '.join(words)}")
        if words[1] in bonds:
            raise BlockError(f"{where}: a second bond on {words[1]}")
        if words[3] not in circuits:
            raise BlockError(f"{where}: no subcircuit {words[3]}")
        (pin, board), defaults, elements = circuits[words[3]]
        scopes = [_settings(words[4:], where), defaults, parameters]
        rename = {pin: "pin", board: BOARD}
        resistors, wires, couplings = [], [], []
        for line, element in elements:
            where = f"{path}:{line}"
            kind = element[0][0]
            if kind in "rl" and len(element) >= 4:
                first, second = (rename.get(node, node) for node in element[1:3])
                value = _value(element[3], scopes, where)
                if kind == "r":
                    noisy = _value(_settings(element[4:], where).get("noisy", "1"), scopes, where)
                    resistors.append((first, second, value, noisy != 0))
                elif len(element) == 4:
                    wires.append((element[0], first, second, value))
                else:
                    raise BlockError(f"{where}: a bond wire takes no settings: {' '.join(element)}")
            elif kind == "k" and len(element) == 4:
                couplings.append((element[1], element[2], _value(element[3], scopes, where)))
            else:
                raise BlockError(f"{where}: not a resistor, wire or coupling: {' '.join(element)}")
        names = {name for name, _, _, _ in wires}
        for first, second, coupling in couplings:
            if first not in names or second not in names or not 0 <= coupling < 1:
                raise BlockError(f"{path}: {words[3]} couples {first} and {second} by {coupling}")
        if any(value <= 0 for _, _, value, _ in resistors) or any(value <= 0 for _, _, _, value in wires):
            raise BlockError(f"{path}: {words[3]} has an element of no value on {words[1]}")
        bonds[words[1]] = Bond(words[1], resistors, wires, couplings)
    if missing := [ground for ground in GROUNDS if ground not in bonds]:
        raise BlockError(f"{path}: no bond on {', '.join(missing)}")
    return bonds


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
        """Place a block's matrices on these nodes; None is ground and drops its row and column.

        A node named twice gets the sum of its rows and columns, as when a
        route starts on the ground that its capacitance returns to.
        """
        placement = np.zeros((len(nodes), len(self.names)))
        for position, node in enumerate(nodes):
            if node is not None:
                placement[position, self.names.index(node)] = 1
        self.admittance += placement.T @ admittance @ placement
        self.noise += placement.T @ noise @ placement

    def add_passive(self, nodes, admittance, kelvin):
        self.add(nodes, admittance, passive_noise(admittance, kelvin))

    def add_capacitor(self, node, farads, ground=None):
        admittance = (2j * np.pi * self.frequency * farads)[:, None, None] * np.array([[1, -1], [-1, 1]])
        self.add([node, ground], admittance, np.zeros_like(admittance))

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
