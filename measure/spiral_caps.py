"""Extracted capacitances of the drawn spirals against the coil model."""

import os
import re
import sys
from pathlib import Path

from measure.ngspice_data import DataError, figure_line
from model import spiral as sp

SUBSTRATE = {"untied_substrate", "vsubs", "0", "gnd"}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise DataError(f"not a capacitance: {word!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def read_lines(path, seen=None):
    """The netlist's lines with its includes in place."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise DataError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        include = re.fullmatch(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*", line, re.IGNORECASE)
        if include:
            target = Path(include[1])
            lines += read_lines(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line)
    return lines


def cell_capacitors(lines):
    """Capacitors of each subcircuit: {cell: [(node, node, farads)]}."""
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = []
        elif head == ".ends":
            current = None
        elif head.startswith("c") and current is not None:
            if len(words) < 4:
                raise DataError(f"unreadable capacitor line: {line!r}")
            cells[current].append((words[1].lower(), words[2].lower(), value(words[3])))
    return cells


def sorted_capacitance(capacitors, tapped):
    """Substrate, underpass-to-winding and winding-to-winding sums of one drawn spiral."""
    windings = {"tap", "inner"} if tapped else {"outer"}
    substrate = between = across = 0.0
    for first, second, farads in capacitors:
        pair = {first, second}
        if pair & SUBSTRATE:
            substrate += farads
        elif "under" in pair and pair & windings:
            between += farads
        elif tapped and pair == {"tap", "inner"}:
            across += farads
    return substrate, between, across


def compare(cells, spirals):
    """Model over extraction for each coil and each kind of capacitance."""
    figures = []
    for name, spiral in spirals.items():
        cell = f"coil_{name}"
        if cell not in cells:
            raise DataError(f"the extracted netlist has no cell {cell}")
        substrate, between, across = sorted_capacitance(cells[cell], bool(spiral.tap))
        model = sp.capacitances(spiral)
        pairs = [("substrate", model.substrate, substrate), ("between", model.between, between)]
        if spiral.tap:
            pairs.append(("windings", model.windings, across))
        for kind, modelled, extracted in pairs:
            if extracted <= 0:
                raise DataError(f"{cell}: no extracted {kind} capacitance")
            print(f"spiral_caps: {cell} {kind}: model {modelled * 1e15:.1f} fF, extracted {extracted * 1e15:.1f} fF")
            figures.append((f"{name}_{kind}_ratio", modelled / extracted))
    return figures


def main():
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise DataError("SIGNOFF_NETLIST is not set; the spiral check runs under signoff")
        cells = cell_capacitors(read_lines(netlist))
        for name, ratio in compare(cells, sp.read_table()):
            print(figure_line(name, ratio))
    except (DataError, sp.SpiralError) as error:
        print(f"spiral_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
