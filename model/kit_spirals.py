"""Coil expressions against the kit's measured spirals."""

import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.ngspice_data import DataError, read_table
from model import spiral as sp
from model.blocks import ROOT, run

FOLDER = ROOT / "build" / "kit_spirals"
SWEEP = (4000, 10e6, 40e9)
READ_HZ = 1e9

# Mohan, Hershenson, Boyd and Lee, current-sheet coefficients for an octagonal spiral
OCTAGON_C1, OCTAGON_C2, OCTAGON_C4 = 1.07, 2.29, 0.19


@dataclass(frozen=True)
class KitSpiral:
    name: str
    turns: int
    inner: float
    width: float
    spacing: float

    @property
    def outer(self):
        return self.inner + 2 * self.turns * self.width + 2 * (self.turns - 1) * self.spacing

    def spiral(self):
        return sp.Spiral(self.name, self.turns, self.width, self.spacing, self.outer)


# Turns and inner diameters by the kit's LVS deck, widths and spacings as drawn
# The kit draws these spirals as metal3 octagons with metal2 crossings (its
# test cells sky130_fd_pr__rf_test_coil1 to 3 in sky130_fd_pr.gds), measured
# across the flats; our expression takes a square met5 spiral of the same sizes.
KIT_SPIRALS = [
    KitSpiral("sky130_fd_pr__ind_03_90", 3, 90.0, 7.5, 2.51),
    KitSpiral("sky130_fd_pr__ind_05_125", 5, 125.0, 10.0, 5.0),
    KitSpiral("sky130_fd_pr__ind_05_220", 5, 220.0, 12.5, 2.51),
]


def octagon_sheet(turns, outer, inner):
    """L (H) of an octagonal spiral by the same current-sheet expression."""
    average = (outer + inner) / 2 * sp.UM
    fill = (outer - inner) / (outer + inner)
    return sp.MU0 * turns ** 2 * average * OCTAGON_C1 / 2 * (math.log(OCTAGON_C2 / fill) + OCTAGON_C4 * fill ** 2)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DataError("PDK_ROOT is not set, so the kit's spiral models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    paths = {kit.name: folder / f"{kit.name}.model.spice" for kit in KIT_SPIRALS}
    if missing := [str(path) for path in paths.values() if not path.is_file()]:
        raise DataError(f"no kit model {', '.join(missing)}")
    return paths


def write_deck(folder, paths):
    """One deck: each kit spiral driven at a by 1 A, with b and sub grounded and ct open."""
    lines = ["* Kit spirals, one end grounded"]
    lines += [f".include {path}" for path in paths.values()]
    for index, name in enumerate(paths, start=1):
        lines += [f"x{index} a{index} 0 ct{index} 0 {name}", f"i{index} 0 a{index} dc 0 ac 1"]
    points, start, stop = SWEEP
    probes = " ".join(f"v(a{index})" for index in range(1, len(paths) + 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {points} {start:g} {stop:g}", f"wrdata kit_spirals.dat {probes}", ".endc", ".end"]
    deck = Path(folder) / "kit_spirals.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def inductance_at(frequency, impedance, hertz):
    if not frequency[0] <= hertz <= frequency[-1]:
        raise DataError(f"the sweep does not reach {hertz:.4g} Hz")
    return float(np.interp(hertz, frequency, impedance.imag)) / (2 * math.pi * hertz)


def resonance(frequency, impedance):
    """First frequency (Hz) where Im(Z) falls through zero, interpolated."""
    reactance = impedance.imag
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if not len(falls):
        return math.inf
    index = falls[0]
    share = reactance[index] / (reactance[index] - reactance[index + 1])
    return float(frequency[index] + share * (frequency[index + 1] - frequency[index]))


def simulate_kit(paths):
    """L at 1 GHz and the self-resonance of each kit model, from one ngspice run."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=FOLDER))
    deck = write_deck(folder, paths)
    print(f"kit_spirals: running ngspice on {len(paths)} kit models in {folder.relative_to(ROOT)}", flush=True)

    # Remove the run folder only after a good run, so that a failed run leaves its log
    run(deck, folder)
    table = read_table(folder / "kit_spirals.dat")
    shutil.rmtree(folder)

    frequency = table["frequency"].real
    results = {}
    for index, name in enumerate(paths, start=1):
        impedance = table.get(f"v(a{index})")
        if impedance is None or not np.iscomplexobj(impedance):
            raise DataError(f"kit_spirals.dat: no complex column v(a{index})")
        results[name] = (inductance_at(frequency, impedance, READ_HZ), resonance(frequency, impedance))
    return results


def rows(results):
    lines = [
        "| spiral | turns | inner um | width / spacing um | outer um | L square / octagon / kit nH | L square / kit | resonance model / kit GHz |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for kit in KIT_SPIRALS:
        spiral = kit.spiral()
        inner = spiral.inner_size(kit.turns, kit.outer)
        square = sp.current_sheet(kit.turns, kit.outer, inner)
        octagon = octagon_sheet(kit.turns, kit.outer, inner)
        modelled = sp.pi_model(spiral).self_resonance()
        measured, kit_resonance = results[kit.name]
        short = kit.name.removeprefix("sky130_fd_pr__")
        lines.append(
            f"| {short} | {kit.turns} | {kit.inner:g} | {kit.width:g} / {kit.spacing:g} | {kit.outer:.2f} "
            f"| {square * 1e9:.3f} / {octagon * 1e9:.3f} / {measured * 1e9:.3f} | {square / measured:.3f} "
            f"| {modelled / 1e9:.2f} / {kit_resonance / 1e9:.2f} |")
    return lines


def main():
    try:
        print("kit_spirals: square met5 spirals of the kit's turns and sizes against the kit's models")
        results = simulate_kit(kit_models())
        lines = rows(results)
    except (DataError, sp.SpiralError) as error:
        print(f"kit_spirals: {error}", file=sys.stderr)
        return 1
    lines += [
        "",
        "Turns and inner diameters are the kit's LVS deck's; widths, spacings and outer sizes (across the flats) are those",
        "of the kit's drawn test coils sky130_fd_pr__rf_test_coil1 to 3.",
        f"L kit is Im(Z) / omega at {READ_HZ / 1e9:g} GHz with b and sub grounded and ct open; the resonances are where Im(Z) at a",
        "falls through zero, the model's by PiModel.self_resonance() with b grounded.",
        "A check of kind, not a gate: the kit's spirals are metal3 octagons and their models may come from an older",
        "process variant, while the expression and the model take square met5 spirals of the same sizes.",
    ]
    text = "\n".join(lines) + "\n"
    (FOLDER / "table.md").write_text(text)
    print(text, end="")
    print(f"kit_spirals: table written to {(FOLDER / 'table.md').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
