"""Square met5 spirals: inductance, loss and pi model from the drawn geometry."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
UM = 1e-6
CENTRE_HZ = 4e9

# Metal stack, Magic's extraction rules for the kit (height, thickness in um)
MET5_THICKNESS = 1.26
MET4_THICKNESS = 0.845
MET5_SHEET = 0.0285          # ohm/sq at 27 C
MET4_SHEET = 0.047
SHEET_TEMPCO = 3.5e-3        # 1/K
MET5_AREA = 6.32e-18         # F/um2 to the substrate over field
MET5_FRINGE = 38.85e-18      # F/um of edge to the substrate
MET4_AREA = 8.42e-18
MET4_FRINGE = 36.68e-18
MET5_OVER_MET4 = 68.33e-18   # F/um2
MET5_EDGE_OVER_MET4 = 82.82e-18   # F/um of met5 edge onto met4
MET4_EDGE_UNDER_MET5 = 46.98e-18  # F/um of met4 edge onto met5
MET5_SIDEWALL = 155e-18      # F/um x um: coupling is MET5_SIDEWALL / (spacing + 0.5 um)
SIDEWALL_OFFSET = 0.5
FRINGE_HALO = 8.0            # um, beyond which a neighbour neither shields nor couples

# Substrate under the spiral (assumed p-type, not a kit figure)
SUBSTRATE_OHM_M = 0.1
SILICON_PERMITTIVITY = 11.7 * 8.854e-12

# Mohan, Hershenson, Boyd and Lee, current-sheet coefficients for a square spiral
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.27, 2.07, 0.18, 0.13

TABLE = Path(__file__).resolve().parent.parent / "layout" / "coils.tcl"


class SpiralError(Exception):
    pass


@dataclass(frozen=True)
class Spiral:
    """One square spiral, sizes in um; tap counts turns from the outer end (0: no tap)."""

    name: str
    turns: int
    width: float
    spacing: float
    outer: float
    tap: int = 0

    def __post_init__(self):
        if self.turns < 1 or not 0 <= self.tap < self.turns:
            raise SpiralError(f"{self.name}: {self.turns} turns with a tap at {self.tap}")
        if self.inner_size(self.turns, self.outer) <= 2 * self.width:
            raise SpiralError(f"{self.name}: no hollow left inside {self.turns} turns")

    @property
    def pitch(self):
        return self.width + self.spacing

    def inner_size(self, turns, outer):
        return outer - 2 * turns * self.width - 2 * (turns - 1) * self.spacing


def read_table(path=TABLE):
    """The coil table at the head of the layout script."""
    text = Path(path).read_text()
    block = re.search(r"set coil_table \{(.*?)\n\}", text, re.S)
    if not block:
        raise SpiralError(f"{path}: no coil_table")
    spirals = []
    for line in block[1].splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        row = re.fullmatch(r"\{(\w+)\s+(\d+)\s+(\d+(?:\.\d*)?)\s+(\d+(?:\.\d*)?)\s+(\d+(?:\.\d*)?)\s+(\d+)\}", line)
        if not row:
            raise SpiralError(f"{path}: unreadable coil row {line!r}")
        spirals.append(Spiral(row[1], int(row[2]), float(row[3]), float(row[4]), float(row[5]), int(row[6])))
    if not spirals:
        raise SpiralError(f"{path}: empty coil_table")
    return {spiral.name: spiral for spiral in spirals}


# Centreline

DIRECTIONS = [(0, 1), (1, 0), (0, -1), (-1, 0)]


def segments(spiral):
    """Centreline segments (x0, y0, x1, y1) in um from the outer end inwards, 4 a turn."""
    side = spiral.outer - spiral.width
    x = y = spiral.width / 2
    result = []
    for index in range(4 * spiral.turns):
        length = side if index == 0 else side - spiral.pitch * ((index - 1) // 2)
        dx, dy = DIRECTIONS[index % 4]
        result.append((x, y, x + dx * length, y + dy * length))
        x, y = x + dx * length, y + dy * length
    return result


def trace_length(parts):
    return sum(abs(x1 - x0) + abs(y1 - y0) for x0, y0, x1, y1 in parts)


# Inductance by the current-sheet expression

def current_sheet(turns, outer, inner):
    """L (H) of a square spiral: Mohan et al., 1999, eq. (3) with Table IV's square coefficients."""
    average = (outer + inner) / 2 * UM
    fill = (outer - inner) / (outer + inner)
    return (MU0 * turns ** 2 * average * SHEET_C1 / 2
            * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))


