"""Budget tables from small bench outputs."""

import math

import pytest

from measure.ngspice_data import DataError
from model import budget

BOLTZMANN = 1.380649e-23


def test_device_names(cases):
    print("checking that the budget names M1, M2, M3 and M5 from their sizes and drains")
    names = budget.device_names(cases / "budget_merged.spice")
    assert names == {"x1": "M1", "x5": "M2", "x10": "M3", "x2": "M5"}


def test_groups():
    print("checking the budget group of each kind of noise source")
    devices = {"x1": "M1", "x5": "M2"}
    assert budget.group("m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", devices) == "M1"
    assert budget.group("m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8", devices) == "M2 and M3"
    assert budget.group("m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8", devices) == "bias and other devices"
    assert budget.group("r.xdut.xcoils.xld1.rwhole", devices).startswith("CG load")
    assert budget.group("r.xdut.xwires.rlg_a", devices).startswith("CG load")
    assert budget.group("r.xdut.xcoils.xtcoil.ra", devices) == "T-coil and its routes"
    assert budget.group("r.xdut.xcoils.xls.rsub_a", devices) == "L_S and its routes"
    assert budget.group("r.xdut.xbond_in.rpath", devices) == "resistors and the package"


def test_noise_budget(cases, tmp_path):
    print("checking the noise factor and each group's share from a hand-made listing")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "noise_4g.txt").write_text((cases / "budget_noise_4g.txt").read_text())
    factor, shares = budget.noise_budget(folder, {"x1": "M1", "x5": "M2"})
    assert factor == pytest.approx(1 + 1e-18 / (4 * BOLTZMANN * 290 * 50), rel=1e-9)
    assert shares["M1"] == pytest.approx(9 / 16, rel=1e-9)
    assert shares["M2 and M3"] == pytest.approx(4 / 16, rel=1e-9)
    assert shares["CG load: L_D1, L_G and routes"] == pytest.approx(2 / 16, rel=1e-9)
    assert shares["T-coil and its routes"] == pytest.approx(0.25 / 16, rel=1e-9)
    assert math.fsum(shares.values()) == pytest.approx(15.5 / 16, rel=1e-9)


def test_noise_budget_without_totals_fails(tmp_path):
    print("checking that a listing with no total noise fails")
    (tmp_path / "noise_4g.txt").write_text("frequency = 4e9\nonoise.r.xdut.x = 1e-9\n")
    with pytest.raises(DataError):
        budget.noise_budget(tmp_path, {})


def test_node_gains(tmp_path):
    print("checking the node gain lines of both modes, and a garbled one")
    log = tmp_path / "run.log"
    log.write_text("node gains (dB) in mode 1 at 4 GHz, cg_d and cs_in over rfin, cs_d and fol_g over cs_in: 14.0 14.5 8.6 9.2\n"
                   "node gains (dB) in mode 0 at 4 GHz, cg_d and cs_in over rfin, cs_d and fol_g over cs_in: 12.5 13.0 6.0 6.6\n")
    gains = budget.node_gains(log)
    assert gains[1]["cs_d"] == 8.6 and gains[0]["fol_g"] == 6.6
    log.write_text("node gains (dB) in mode 1 at 4 GHz, cg_d and cs_in over rfin, cs_d and fol_g over cs_in: 14.0 14.5 8.6\n")
    with pytest.raises(DataError):
        budget.node_gains(log)
