"""Coil placement, routes and netlists against hand figures."""

import math

import pytest

from model import coilnet
from model import spiral as sp

TABLE = {
    "ls": sp.Spiral("ls", 3, 6, 2, 200),
    "ld1": sp.Spiral("ld1", 4, 6, 2, 150),
    "lg": sp.Spiral("lg", 2, 5, 3, 80),
    "tcoil": sp.Spiral("tcoil", 5, 5, 2, 140, 3),
    "lfd": sp.Spiral("lfd", 5, 6, 2, 180),
}


def test_row_keeps_the_clearance():
    print("checking that neighbouring coils stand at least the clearance apart")
    places = coilnet.place(TABLE)
    order = sorted(places, key=lambda name: places[name][0])
    assert order == coilnet.ORDER
    for left, right in zip(order, order[1:]):
        gap = places[right][0] - (places[left][0] + TABLE[left].outer)
        assert gap >= coilnet.CLEARANCE - 1e-9, f"{left} to {right}: {gap} um"


def test_tap_route_is_the_clearance():
    print("checking that the T-coil's tap lead drops straight onto cs_d")
    places = coilnet.place(TABLE)
    tap = next(route for route in coilnet.routes(TABLE, places) if route.end == "tcoil_tap")
    assert tap.start == "cs_d"
    assert tap.length == pytest.approx(coilnet.CLEARANCE, abs=1e-9)


def test_route_length_is_manhattan():
    print("checking one route's length by hand: L_G's b lead to cs_in")
    places = coilnet.place(TABLE)
    spiral = TABLE["lg"]
    x, y = places["lg"]
    lead_x = x + spiral.width / 2 + spiral.turns * spiral.pitch
    lead_y = y - (2.0 + spiral.width + coilnet.CUT_LENGTH + 2.0)
    pin_x, pin_y = coilnet.PINS_AT["cs_in"]
    route = next(route for route in coilnet.routes(TABLE, places) if route.end == "lg_b")
    assert route.length == pytest.approx(abs(lead_x - pin_x) + abs(lead_y - pin_y), abs=1e-9)


def test_route_values():
    print("checking a 100 um route of 6 um met5 against the kit's values")
    route = coilnet.Route("r", "a", "b", 100.0)
    assert route.capacitance() == pytest.approx(6.32e-18 * 600 + 38.85e-18 * 200, rel=1e-9)
    assert route.resistance() == pytest.approx(0.0285 * 100 / 6, rel=1e-9)
    assert 0.6e-10 < route.inductance() < 1.0e-10


def test_tap_route_lowers_the_coupling():
    print("checking the T-coil's effective k with no, a short and a long tap route")
    model = sp.pi_model(TABLE["tcoil"])
    class NoRoute:
        def inductance(self):
            return 0.0

    alone = coilnet.effective_coupling(model, NoRoute())
    short = coilnet.effective_coupling(model, coilnet.Route("t", "cs_d", "tcoil_tap", 20.0))
    long = coilnet.effective_coupling(model, coilnet.Route("t", "cs_d", "tcoil_tap", 200.0))
    assert alone == pytest.approx(model.coupling, rel=1e-3)
    assert model.coupling > short > long


def test_unknown_coil_is_refused():
    print("checking that a coil without a placement rule fails")
    table = dict(TABLE)
    table["lx"] = sp.Spiral("lx", 3, 6, 2, 120)
    with pytest.raises(sp.SpiralError):
        coilnet.place(table)


def test_netlists_carry_every_coil():
    print("checking the coil netlist: one subcircuit a coil, the T-coil aiding, each instance on its ground")
    models = {name: sp.pi_model(spiral) for name, spiral in TABLE.items()}
    text = coilnet.coils_netlist(models)
    for name in TABLE:
        assert f".subckt spiral_{name} " in text
    coupling = [line for line in text.splitlines() if line.startswith("kab ")]
    assert len(coupling) == 1 and float(coupling[0].split()[-1]) > 0
    assert "xtcoil tcoil_a tcoil_tap tcoil_b vss spiral_tcoil" in text
    assert "xls ls_a ls_b vss_in spiral_ls" in text


def test_spiral_view_cuts():
    print("checking the LVS view: three cuts on a plain coil, four on the tapped one")
    text = coilnet.spirals_netlist(TABLE)
    cells = text.split(".ends")
    counts = {cell.split(".subckt coil_")[1].split()[0]: cell.count("res_generic_m5") for cell in cells if ".subckt" in cell}
    assert counts == {"ls": 3, "ld1": 3, "lg": 3, "tcoil": 4, "lfd": 3}


def test_macro_outline_holds_everything():
    print("checking that the macro's outline holds the core and every coil with the clearance")
    places = coilnet.place(TABLE)
    x1, y1, x2, y2 = coilnet.macro_outline(TABLE, places)
    assert x1 <= -coilnet.CLEARANCE and y1 == -coilnet.CLEARANCE
    for name, (x, y) in places.items():
        assert x - x1 >= coilnet.CLEARANCE - 1e-9
        assert x2 - (x + TABLE[name].outer) >= coilnet.CLEARANCE - 1e-9
        assert y2 - (y + TABLE[name].outer) >= coilnet.CLEARANCE - 1e-9
    assert math.isclose(y1, -20.0)


def pin_log(shift=0.0):
    lines = []
    for pin, (x, y) in coilnet.PINS_AT.items():
        lines.append(f"lna_core: port {pin} on metal5 at {x - 2 + shift:.3f} {y - 2:.3f} {x + 2 + shift:.3f} {y:.3f} um")
    return "\n".join(lines) + "\n"


def test_pins_on_the_drawn_core(tmp_path):
    print("checking the floorplan's pin points against a drawn core, and against one moved by 5 um")
    log = tmp_path / "lna_core.log"
    log.write_text(pin_log())
    coilnet.check_pins(log)
    log.write_text(pin_log(shift=5.0))
    with pytest.raises(sp.SpiralError):
        coilnet.check_pins(log)
    log.write_text("\n".join(line for line in pin_log().splitlines() if " cs_d " not in line))
    with pytest.raises(sp.SpiralError):
        coilnet.check_pins(log)