def sheet_inductances(spiral):
    """Whole coil, and for a tapped coil its outer and inner windings and their mutual inductance."""
    whole = current_sheet(spiral.turns, spiral.outer, spiral.inner_size(spiral.turns, spiral.outer))
    if not spiral.tap:
        return {"whole": whole}
    outer_turns, inner_turns = spiral.tap, spiral.turns - spiral.tap
    inner_outer = spiral.outer - 2 * outer_turns * spiral.pitch
    half_a = current_sheet(outer_turns, spiral.outer, spiral.inner_size(outer_turns, spiral.outer))
    half_b = current_sheet(inner_turns, inner_outer, spiral.inner_size(inner_turns, inner_outer))
    return {"whole": whole, "a": half_a, "b": half_b, "mutual": (whole - half_a - half_b) / 2}


# Inductance by partial inductances of the segments (Greenhouse, Grover)

def segment_self(length, width, thickness):
    """Self partial inductance (H) of a straight bar, Grover's expression for a rectangular section."""
    length, section = length * UM, (width + thickness) * UM
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / section) + 0.50049 + section / (3 * length))


def mean_distance(distance, width):
    """Geometric mean distance of two equal parallel strips, Greenhouse's series."""
    ratio = distance / width
    return distance * math.exp(-(1 / (12 * ratio ** 2) + 1 / (60 * ratio ** 4) + 1 / (168 * ratio ** 6)))


def filament_mutual(first, second, distance):
    """Mutual inductance (H) of two parallel filaments spanning [a0, a1] and [b0, b1] along one axis."""
    def term(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)
    (a0, a1), (b0, b1) = first, second
    return MU0 / (4 * math.pi) * (term(a1 - b0) + term(a0 - b1) - term(a1 - b1) - term(a0 - b0)) * UM


def parallel_mutual(one, other, width):
    """Signed mutual inductance of two segments; zero when they cross at right angles."""
    ax0, ay0, ax1, ay1 = one
    bx0, by0, bx1, by1 = other
    if (ax0 == ax1) != (bx0 == bx1):
        return 0.0
    if ax0 == ax1:
        span_a, span_b, distance = (ay0, ay1), (by0, by1), abs(bx0 - ax0)
    else:
        span_a, span_b, distance = (ax0, ax1), (bx0, bx1), abs(by0 - ay0)
    if distance == 0:
        return 0.0
    sense = 1 if (span_a[1] - span_a[0]) * (span_b[1] - span_b[0]) > 0 else -1
    return sense * filament_mutual(sorted(span_a), sorted(span_b), mean_distance(distance, width))


def partial_inductance(first, second, width, thickness):
    """L of the first group of segments, or M between two groups (H)."""
    if second is None:
        total = sum(segment_self(abs(x1 - x0) + abs(y1 - y0), width, thickness) for x0, y0, x1, y1 in first)
        total += 2 * sum(parallel_mutual(one, other, width)
                         for index, one in enumerate(first) for other in first[index + 1:])
        return total
    return sum(parallel_mutual(one, other, width) for one in first for other in second)


def segment_inductances(spiral, thickness=MET5_THICKNESS):
    parts = segments(spiral)
    whole = partial_inductance(parts, None, spiral.width, thickness)
    if not spiral.tap:
        return {"whole": whole}
    outer, inner = parts[:4 * spiral.tap], parts[4 * spiral.tap:]
    return {"whole": whole,
            "a": partial_inductance(outer, None, spiral.width, thickness),
            "b": partial_inductance(inner, None, spiral.width, thickness),
            "mutual": partial_inductance(outer, inner, spiral.width, thickness)}


# Loss

def skin_factor(thickness, frequency):
    """AC over DC resistance of a slab carrying current on both faces."""
    resistivity = MET5_SHEET * thickness * UM
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    x = thickness * UM / depth
    return x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))


def proximity_factor(width, spacing, frequency, sheet=MET5_SHEET):
    """Current crowding in the turns: Kuhn and Ibrahim, 2001, R = Rdc (1 + (f / f_crit)^2 / 10)."""
    critical = 3.1 / (2 * math.pi * MU0) * (width + spacing) * UM / (width * UM) ** 2 * sheet
    return 1 + (frequency / critical) ** 2 / 10


def trace_resistance(length, spiral, celsius):
    """Series resistance at 4 GHz of a met5 run of this length and the spiral's width and spacing."""
    sheet = MET5_SHEET * (1 + SHEET_TEMPCO * (celsius - 27))
    direct = sheet * length / spiral.width
    return direct * skin_factor(MET5_THICKNESS, CENTRE_HZ) * proximity_factor(spiral.width, spiral.spacing, CENTRE_HZ)


def q10_resistance(inductance):
    """Series resistance that gives the specification's Q of 10 at 4 GHz."""
    return 2 * math.pi * CENTRE_HZ * inductance / 10


# Capacitance with Magic's rules for metal5

