"""Gain and noise budget of the network, node by node."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import noise
from measure.ngspice_data import DataError, read_table
from model import coilnet

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
NODES = ["cg_d", "cs_in", "cs_d", "td_r", "fol_g"]
CENTRE_HZ = 4e9
BOLTZMANN = 1.380649e-23


def core_capacitance(folder, pin):
    """The extracted core's own capacitance at a pin, the others shorted, at 4 GHz."""
    table = read_table(Path(folder) / f"admittance_{pin}.dat")
    frequency = table["frequency"].real
    admittance = -table[f"i(vshort_{pin})"]
    return float(np.interp(CENTRE_HZ, frequency, admittance.imag)) / (2 * np.pi * CENTRE_HZ)


def coil_capacitance(models, route_list):
    """Coil terminal and route capacitance that each core pin carries (F)."""
    coils = {node: 0.0 for node in NODES}
    routes = {node: 0.0 for node in NODES}
    for name, model in models.items():
        shunts = model.shunt()
        for terminal, pin in coilnet.CONNECTIONS[name].items():
            if pin in coils:
                coils[pin] += shunts[terminal]
    for route in route_list:
        if route.start in routes:
            routes[route.start] += route.capacitance()
    return coils, routes


def node_gains(log):
    """Gains to cg_d, cs_in (over rfin) and cs_d, fol_g (over cs_in) at 4 GHz, by mode."""
    gains = {}
    for mode, values in re.findall(r"(?m)^node gains \(dB\) in mode (\d) at 4 GHz[^:]*: (.*)$", Path(log).read_text()):
        numbers = [float(word) for word in values.split()]
        if len(numbers) != 4:
            raise DataError(f"{log}: unreadable node gain line")
        gains[int(mode)] = dict(zip(["cg_d", "cs_in", "cs_d", "fol_g"], numbers))
    if set(gains) != {0, 1}:
        raise DataError(f"{log}: node gains of both modes are missing")
    return gains


def device_names(netlist):
    """Names of the signal devices in the merged extraction, by size and drain."""
    names = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "nfet_01v8" not in line:
            continue
        count = re.search(r"\bm=(\d+)", line)
        length = re.search(r"\bl=([\d.]+)", line)
        if not count or not length:
            continue
        key = (int(count[1]), float(length[1]))
        label = {(94, 0.15): "M1", (60, 0.15): "M4", (160, 0.5): "M5"}.get(key)
        if key == (31, 0.15):
            label = "M3" if "cs_d" in words[1:5] else "M2"
        if label:
            names[words[0].lower()] = label
    return names


def group(name, devices):
    """Budget group of one noise source from the noise bench's listing."""
    if name.startswith("m.xdut.xcore."):
        device = name.split(".")[3]
        return {"M1": "M1", "M2": "M2 and M3", "M3": "M2 and M3", "M4": "follower M4, M5", "M5": "follower M4, M5"}.get(
            devices.get(device), "bias and other devices")
    for part, label in [("xcoils.xls", "L_S and its routes"), ("xwires.rls_", "L_S and its routes"),
                        ("xcoils.xld1", "CG load: L_D1, L_G and routes"), ("xcoils.xlg", "CG load: L_D1, L_G and routes"),
                        ("xwires.rld1_", "CG load: L_D1, L_G and routes"), ("xwires.rlg_", "CG load: L_D1, L_G and routes"),
                        ("xcoils.xtcoil", "T-coil and its routes"), ("xwires.rtcoil_", "T-coil and its routes")]:
        if part in name:
            return label
    return "resistors and the package"


def noise_budget(folder, devices):
    """Each group's share of the noise factor at 4 GHz, and the noise figure there."""
    text = (Path(folder) / "noise_4g.txt").read_text()
    total = re.search(r"(?m)^onoise_spectrum\s*=\s*(\S+)", text)
    gain = re.search(r"(?m)^inoise_spectrum\s*=\s*(\S+)", text)
    if not total or not gain:
        raise DataError(f"{folder}: no total noise at 4 GHz")
    output = float(total[1]) ** 2
    factor = 1 + float(gain[1]) ** 2 / (4 * BOLTZMANN * 290 * 50)
    shares = {}
    for name, value in noise.contributors(Path(folder) / "noise_4g.txt", count=100000):
        shares[group(name, devices)] = shares.get(group(name, devices), 0.0) + value ** 2 / output
    return factor, shares


def main(argv):
    corner = argv[1] if len(argv) > 1 else "ss_hot"
    try:
        _, models, route_list, _ = coilnet.build()
        coils, routes = coil_capacitance(models, route_list)
        gains = node_gains(RUNS / "klarwideband.sim.stages" / "spec" / "stages" / f"{corner}_hg_1" / "run.log")
        print(f"budget at {corner}, 4 GHz")
        print("node, mode, core (fF), coil terminals (fF), routes (fF), total (fF), gain (dB)")
        for mode in (1, 0):
            folder = RUNS / "klarwideband.sim.model" / "spec" / "model" / f"{corner}_hg_{mode}.0"
            for node in NODES:
                core = core_capacitance(folder, node)
                total = core + coils[node] + routes[node]
                gain = gains[mode].get(node)
                shown = f"{gain:.2f}" if gain is not None else "-"
                print(f"{node}, {'HG' if mode else 'LP'}, {core * 1e15:.0f}, {coils[node] * 1e15:.0f}, "
                      f"{routes[node] * 1e15:.0f}, {total * 1e15:.0f}, {shown}")
        devices = device_names(ROOT / "build" / "layout" / "lna_core.merged.spice")
        factor, shares = noise_budget(RUNS / "klarwideband.sim.noise" / "spec" / "noise" / f"{corner}_hg_1", devices)
        print(f"noise at 4 GHz, HG: NF {10 * np.log10(factor):.2f} dB, noise factor {factor:.3f}")
        print("group, share of the output noise (%), part of the noise factor")
        for name, share in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"{name}, {100 * share:.1f}, {share * (factor - 1):.3f}")
    except (DataError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
