"""Spiral inductance and resonance against known answers."""

import dataclasses
import functools
import math

import pytest
from scipy import integrate

from model import spiral as sp

MU0 = 4e-7 * math.pi

# Compare with no absolute floor: pytest's default of 1e-12 would pass any pH or fF value
close = functools.partial(pytest.approx, abs=0)


def grover_coaxial(length, distance):
    # Grover's closed form for two equal filaments side by side, lengths in um
    l, d = length * 1e-6, distance * 1e-6
    return MU0 * l / (2 * math.pi) * (math.log(l / d + math.sqrt(1 + l ** 2 / d ** 2)) - math.sqrt(1 + d ** 2 / l ** 2) + d / l)


def neumann(first, second, distance):
    # Integrate Neumann's formula over both filaments, lengths in um
    total, _ = integrate.dblquad(lambda y, x: 1 / math.hypot(x - y, distance),
                                 first[0], first[1], lambda x: second[0], lambda x: second[1])
    return MU0 / (4 * math.pi) * total * 1e-6


def write_table(folder, rows):
    path = folder / "coils.tcl"
    path.write_text("# Coil spirals\n\nset coil_table {\n" + "".join(f"    {row}\n" for row in rows) + "}\n")
    return path


def test_coaxial_filaments_follow_grover():
    print("checking two equal filaments, 100 um long and 10 um apart, against Grover's closed form")
    assert sp.filament_mutual((0, 100), (0, 100), 10) == close(grover_coaxial(100, 10), rel=1e-9)
    assert sp.filament_mutual((0, 100), (0, 100), 10) == close(41.8647e-12, rel=1e-5)
    assert sp.filament_mutual((0, 400), (0, 400), 3) == close(grover_coaxial(400, 3), rel=1e-9)


def test_offset_filaments_in_both_orders():
    print("checking filaments offset along their axis, in both orders, against Neumann's integral")
    forward = sp.filament_mutual((0, 100), (150, 250), 10)
    backward = sp.filament_mutual((150, 250), (0, 100), 10)
    assert forward == close(backward, rel=1e-12)
    assert forward == close(neumann((0, 100), (150, 250), 10), rel=1e-6)
    assert 0 < forward < sp.filament_mutual((0, 100), (0, 100), 10)

    # Keep the sign and the size when the spans differ in length
    uneven = sp.filament_mutual((0, 60), (80, 300), 12)
    assert uneven == close(sp.filament_mutual((80, 300), (0, 60), 12), rel=1e-12)
    assert uneven == close(neumann((0, 60), (80, 300), 12), rel=1e-6)


def test_mean_distance_of_strips():
    print("checking Greenhouse's mean distance of two strips against the integral of ln r")
    for distance, width, tolerance in [(20, 10, 1e-4), (12, 10, 2e-3)]:
        logarithm, _ = integrate.dblquad(lambda y, x: math.log(abs(x - y)), 0, width,
                                         lambda x: distance, lambda x: distance + width)
        assert sp.mean_distance(distance, width) == close(math.exp(logarithm / width ** 2), rel=tolerance)


def test_segment_pairs_keep_their_sign():
    print("checking parallel, anti-parallel and perpendicular segment pairs")
    up = (0, 0, 0, 100)
    same = (20, 0, 20, 100)
    opposite = (20, 100, 20, 0)
    expected = sp.filament_mutual((0, 100), (0, 100), sp.mean_distance(20, 5))
    assert sp.parallel_mutual(up, same, 5) == close(expected, rel=1e-12)
    assert sp.parallel_mutual(up, opposite, 5) == close(-expected, rel=1e-12)
    assert sp.parallel_mutual(opposite, up, 5) == close(-expected, rel=1e-12)
    assert sp.parallel_mutual((0, 0, 100, 0), (100, 30, 0, 30), 5) < 0

    # Expect nothing from segments at right angles, touching or apart
    assert sp.parallel_mutual(up, (0, 0, 100, 0), 5) == 0.0
    assert sp.parallel_mutual(up, (10, 50, 60, 50), 5) == 0.0
    assert sp.partial_inductance([up], [(0, 100, 100, 100)], 5, 1.26) == 0.0


def test_straight_bar_follows_grover():
    print("checking a bar 200 um long with an 8 by 2 um section against Grover's expression")
    # mu0 l / 2 pi = 40 pH; ln(2 l / (w + t)) = ln 40 = 3.688879; (w + t) / 3 l = 0.016667
    hand = 40e-12 * (3.688879 + 0.50049 + 0.016667)
    assert hand == close(168.241e-12, rel=1e-5)
    assert sp.segment_self(200, 8, 2) == close(hand, rel=1e-6)

    # Expect a lone segment's partial inductance to be its self term
    assert sp.partial_inductance([(0, 0, 0, 200)], None, 8, 2) == close(hand, rel=1e-6)


def test_current_sheet_by_hand():
    print("checking the current-sheet expression on 3 turns, 160 um outer, 60 um inner")
    # d_avg = 110 um, fill = 100 / 220 = 0.454545
    # ln(2.07 / fill) = 1.516006, 0.18 fill = 0.081818, 0.13 fill^2 = 0.026860
    # L = mu0 9 (110 um) (1.27 / 2) (1.624684) = 1.28348 nH
    hand = MU0 * 9 * 110e-6 * 1.27 / 2 * (1.516006 + 0.081818 + 0.026860)
    assert hand == close(1.28348e-9, rel=1e-5)
    assert sp.current_sheet(3, 160, 60) == close(hand, rel=1e-5)

    # Take the inner size from the spiral's own width and spacing
    spiral = sp.Spiral("hand", 3, 10, 10, 160)
    assert spiral.inner_size(3, 160) == 60
    assert sp.sheet_inductances(spiral)["whole"] == close(hand, rel=1e-5)