def shielded_edges(parts, width, spacing):
    """Edge length of the turns, each side weighed by the fringe that a neighbour leaves it.

    A neighbour at edge spacing s inside the fringe halo passes (2/pi) atan(s/halo)
    of the fringe to the substrate. Magic's extraction of two parallel 10 um met5
    strips 2 and 4 um apart leaves 0.158 and 0.298 of the facing edge's fringe,
    within 1.5 % of this form.
    """
    pitch = width + spacing
    total = 0.0
    for index, one in enumerate(parts):
        x0, y0, x1, y1 = one
        vertical = x0 == x1
        span = sorted((y0, y1) if vertical else (x0, x1))
        length = span[1] - span[0] + width
        for side in (-1, 1):
            covered = 0.0
            for other in parts:
                if other is one:
                    continue
                ox0, oy0, ox1, oy1 = other
                if (ox0 == ox1) != vertical:
                    continue
                offset = (ox0 - x0) if vertical else (oy0 - y0)
                if abs(offset - side * pitch) > 1e-6:
                    continue
                other_span = sorted((oy0, oy1) if vertical else (ox0, ox1))
                covered += max(0.0, min(span[1], other_span[1]) - max(span[0], other_span[0]))
            covered = min(covered, length)
            fraction = 2 / math.pi * math.atan(spacing / FRINGE_HALO)
            total += (length - covered) + covered * fraction
    return total


def sidewall_per_um(spacing):
    return MET5_SIDEWALL / (spacing + SIDEWALL_OFFSET)


def adjacent_length(first, second, pitch):
    """Length along which segments of two groups run side by side one pitch apart."""
    total = 0.0
    for x0, y0, x1, y1 in first:
        vertical = x0 == x1
        span = sorted((y0, y1) if vertical else (x0, x1))
        for ox0, oy0, ox1, oy1 in second:
            if (ox0 == ox1) != vertical:
                continue
            offset = abs(ox0 - x0) if vertical else abs(oy0 - y0)
            if abs(offset - pitch) > 1e-6:
                continue
            other = sorted((oy0, oy1) if vertical else (ox0, ox1))
            total += max(0.0, min(span[1], other[1]) - max(span[0], other[0]))
    return total


@dataclass
class Capacitances:
    substrate: float      # F, every piece to the substrate
    between: float        # F, underpass to the windings (between the terminals)
    windings: float       # F, outer winding to inner winding across the tap (0 without a tap)
    turns: float          # F, turn-to-turn, reduced to the terminals


def crossing_capacitance(width, under_width, crossings):
    """Met4 lead under met5 turns: plate and the two fringes of each crossing."""
    plate = MET5_OVER_MET4 * width * under_width
    fringe = MET5_EDGE_OVER_MET4 * 2 * under_width + MET4_EDGE_UNDER_MET5 * 2 * width
    return crossings * (plate + fringe)


def capacitances(spiral):
    parts = segments(spiral)
    w, s, pitch = spiral.width, spiral.spacing, spiral.pitch
    length = trace_length(parts)

    # Leads: the underpass crosses every turn's bottom side but the last, the tap lead the outer winding's
    under_crossings = spiral.turns - 1
    tap_crossings = max(spiral.tap - 1, 0)
    crossed_area = w * w * (under_crossings + tap_crossings)
    under_length = under_crossings * pitch + w
    tap_length = tap_crossings * pitch + w if spiral.tap else 0.0

    # Substrate: met5 plate and fringe, less what the met4 leads cover, plus the leads themselves
    plate = MET5_AREA * (length * w + w * w - crossed_area)
    fringe = MET5_FRINGE * shielded_edges(parts, w, s)
    leads = (MET4_AREA * w + MET4_FRINGE * 2) * (under_length + tap_length)
    substrate = plate + fringe + leads

    between = crossing_capacitance(w, w, under_crossings)

    # Turn to turn: each gap holds about 1/turns of the coil's voltage
    gap_length = adjacent_length(parts, parts, pitch) / 2
    turns = sidewall_per_um(s) * gap_length / spiral.turns ** 2

    windings = 0.0
    if spiral.tap:
        outer, inner = parts[:4 * spiral.tap], parts[4 * spiral.tap:]
        windings = sidewall_per_um(s) * adjacent_length(outer, inner, pitch)
    return Capacitances(substrate, between, windings, turns)


def substrate_resistance(spiral):
    """Spreading resistance under the spiral's footprint, taken as a disc of equal area."""
    radius = spiral.outer * UM / math.sqrt(math.pi)
    return SUBSTRATE_OHM_M / (4 * radius)


def substrate_capacitance(ohms):
    """Capacitance of the same substrate path, which shares its geometry: R C = rho epsilon."""
    return SUBSTRATE_OHM_M * SILICON_PERMITTIVITY / ohms


# Pi model

