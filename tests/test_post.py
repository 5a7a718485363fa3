# -----------------------------------------------------------------------------
# test_post.py : post steps on written bench data
# -----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from blodrive import post
from blodrive.pam4 import de_bruijn
from blodrive.readers import DataError

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, scale, columns):
    """Write vectors as ngspice wrdata does, a complex vector as two columns."""
    names, table = [scale[0]], [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(table):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures(lines):
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def notes(lines):
    return [line for line in lines if " = " not in line]


# -----------------------------------------------------------------------------
# sparam
# -----------------------------------------------------------------------------

TAU = 50 * 1.2732395e-12


def test_sparam_of_the_ngspice_port(tmp_path):
    shutil.copy(CASES / "sparam/sparam.dat", tmp_path)
    values = figures(post.run("sparam", tmp_path))
    half = 2 * np.pi * 1e9 * TAU / 2
    assert values["gain_db"] == pytest.approx(-10 * np.log10(1 + half ** 2), abs=2e-3)
    pole = 2 / (2 * np.pi * TAU)
    bandwidth = pole * np.sqrt(10 ** 0.3 * (1 + half ** 2) - 1)
    assert values["bw_ghz"] == pytest.approx(bandwidth / 1e9, rel=3e-3)
    x = 2 * np.pi * 15e9 * TAU
    assert values["sdd11_max_db"] == pytest.approx(10 * np.log10(x ** 2 / (4 + x ** 2)), abs=0.01)
    delay = TAU / 2 / (1 + (np.array([0.1e9, 18e9]) / pole) ** 2)
    assert values["gd_dev_ps"] == pytest.approx(0.5 * (delay[0] - delay[1]) * 1e12, rel=5e-3)


def test_sparam_missing_vector(tmp_path):
    text = (CASES / "sparam/sparam.dat").read_text()
    (tmp_path / "sparam.dat").write_text(text.replace("iin ", "iix ", 2))
    with pytest.raises(DataError, match="'iin' is missing"):
        post.run("sparam", tmp_path)


# -----------------------------------------------------------------------------
# compression
# -----------------------------------------------------------------------------

def write_compression(folder, label, limit, steps):
    time = np.arange(601) * 2e-12
    for index, amplitude in enumerate(steps):
        vsrc = amplitude * np.sin(2 * np.pi * 5e9 * time)
        vout = limit * np.tanh(2 * vsrc / limit) - 0.02
        write_wrdata(folder / f"compression_{label}_{index}.dat", ("time", time), {"vout": vout, "vsrc": vsrc})


@pytest.fixture
def compression_folder(tmp_path):
    steps = np.geomspace(0.01, 0.5, 10)
    write_compression(tmp_path, "mid", 0.4, steps)
    write_compression(tmp_path, "low", 0.2, steps)
    write_compression(tmp_path, "high", 100.0, steps)
    (tmp_path / "compression_window.txt").write_text("0.2e-9 1.2e-9\n")
    return tmp_path


def tanh_p1db(limit, smallest):
    """Exact 1 dB point in Vppd of limit * tanh(2 x / limit) against its smallest step."""
    def output(amplitude):
        fundamental = quad(lambda angle: np.tanh(2 * amplitude / limit * np.sin(angle)) * np.sin(angle), 0, np.pi)[0]
        return limit * 2 / np.pi * fundamental

    small = output(smallest) / smallest * 10 ** (-1 / 20)
    return 2 * output(brentq(lambda amplitude: output(amplitude) / amplitude - small, smallest, 10 * limit))


def test_compression_of_tanh_stages(compression_folder):
    lines = post.run("compression", compression_folder)
    values = figures(lines)
    assert values["p1db_vppd"] == pytest.approx(tanh_p1db(0.4, 0.01), rel=0.01)
    assert values["p1db_low_vppd"] == pytest.approx(tanh_p1db(0.2, 0.01), rel=0.01)
    assert values["p1db_high_vppd"] == pytest.approx(2 * 2 * 0.5, rel=1e-3)
    assert len(notes(lines)) == 1 and "lower bound" in notes(lines)[0] and "high" in notes(lines)[0]


def test_compression_gap_in_steps(compression_folder):
    (compression_folder / "compression_low_4.dat").unlink()
    with pytest.raises(DataError, match="compression_low_4.dat is missing"):
        post.run("compression", compression_folder)


def test_compression_missing_label(compression_folder):
    for path in compression_folder.glob("compression_high_*.dat"):
        path.unlink()
    with pytest.raises(DataError, match="no compression_high_K.dat"):
        post.run("compression", compression_folder)


def test_compression_bad_window(compression_folder):
    (compression_folder / "compression_window.txt").write_text("0.6e-9\n")
    with pytest.raises(DataError, match="two numbers"):
        post.run("compression", compression_folder)


# -----------------------------------------------------------------------------
# offset
# -----------------------------------------------------------------------------

def write_offset(folder, gains):
    vofs = np.linspace(0, 2.4, 25)
    write_wrdata(folder / "offset_dc.dat", ("v-sweep", vofs), {"vofs": vofs, "offset": -0.5 + 0.4 * vofs})
    freq = np.geomspace(1e7, 1e10, 31)
    for millivolts, gain in gains.items():
        vsrc = np.full(len(freq), 1 + 0j)
        vout = 0.5 * 10 ** (gain / 20) * vsrc / (1 + 1j * freq / 1e12)
        write_wrdata(folder / f"offset_ac_{millivolts:04d}.dat", ("frequency", freq), {"vout": vout, "vsrc": vsrc})


@pytest.mark.parametrize("inside_gains", [(11.0, 10.5, 12.0, 11.25), (11.0, 12.0, 10.5, 11.25)])
def test_offset_window_and_table(tmp_path, inside_gains):
    # offsets -0.42, -0.40, -0.30, -0.02, +0.02, +0.30; the first and last lie outside
    gains = dict(zip((200, 250, 500, 1200, 1300, 2000), (30.0, *inside_gains, 2.0)))
    write_offset(tmp_path, gains)
    lines = post.run("offset", tmp_path)
    values = figures(lines)
    assert values["offset_max_v"] == pytest.approx(0.46)
    assert values["offset_min_v"] == pytest.approx(-0.5)
    assert values["gain_change_db"] == pytest.approx(1.5, abs=1e-6)
    table = notes(lines)
    assert len(table) == 1 + len(gains)
    assert table[2].split() == ["0.250", "-0.4000", "11.000"]


def test_offset_needs_two_points(tmp_path):
    write_offset(tmp_path, {200: 10.0, 1200: 11.0})
    with pytest.raises(DataError, match="only 1 ac point"):
        post.run("offset", tmp_path)


def test_offset_name_and_range(tmp_path):
    write_offset(tmp_path, {200: 10.0, 1200: 11.0, 3000: 11.0})
    with pytest.raises(DataError, match="outside the DC sweep"):
        post.run("offset", tmp_path)
    (tmp_path / "offset_ac_3000.dat").rename(tmp_path / "offset_ac_30.dat")
    with pytest.raises(DataError, match="unexpected file name"):
        post.run("offset", tmp_path)


# -----------------------------------------------------------------------------
# pam4
# -----------------------------------------------------------------------------

def write_pam4(folder, isi, period=35.714e-12, latency=50e-12, settle=8):
    cycle = de_bruijn()
    sent = cycle[-settle:] + cycle + cycle[:8]
    levels = np.array([-0.3, -0.1, 0.1, 0.3])
    values = [levels[now] + isi * levels[before] for before, now in zip([sent[-1]] + sent[:-1], sent)]
    corners_t, corners_v = [0.0], [values[0]]
    for index in range(1, len(sent)):
        corners_t += [latency + index * period, latency + index * period + 8e-12]
        corners_v += [values[index - 1], values[index]]
    time = np.arange(0, (len(sent) + 2) * period, 1e-12)
    write_wrdata(folder / "pam4.dat", ("time", time), {"vout": np.interp(time, corners_t, corners_v)})
    (folder / "pam4.txt").write_text(f"period = {period}\nstart = {settle * period}\n"
                                     f"symbols = {' '.join(map(str, cycle))}\n")


def test_pam4_eye_and_levels(tmp_path):
    write_pam4(tmp_path, 0.1)
    lines = post.run("pam4", tmp_path)
    assert figures(lines)["eye_ratio"] == pytest.approx(0.7, abs=1e-6)
    note = notes(lines)[0]
    assert "-0.3000 -0.1000 0.1000 0.3000 V" in note and "RLM 1.0000" in note


def test_pam4_missing_key(tmp_path):
    write_pam4(tmp_path, 0.0)
    text = (tmp_path / "pam4.txt").read_text()
    (tmp_path / "pam4.txt").write_text(text.replace("start", "begin"))
    with pytest.raises(DataError, match="unknown key 'begin'"):
        post.run("pam4", tmp_path)


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sparam"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_reads_signoff_dir(monkeypatch, capsys, tmp_path):
    shutil.copy(CASES / "sparam/sparam.dat", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sparam"]) == 0
    assert sorted(figures(capsys.readouterr().out.splitlines())) == \
        ["bw_ghz", "gain_db", "gd_dev_ps", "sdd11_max_db"]


def test_main_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "blodrive.post", "pam4", str(tmp_path)],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pam4.dat: file not found" in result.stderr
