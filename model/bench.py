"""Model bench: block simulations, the fitted model and the whole circuit's S21."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import sparams
from measure.ngspice_data import DataError, figure_line
from model import blocks
from model.amplifier import CENTRE, Amplifier


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; the model bench runs under signoff")
    return value


def report(amplifier, circuit, supply_ma):
    """Print the operating point, the stage table, the split's cost and the figures, the model's marked as such."""
    print(f"model: supply current at the core deck's operating point {supply_ma:.3f} mA")
    impedance, gains = amplifier.stage_gains()
    print(f"model: input impedance at 4 GHz {impedance.real:.1f} {impedance.imag:+.1f}j ohm")
    print("model: stage, voltage gain at 4 GHz from the pin data, from the tone's lowest step, curve fit error, curve reach")
    for stage, gain, tone_gain, (_, error_db, reach) in zip(amplifier.stages, gains, amplifier.tone_gains, amplifier.curves):
        print(f"model:   {stage.name}: {20 * np.log10(abs(gain)):.2f} dB, {20 * np.log10(abs(tone_gain)):.2f} dB, "
              f"{error_db:.3f} dB, {reach * 1e3:.0f} mV")

    model_s21 = amplifier.at(amplifier.s21_db())
    circuit_s21 = sparams.gain_at(circuit, CENTRE)
    nodal_s21 = amplifier.at(sparams.decibels(amplifier.nodal().s[:, 1, 0]))
    print(f"model: S21 at 4 GHz from one nodal solution of the same parts {nodal_s21:.3f} dB, "
          f"so the stage split moves it {model_s21 - nodal_s21:+.3f} dB")
    in_band = amplifier.in_band(amplifier.s21_db())
    noise = amplifier.nf_db()
    print("model: figures named model_ are from the behavioural model, circuit_ from the whole circuit's sp run")
    lines = [
        ("model_s21_4g_db", model_s21),
        ("circuit_s21_4g_db", circuit_s21),
        ("s21_4g_error_db", model_s21 - circuit_s21),
        ("model_s21_min_db", float(in_band.min())),
        ("model_s21_max_db", float(in_band.max())),
        ("model_s21_peak_db", float(amplifier.s21_db().max() - in_band.min())),
        ("model_s11_max_db", float(amplifier.in_band(amplifier.s11_db()).max())),
        ("model_nf_4g_db", amplifier.at(noise)),
        ("model_nf_max_db", float(amplifier.in_band(noise).max())),
        ("model_ip1db_dbm", amplifier.ip1db_dbm()),
    ]
    for name, value in lines:
        print(figure_line(name, value))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        celsius = float(environment("SIGNOFF_TEMP"))
        hg = int(float(os.environ.get("SIGNOFF_HG", "1")))
        blocks.simulate(folder, header, netlist, hg)
        amplifier = Amplifier.from_folder(folder, celsius)
        circuit = sparams.network(folder / "sparams.dat")
        report(amplifier, circuit, blocks.read_operating_point(folder))
    except (DataError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
