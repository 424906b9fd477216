"""Records that only the model makes: two-tone IIP3 and wideband flatness."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import sparams
from measure.ngspice_data import DataError
from model.amplifier import BAND, Amplifier

FUNDAMENTAL_SLOPE = (0.99, 1.01)
PRODUCT_SLOPE = (2.97, 3.03)
SWEEP_DBM = np.arange(-80.0, -19.5, 0.5)
SPAN = (1e9, 8e9)


def corner_celsius(folder):
    """Temperature of the run, from the .temp line of its header."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise DataError(f"{header}: no header, so no temperature for the run")
    match = re.search(r"(?im)^\.temp\s+(\S+)", header.read_text())
    if not match:
        raise DataError(f"{header}: no .temp line")
    return float(match[1])


def intercept(amplifier, sweep=SWEEP_DBM):
    """Input third-order intercept per tone, and the input range where it was read.

    The intercept is Pin + (P1 - P3)/2 at each step where the fundamental
    rises with a slope of 1 and the lower product with a slope of 3, averaged
    over those steps.
    """
    fundamental, product = np.array([amplifier.two_tone(level) for level in sweep]).T
    slope_one = np.gradient(fundamental, sweep)
    slope_three = np.gradient(product, sweep)
    held = ((slope_one >= FUNDAMENTAL_SLOPE[0]) & (slope_one <= FUNDAMENTAL_SLOPE[1])
            & (slope_three >= PRODUCT_SLOPE[0]) & (slope_three <= PRODUCT_SLOPE[1]))
    if not held.any():
        raise DataError("the slopes of 1 and 3 hold nowhere in the sweep")
    readings = sweep[held] + (fundamental[held] - product[held]) / 2
    return float(readings.mean()), float(sweep[held].min()), float(sweep[held].max()), float(np.ptp(readings))


def flatness(amplifier, circuit, span=SPAN):
    """The model's and the circuit's in-band S21 range, and their largest gap from 1 to 8 GHz."""
    model_db = amplifier.s21_db()
    inside = (amplifier.frequency >= BAND[0] - 1) & (amplifier.frequency <= BAND[1] + 1)
    wide = (amplifier.frequency >= span[0] - 1) & (amplifier.frequency <= span[1] + 1)
    circuit_db = np.interp(amplifier.frequency, circuit.f, sparams.decibels(circuit.s[:, 1, 0]))
    return {
        "model_min_db": float(model_db[inside].min()),
        "model_spread_db": float(np.ptp(model_db[inside])),
        "circuit_min_db": float(circuit_db[inside].min()),
        "circuit_spread_db": float(np.ptp(circuit_db[inside])),
        "model_peak_db": float(model_db[wide].max()),
        "model_peak_ghz": float(amplifier.frequency[wide][np.argmax(model_db[wide])] / 1e9),
        "largest_gap_db": float(np.max(np.abs(model_db[wide] - circuit_db[wide]))),
    }, model_db, circuit_db


def run_folders(root):
    folders = sorted(path.parent for path in Path(root).glob("*/tone_steps.txt"))
    if not folders:
        raise DataError(f"{root}: no model run folder")
    return folders


def iip3_table(root):
    print("| corner | IIP3 per tone (dBm) | slopes of 1 and 3 hold (dBm per tone) | spread of the readings (dB) | model IP1dB (dBm) |")
    print("|---|---|---|---|---|")
    for folder in run_folders(root):
        print(f"model: two tones at {folder.name}", file=sys.stderr, flush=True)
        amplifier = Amplifier.from_folder(folder, corner_celsius(folder))
        value, low, high, spread = intercept(amplifier)
        print(f"| {folder.name} | {value:.2f} | {low:.1f} to {high:.1f} | {spread:.3f} | {amplifier.ip1db_dbm():.2f} |")


def flatness_table(root, curves=None):
    print("| run | model S21 min (dB) | model in-band spread (dB) | circuit S21 min (dB) | circuit in-band spread (dB) | model peak 1 to 8 GHz (dB at GHz) | largest model-circuit gap 1 to 8 GHz (dB) |")
    print("|---|---|---|---|---|---|---|")
    rows = []
    for folder in run_folders(root):
        print(f"model: wideband sweep at {folder.name}", file=sys.stderr, flush=True)
        amplifier = Amplifier.from_folder(folder, corner_celsius(folder))
        circuit = sparams.network(folder / "sparams.dat")
        record, model_db, circuit_db = flatness(amplifier, circuit)
        rows.append((folder.name, amplifier.frequency, model_db, circuit_db))
        print(f"| {folder.name} | {record['model_min_db']:.2f} | {record['model_spread_db']:.2f} | {record['circuit_min_db']:.2f} | "
              f"{record['circuit_spread_db']:.2f} | {record['model_peak_db']:.2f} at {record['model_peak_ghz']:.2f} | {record['largest_gap_db']:.2f} |")
    if curves:
        lines = ["run frequency_hz model_s21_db circuit_s21_db"]
        for name, frequency, model_db, circuit_db in rows:
            lines += [f"{name} {f:.6e} {m:.4f} {c:.4f}" for f, m, c in zip(frequency, model_db, circuit_db)]
        Path(curves).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) < 3 or argv[1] not in ("iip3", "flatness"):
        print("usage: python3 -m model.records iip3|flatness RUN_ROOT [CURVES_FILE]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "iip3":
            iip3_table(argv[2])
        else:
            flatness_table(argv[2], argv[3] if len(argv) > 3 else None)
    except DataError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