@dataclass
class PiModel:
    spiral: Spiral
    inductance: dict       # current sheet: whole, and a, b, mutual for a tapped coil
    check: dict            # segments' partial inductances, the same keys
    resistance: dict       # ohm at 27 C: each winding's series resistance in the model
    geometric: dict        # ohm at 27 C: each winding's own at 4 GHz
    tempco: dict           # 1/K on each winding's resistance (0 where the Q of 10 sets it)
    capacitance: Capacitances
    substrate_ohms: float

    @property
    def coupling(self):
        values = self.inductance
        return values["mutual"] / math.sqrt(values["a"] * values["b"]) if self.spiral.tap else 0.0

    def own_q(self):
        """Q of the trace alone at 4 GHz, 27 C."""
        return 2 * math.pi * CENTRE_HZ * self.inductance["whole"] / sum(self.geometric.values())

    def shunt(self):
        """Capacitance from each terminal to the substrate node (F)."""
        parts = segments(self.spiral)
        total = self.capacitance.substrate
        if not self.spiral.tap:
            return {"a": total / 2, "b": total / 2}
        outer = trace_length(parts[:4 * self.spiral.tap]) / trace_length(parts)
        return {"a": total * outer / 2, "tap": total / 2, "b": total * (1 - outer) / 2}

    def across(self):
        """Capacitance from terminal a to terminal b (F): underpass, turn to turn and the windings."""
        caps = self.capacitance
        return caps.between + caps.turns + caps.windings

    def self_resonance(self):
        """Frequency (Hz) where the coil's input admittance turns capacitive, b grounded."""
        frequency = np.linspace(0.2e9, 40e9, 39801)
        omega = 2 * np.pi * frequency
        inductance = self.inductance["whole"]
        resistance = sum(self.resistance.values())
        series = 1 / (resistance + 1j * omega * inductance)
        shunt_a = self.shunt()["a"] + (self.shunt().get("tap", 0.0) / 2 if self.spiral.tap else 0.0)
        share = self.capacitance.substrate / shunt_a
        path = 1 / (1 / (self.substrate_ohms * share) + 1j * omega * substrate_capacitance(self.substrate_ohms) / share)
        substrate = 1 / (path + 1 / (1j * omega * shunt_a))
        admittance = series + substrate + 1j * omega * self.across()
        turned = np.nonzero(admittance.imag > 0)[0]
        return float(frequency[turned[0]]) if len(turned) else float("inf")


def winding_resistance(spiral, inductance, parts):
    geometric = trace_resistance(trace_length(parts), spiral, 27)
    floor = q10_resistance(inductance)
    return max(geometric, floor), geometric, (SHEET_TEMPCO if geometric >= floor else 0.0)


def pi_model(spiral):
    sheet = sheet_inductances(spiral)
    parts = segments(spiral)
    resistance, geometric, tempco = {}, {}, {}
    if spiral.tap:
        pieces = {"a": parts[:4 * spiral.tap], "b": parts[4 * spiral.tap:]}
    else:
        pieces = {"whole": parts}
    for key, piece in pieces.items():
        resistance[key], geometric[key], tempco[key] = winding_resistance(spiral, sheet[key], piece)
    return PiModel(spiral, sheet, segment_inductances(spiral), resistance, geometric, tempco,
                   capacitances(spiral), substrate_resistance(spiral))


def series_resistance(model, key, celsius):
    return model.resistance[key] * (1 + model.tempco[key] * (celsius - 27))


def admittance(model, frequency, celsius):
    """Nodal admittance on the terminals (a, b), or (a, tap, b) for a tapped coil, to ground."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    count = len(omega)
    shunts = model.shunt()
    ohms = model.substrate_ohms
    total = model.capacitance.substrate
    if model.spiral.tap:
        values = model.inductance
        branch = np.empty((count, 2, 2), complex)
        branch[:, 0, 0] = 1j * omega * values["a"] + series_resistance(model, "a", celsius)
        branch[:, 1, 1] = 1j * omega * values["b"] + series_resistance(model, "b", celsius)
        branch[:, 0, 1] = branch[:, 1, 0] = 1j * omega * values["mutual"]
        incidence = np.array([[1, -1, 0], [0, 1, -1]])
        matrix = incidence.T @ np.linalg.inv(branch) @ incidence
        order = ["a", "tap", "b"]
    else:
        series = 1 / (1j * omega * model.inductance["whole"] + series_resistance(model, "whole", celsius))
        matrix = series[:, None, None] * np.array([[1, -1], [-1, 1]])
        order = ["a", "b"]
    across = 1j * omega * model.across()
    matrix[:, 0, 0] += across
    matrix[:, -1, -1] += across
    matrix[:, 0, -1] -= across
    matrix[:, -1, 0] -= across
    for index, terminal in enumerate(order):
        share = total / shunts[terminal]
        path = 1 / (1 / (ohms * share) + 1j * omega * substrate_capacitance(ohms) / share)
        matrix[:, index, index] += 1 / (path + 1 / (1j * omega * shunts[terminal]))
    return matrix
