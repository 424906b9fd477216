"""Noise figure against known answers, including a hot resistive attenuator in ngspice."""

import shutil
import subprocess

import numpy as np
import pytest

from measure import noise
from measure.ngspice_data import DataError

KT0 = 4 * noise.BOLTZMANN * noise.T0 * 50


def test_noiseless_amplifier_is_0_db():
    assert noise.noise_figure_db([0.0]) == pytest.approx([0.0])


def test_equal_noise_is_3_db():
    # Amplifier noise equal to the source's own at 290 K
    assert noise.noise_figure_db([np.sqrt(KT0)]) == pytest.approx([10 * np.log10(2)], abs=1e-9)


def test_source_resistance_scales():
    density = np.sqrt(KT0)
    assert noise.noise_factor([density], 100.0) == pytest.approx([1.5])


def test_negative_density_fails():
    with pytest.raises(DataError):
        noise.noise_factor([-1e-9])


def test_hot_attenuator(tmp_path, cases, capsys):
    # A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    shutil.copy(cases / "attenuator_noise.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "attenuator_noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    loss = 4.0
    expected = 10 * np.log10(1 + (loss - 1) * (85 + 273.15) / 290)
    noise.report(tmp_path)
    printed = capsys.readouterr().out
    value = float(printed.split("nf_max_db = ")[1].split()[0])
    assert value == pytest.approx(expected, abs=0.01)
    assert value - 10 * np.log10(loss) > 0.5
    assert "noise at 4 GHz from rshunt1" in printed


def test_missing_noise_file(tmp_path):
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_contributors_need_a_listing(tmp_path):
    (tmp_path / "noise_4g.txt").write_text("no listing here\n")
    with pytest.raises(DataError):
        noise.contributors(tmp_path / "noise_4g.txt")
