"""Touchstone export against two-ports with known S-parameters."""

import shutil

import numpy as np
import pytest
import skrf

from measure import touchstone

FREQUENCY = np.linspace(0.1e9, 15e9, 150)


def known_two_port(gain=3.0):
    # Every entry complex and changing with frequency, so that a swap or a lost sign shows
    phase = 2 * np.pi * FREQUENCY / 10e9
    s = np.empty((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 0] = 0.2 * np.exp(-1j * phase)
    s[:, 1, 0] = gain * np.exp(-2j * phase)
    s[:, 0, 1] = 0.01 * np.exp(1j * phase)
    s[:, 1, 1] = -0.3 + 0.1j * np.cos(phase)
    return s


def write_run(folder, s):
    # Write the table as the sparam deck's wrdata does
    folder.mkdir(parents=True)
    names = {"s_1_1": (0, 0), "s_2_1": (1, 0), "s_1_2": (0, 1), "s_2_2": (1, 1)}
    rows = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for point, frequency in enumerate(FREQUENCY):
        values = [f"{frequency:.10e}"]
        for row, column in names.values():
            value = s[point, row, column]
            values += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" ".join(values))
    (folder / "sparams.dat").write_text("\n".join(rows) + "\n")


def test_round_trip(tmp_path):
    s = known_two_port()
    write_run(tmp_path / "run" / "tt_hg_1", s)
    assert touchstone.main(["touchstone", str(tmp_path / "run"), str(tmp_path / "out")]) == 0
    written = skrf.Network(tmp_path / "out" / "klarwideband_tt_hg.s2p")
    assert np.abs(written.s - s).max() < 1e-6
    assert written.f == pytest.approx(FREQUENCY, rel=1e-9)
    assert np.all(written.z0 == 50)
    assert "measure/touchstone.py" in written.comments
    assert str(tmp_path / "run" / "tt_hg_1" / "sparams.dat") in written.comments


def test_corner_and_mode_names(tmp_path):
    # Give each run its own gain, so that a file written from the wrong run shows
    gains = {"ss_hot_hg_1": 3.0, "ss_hot_hg_0": 2.0, "ff_cold_hg_0": 1.5}
    for folder, gain in gains.items():
        write_run(tmp_path / "run" / "sparam" / folder, known_two_port(gain))
    assert touchstone.main(["touchstone", str(tmp_path / "run"), str(tmp_path / "out")]) == 0
    expected = {"klarwideband_ss_hot_hg.s2p": 3.0, "klarwideband_ss_hot_lp.s2p": 2.0, "klarwideband_ff_cold_lp.s2p": 1.5}
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(expected)
    for name, gain in expected.items():
        written = skrf.Network(tmp_path / "out" / name)
        assert np.abs(written.s[0, 1, 0]) == pytest.approx(gain, rel=1e-9)


def test_empty_folder_fails(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert touchstone.main(["touchstone", str(tmp_path / "run"), str(tmp_path / "out")]) == 1
    assert "no <corner>_hg_<0|1>/sparams.dat" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_folder_fails(tmp_path):
    assert touchstone.main(["touchstone", str(tmp_path / "absent"), str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("case", ["sparams_short_row.dat", "sparams_no_s21.dat", "sparams_text_value.dat"])
def test_garbled_file_fails(tmp_path, cases, case, capsys):
    write_run(tmp_path / "run" / "tt_hg_1", known_two_port())
    (tmp_path / "run" / "tt_hg_0").mkdir()
    shutil.copy(cases / case, tmp_path / "run" / "tt_hg_0" / "sparams.dat")
    assert touchstone.main(["touchstone", str(tmp_path / "run"), str(tmp_path / "out")]) == 1
    assert "tt_hg_0" in capsys.readouterr().err
    assert not list(tmp_path.glob("out/*.s2p"))