# Coils whose two inductance figures are known to part by more than 5 %
# Both are the small windings: L_G, two turns of 0.46 nH, and the T-coil's
# inner half L_B, one turn of 0.15 nH, where the current sheet reads 6.5 and
# 7.2 % above the segments. The misses stay listed here and in the pending list.
LISTED_MISSES = {"lg", "tcoil"}


def table_coils():
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="listed miss: the two inductance figures part by more than 5 %"))
            if name in LISTED_MISSES else name for name in sp.read_table()]


@pytest.mark.parametrize("name", table_coils())
def test_table_coils_agree_both_ways(name):
    print(f"checking {name}: current sheet against the segments' partial inductances")
    spiral = sp.read_table()[name]
    sheet = sp.sheet_inductances(spiral)
    parts = sp.segment_inductances(spiral)
    keys = ["whole", "a", "b", "mutual"] if spiral.tap else ["whole"]
    assert sorted(sheet) == sorted(parts) == sorted(keys)
    for key in keys:
        ratio = parts[key] / sheet[key]
        print(f"  {name} {key}: sheet {sheet[key] * 1e9:.4f} nH, segments {parts[key] * 1e9:.4f} nH, ratio {ratio:.4f}")
        assert 0.95 <= ratio <= 1.05, f"{name} {key}: segments over current sheet {ratio:.4f}"


def test_tapped_coil_coupling():
    print("checking the coupling of the tapped coil")
    tapped = [spiral for spiral in sp.read_table().values() if spiral.tap]
    assert tapped, "the coil table has no tapped coil"
    for spiral in tapped:
        model = sp.pi_model(spiral)
        print(f"  {spiral.name}: k = {model.coupling:.3f}")
        assert 0.3 < model.coupling < 0.7


def test_centreline_of_two_turns():
    print("checking the centreline of 2 turns, 10 um wide, 2 um apart, 100 um outer")
    spiral = sp.Spiral("two", 2, 10, 2, 100)
    parts = sp.segments(spiral)
    assert parts == [
        (5, 5, 5, 95), (5, 95, 95, 95), (95, 95, 95, 5), (95, 5, 17, 5),
        (17, 5, 17, 83), (17, 83, 83, 83), (83, 83, 83, 17), (83, 17, 29, 17),
    ]

    # End at (w/2 + n p, w/2 + (n - 1) p) = (5 + 24, 5 + 12)
    assert parts[-1][2:] == (29, 17)
    assert sp.trace_length(parts) == 90 + 90 + 90 + 78 + 78 + 66 + 66 + 54


def test_lossless_resonance():
    print("checking a lossless 2 nH coil with 150 fF from a to ground against 1 / (2 pi sqrt(L C))")
    spiral = sp.Spiral("lc", 2, 10, 2, 100)
    caps = sp.Capacitances(substrate=200e-15, between=50e-15, windings=0.0, turns=0.0)

    # Short the substrate path with a tiny resistance, so that terminal a sees its 100 fF share directly
    model = sp.PiModel(spiral, {"whole": 2e-9}, {}, {"whole": 0.0}, {"whole": 0.0}, {"whole": 0.0}, caps, 1e-6)
    expected = 1 / (2 * math.pi * math.sqrt(2e-9 * 150e-15))
    assert expected == close(9.189e9, rel=1e-3)
    assert model.self_resonance() == pytest.approx(expected, abs=2e6)


@pytest.mark.parametrize("field", ["substrate", "between"])
def test_more_capacitance_resonates_lower(field):
    print(f"checking that the {field} capacitance moves the resonance the right way")
    model = sp.pi_model(sp.Spiral("hand", 3, 10, 2, 160))
    base = model.self_resonance()
    value = getattr(model.capacitance, field)

    def scaled(factor):
        caps = dataclasses.replace(model.capacitance, **{field: value * factor})
        return dataclasses.replace(model, capacitance=caps).self_resonance()

    assert math.isfinite(base)
    assert scaled(2.0) < base < scaled(0.5)
    assert scaled(4.0) < scaled(2.0)


def test_table_is_read(tmp_path):
    print("checking a well-formed table and its comments")
    path = write_table(tmp_path, ["# name turns width spacing outer tap", "{lx 3 10 2 160 0}", "", "{tx 4 8.5 2.5 180 2}"])
    spirals = sp.read_table(path)
    assert list(spirals) == ["lx", "tx"]
    assert spirals["tx"] == sp.Spiral("tx", 4, 8.5, 2.5, 180, 2)


@pytest.mark.parametrize("rows", [
    ["{lx 3 10 2 160}"],
    ["{lx 3 ten 2 160 0}"],
    ["{lx 3 10 2 160 0"],
    ["{lx 3 10 2 160 0} {ly 3 10 2 160 0}"],
    [],
    ["{lx 3 10 2 1.6.0 0}"],
])
def test_garbled_table_fails(tmp_path, rows):
    print(f"checking that the table {rows} fails")
    with pytest.raises(sp.SpiralError):
        sp.read_table(write_table(tmp_path, rows))


def test_missing_table_fails(tmp_path):
    print("checking that a script without a coil table fails")
    path = tmp_path / "coils.tcl"
    path.write_text("set coil_place {\n    {lx 0 0}\n}\n")
    with pytest.raises(sp.SpiralError):
        sp.read_table(path)


@pytest.mark.parametrize("row", ["{tx 3 10 2 160 3}", "{tx 3 10 2 160 4}", "{tx 0 10 2 160 0}", "{tx 8 10 2 160 0}"])
def test_impossible_coil_fails(tmp_path, row):
    print(f"checking that the row {row} fails")
    with pytest.raises(sp.SpiralError):
        sp.read_table(write_table(tmp_path, [row]))
