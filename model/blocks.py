"""Block simulations of the model and their results."""

import itertools
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.ngspice_data import DataError, read_table

ROOT = Path(__file__).resolve().parents[1]
PINS = ["rfin", "cg_d", "cg_supply", "cs_in", "cs_d", "td_r", "fol_g", "rfout", "vss_in", "vss", "vss_out"]

# Pins that share a stage's devices, each pair's noise correlation measured
NOISE_GROUPS = [["rfin", "cg_d", "cg_supply", "vss_in"], ["cs_in", "cs_d", "td_r", "vss"], ["fol_g", "rfout", "vss_out"]]
CORRELATED_PAIRS = [pair for group in NOISE_GROUPS for pair in itertools.combinations(group, 2)]
QUADRATURE_FARADS = 39.79e-12
TONE_NODES = ["rfin", "cs_in", "fol_g", "rfout"]
TONE_WINDOW = 2e-9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BlockError(DataError):
    """A block simulation that failed, or a block file that is missing or garbled."""


def prepare(deck, folder, header, netlist, hg=1):
    """Copy a bench deck into the run folder behind the corner's header and cells.

    Relative includes are made absolute from the deck's own folder. The mode
    is set again before the control block, since the last value of a
    parameter holds and the bench environment sets its own.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            body.append(f".param hg={hg}")
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        body.append(line)
    target = Path(folder) / deck.name
    target.write_text("\n".join([lines[0], *body]) + "\n")
    return target


def run(deck, folder):
    """Run one deck with ngspice in the folder; any error fails the block."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BlockError(f"{deck}: ngspice ended with status {status}: {'; '.join(errors[:3]) or 'see ' + str(log)}")


def simulate(folder, header, netlist, hg=1):
    """The core's pin admittances and noise currents, the stepped tone and the whole circuit's S-parameters."""
    for name in ["model_core.sp", "model_tone.sp", "sparam.sp"]:
        deck = prepare(ROOT / "benches" / name, folder, header, netlist, hg)
        print(f"model: running {name}", flush=True)
        run(deck, folder)


def read_operating_point(folder):
    """Supply current of the core deck's operating point, in mA."""
    path = Path(folder) / "operating_point.txt"
    match = re.fullmatch(r"supply_ma\s+(\S+)\s*", path.read_text() if path.is_file() else "")
    if not match:
        raise BlockError(f"{path}: no supply current")
    try:
        return float(match[1])
    except ValueError:
        raise BlockError(f"{path}: not a number: {match[1]!r}") from None


def read_admittances(folder):
    """Frequencies and the short-circuit admittance matrix of the core at its pins, grounds included.

    Column j comes from the run that drives pin j with 1 V; the sources' currents
    flow out of the pins, so the matrix takes their negative.
    """
    frequency = None
    matrix = None
    for column, pin in enumerate(PINS):
        table = _read(Path(folder) / f"admittance_{pin}.dat")
        names = [f"i(vshort_{other})" for other in PINS]
        if missing := [name for name in names if name not in table]:
            raise BlockError(f"admittance_{pin}.dat: no column {', '.join(missing)}")
        if frequency is None:
            frequency = table["frequency"].real
            matrix = np.zeros((len(frequency), len(PINS), len(PINS)), complex)
        elif len(table["frequency"]) != len(frequency) or np.any(table["frequency"].real != frequency):
            raise BlockError(f"admittance_{pin}.dat: its frequencies differ from the other pins'")
        for row, name in enumerate(names):
            matrix[:, row, column] = -table[name]
    return frequency, matrix


def _read(path):
    try:
        return read_table(path)
    except DataError as error:
        raise BlockError(str(error)) from None


def _noise_density(folder, name, frequency):
    table = _read(Path(folder) / f"noise_{name}.dat")
    if "onoise_spectrum" not in table:
        raise BlockError(f"noise_{name}.dat: no column onoise_spectrum")
    if len(table["frequency"]) != len(frequency) or np.any(table["frequency"].real != frequency):
        raise BlockError(f"noise_{name}.dat: its frequencies differ from the admittances'")
    density = table["onoise_spectrum"].real
    if np.any(density < 0):
        raise BlockError(f"noise_{name}.dat: a noise density is negative")
    return density**2


def read_noise(folder, frequency):
    """Correlation matrix of the core's short-circuit noise currents (A^2/Hz, one-sided).

    Each pin's own density is read directly. For each pair (a, b) in a stage,
    the difference a - b gives the real part and a - b/(j w C) the imaginary
    part. Pairs in different stages are taken as uncorrelated.
    """
    count = len(PINS)
    correlation = np.zeros((len(frequency), count, count), complex)
    for index, pin in enumerate(PINS):
        correlation[:, index, index] = _noise_density(folder, pin, frequency)
    for first, second in CORRELATED_PAIRS:
        a, b = PINS.index(first), PINS.index(second)
        own_a = correlation[:, a, a].real
        own_b = correlation[:, b, b].real
        difference = _noise_density(folder, f"{first}_minus_{second}", frequency)
        quadrature = _noise_density(folder, f"{first}_minus_quad_{second}", frequency)
        ratio = 1 / (2 * np.pi * frequency * QUADRATURE_FARADS)
        real = (own_a + own_b - difference) / 2
        imaginary = (quadrature - own_a - ratio**2 * own_b) / (2 * ratio)
        correlation[:, a, b] = real + 1j * imaginary
        correlation[:, b, a] = real - 1j * imaginary
    return correlation


def read_tone(folder):
    """Input power in dBm and the 4 GHz phasor at each tone node, one row a step."""
    path = Path(folder) / "tone_steps.txt"
    if not path.is_file():
        raise BlockError(f"{path}: no step table")
    powers, phasors = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0] != "step" or len(words) != 2 + 2 * len(TONE_NODES):
            raise BlockError(f"{path}:{number}: not a step line: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number: {line!r}") from None
        powers.append(values[0])
        pairs = np.array(values[1:]).reshape(-1, 2)
        phasors.append((pairs[:, 0] - 1j * pairs[:, 1]) * 2 / TONE_WINDOW)
    if len(powers) < 6:
        raise BlockError(f"{path}: {len(powers)} steps, too few for the stage curves")
    powers = np.array(powers)
    phasors = np.array(phasors)
    if np.any(np.diff(powers) <= 0):
        raise BlockError(f"{path}: input powers do not rise")
    if not np.all(np.isfinite(phasors)) or np.any(np.abs(phasors) == 0):
        raise BlockError(f"{path}: a phasor is zero or not finite")
    return powers, dict(zip(TONE_NODES, phasors.T))
