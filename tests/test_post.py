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


def sparam_folder(tmp_path):
    for path in (CASES / "sparam").glob("sparam*.dat"):
        shutil.copy(path, tmp_path)
    return tmp_path


def test_sparam_of_the_ngspice_port(tmp_path):
    lines = post.run("sparam", sparam_folder(tmp_path))
    values = figures(lines)
    half = 2 * np.pi * 1e9 * TAU / 2
    assert values["gain_db"] == pytest.approx(-10 * np.log10(1 + half ** 2), abs=2e-3)
    pole = 2 / (2 * np.pi * TAU)
    bandwidth = pole * np.sqrt(10 ** 0.3 * (1 + half ** 2) - 1)
    assert values["bw_ghz"] == pytest.approx(bandwidth / 1e9, rel=3e-3)
    x = 2 * np.pi * 15e9 * TAU
    assert values["sdd11_max_db"] == pytest.approx(10 * np.log10(x ** 2 / (4 + x ** 2)), abs=0.01)
    delay = TAU / 2 / (1 + (np.array([0.1e9, 18e9]) / pole) ** 2)
    assert values["gd_dev_ps"] == pytest.approx(0.5 * (delay[0] - delay[1]) * 1e12, rel=5e-3)

    # the sines below 0.5 GHz, against the port's own reflection
    row = [line for line in notes(lines) if line.startswith("300 MHz")][0].split()
    x = 2 * np.pi * 300e6 * TAU
    assert float(row[-1]) == pytest.approx(10 * np.log10(x ** 2 / (4 + x ** 2)), abs=0.01)
    assert float(row[-2]) == pytest.approx(-10 * np.log10(1 + (x / 2) ** 2), abs=2e-3)


def write_sine(path, hz, phasors, levels=None, tail=0.0, settle=50e-9):
    """A record of two periods after settle, each vector a sine of the given phasor."""
    time = np.arange(0, settle + 2 / hz + 1e-15, 0.01 / hz)
    columns = {}
    for name, phasor in phasors.items():
        level = 0.0 if levels is None else levels[name]
        columns[name] = level + np.real(phasor * np.exp(2j * np.pi * hz * time)) + tail * np.exp(-time / 40e-9)
    write_wrdata(path, ("time", time), columns)


def test_sparam_takes_a_mismatch_below_the_floor(tmp_path):
    folder = sparam_folder(tmp_path)
    (folder / "sparam_sine_20000000.dat").unlink()
    # 150 ohm at 20 MHz (-14 dB) stays under the port's 15 GHz reflection, 6 kohm does not
    write_sine(folder / "sparam_sine_20000000.dat", 20e6,
               {"vout": 6e-3, "vsrc": 10e-3, "vin": 6e-3, "iin": 4e-5})
    values = figures(post.run("sparam", folder))
    x = 2 * np.pi * 15e9 * TAU
    assert values["sdd11_max_db"] == pytest.approx(10 * np.log10(x ** 2 / (4 + x ** 2)), abs=0.01)
    write_sine(folder / "sparam_sine_20000000.dat", 20e6,
               {"vout": 6e-3, "vsrc": 10e-3, "vin": 6e-3, "iin": 1e-6})
    assert figures(post.run("sparam", folder))["sdd11_max_db"] == pytest.approx(20 * np.log10(5900 / 6100), abs=1e-4)


def test_sparam_low_band_must_be_whole(tmp_path):
    folder = sparam_folder(tmp_path)
    (folder / "sparam_dc_sn.dat").unlink()
    with pytest.raises(DataError, match="sparam_dc_sn.dat: file not found"):
        post.run("sparam", folder)

    folder = sparam_folder(tmp_path)
    write_sine(folder / "sparam_sine_600000000.dat", 600e6, {"vout": 1e-3, "vsrc": 1e-3, "vin": 1e-3, "iin": 1e-5})
    with pytest.raises(DataError, match="where .ac serves"):
        post.run("sparam", folder)

    folder = sparam_folder(tmp_path)
    (folder / "sparam_sine_600000000.dat").unlink()
    write_sine(folder / "sparam_sine_20000000.dat", 20e6, {"vout": 1e-3, "vsrc": 1e-3, "vin": 1e-3, "iin": 1e-5},
               tail=1e-3, settle=20e-9)
    with pytest.raises(DataError, match="not settled"):
        post.run("sparam", folder)


def test_sparam_missing_vector(tmp_path):
    folder = sparam_folder(tmp_path)
    text = (CASES / "sparam/sparam.dat").read_text()
    (folder / "sparam.dat").write_text(text.replace("iin ", "iix ", 2))
    with pytest.raises(DataError, match="'iin' is missing"):
        post.run("sparam", folder)


# -----------------------------------------------------------------------------
# ef_ac
# -----------------------------------------------------------------------------

def write_dc_sweeps(folder, stem, slopes, names, step=5e-3, centre=3.1):
    """Sweeps of VSP and VSN, each vector moving by slopes[source][name] per volt."""
    for source in ("sp", "sn"):
        scale = centre + step * np.array([-1.0, 0.0, 1.0])
        write_wrdata(folder / f"{stem}_{source}.dat", ("v-sweep", scale),
                     {name: 1.0 + slopes[source][name] * (scale - centre) for name in names})


def write_ef_case(folder, low, sines, peak_quality):
    write_dc_sweeps(folder, "ef_dc", {"sp": {"vout": low / 2, "vin": 0.5}, "sn": {"vout": -low / 2, "vin": -0.5}},
                    ("vout", "vin"))
    for hz, gain in sines.items():
        write_sine(folder / f"ef_sine_{int(hz)}.dat", hz, {"vout": 5e-3 * gain, "vin": 5e-3},
                   levels={"vout": 1.5, "vin": 3.2})
    freq = np.geomspace(0.5e9, 100e9, 1001)
    ratio = freq / 30e9
    response = 1 / (1 - ratio ** 2 + 1j * ratio / peak_quality)
    write_wrdata(folder / "ef_ac.dat", ("frequency", freq), {"vout": 0.5 * response, "vin": np.full(len(freq), 0.5 + 0j)})


def test_ef_peaking_over_the_dc_level(tmp_path):
    write_ef_case(tmp_path, 0.9, {20e6: 0.95, 200e6: 0.99}, 2.0)
    values = figures(post.run("ef_ac", tmp_path))
    top = 20 * np.log10(2.0 / np.sqrt(1 - 1 / 16))
    assert values["low_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-6)
    assert values["top_db"] == pytest.approx(top, abs=0.01)
    assert values["peaking_db"] == pytest.approx(top - 20 * np.log10(0.9), abs=0.01)


def test_ef_peaking_found_in_the_sines(tmp_path):
    # a rise below 0.5 GHz over a flat .ac band, then the other way round
    write_ef_case(tmp_path, 0.9, {20e6: 1.2, 200e6: 0.95}, 0.5)
    assert figures(post.run("ef_ac", tmp_path))["peaking_db"] == pytest.approx(20 * np.log10(1.2 / 0.9), abs=1e-4)
    for path in tmp_path.glob("ef_sine_*.dat"):
        path.unlink()
    write_ef_case(tmp_path, 0.9, {20e6: 0.95, 200e6: 1.2}, 0.5)
    assert figures(post.run("ef_ac", tmp_path))["peaking_db"] == pytest.approx(20 * np.log10(1.2 / 0.9), abs=1e-4)


def test_ef_no_rise_is_zero(tmp_path):
    write_ef_case(tmp_path, 1.0, {20e6: 0.99}, 0.5)
    assert figures(post.run("ef_ac", tmp_path))["peaking_db"] == 0.0


def test_ef_refuses_ac_below_the_floor_and_garbled_sweeps(tmp_path):
    write_ef_case(tmp_path, 0.9, {20e6: 0.95}, 0.7)
    freq = np.geomspace(10e6, 100e9, 201)
    write_wrdata(tmp_path / "ef_ac.dat", ("frequency", freq),
                 {"vout": np.full(len(freq), 0.45 + 0j), "vin": np.full(len(freq), 0.5 + 0j)})
    with pytest.raises(DataError, match="below 5e\\+08 Hz"):
        post.run("ef_ac", tmp_path)

    write_ef_case(tmp_path, 0.9, {20e6: 0.95}, 0.7)
    text = (tmp_path / "ef_dc_sp.dat").read_text().splitlines()
    (tmp_path / "ef_dc_sp.dat").write_text("\n".join(text[:1] + text[2:]) + "\n")
    write_wrdata(tmp_path / "ef_dc_sp.dat", ("v-sweep", np.array([3.1, 3.1])), {"vout": np.ones(2), "vin": np.ones(2)})
    with pytest.raises(DataError, match="two distinct points"):
        post.run("ef_ac", tmp_path)


# -----------------------------------------------------------------------------
# loops
# -----------------------------------------------------------------------------

def two_port(freq, resistance=1e3, gm=0.5, pole=100e6, c1=0.1e-12, g2=1e-3, c2=1e-9):
    """z-matrix of a gate node and an inverting transconductor's output joined by a
    resistor, and the loop gain broken at the gate's end of that resistor."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y1, y2, gain = s * c1, g2 + s * c2, gm / (1 + s / (2 * np.pi * pole))
    det = (y1 + 1 / resistance) * (y2 + 1 / resistance) + (gain - 1 / resistance) / resistance
    z = np.array([[(y2 + 1 / resistance) / det, (1 / resistance) / det],
                  [-(gain - 1 / resistance) / det, (y1 + 1 / resistance) / det]])
    return z, gain / (y1 * y2 * resistance + y1 + y2)


def true_margin(**network):
    crossing = brentq(lambda f: abs(two_port(f, **network)[1]) - 1, 1e5, 1e11)
    return 180 + np.degrees(np.angle(two_port(crossing, **network)[1]))


def write_probe_sines(folder, stem, nodes, frequencies, **network):
    for hz in frequencies:
        z, _ = two_port(hz, **network)
        for column, probe in enumerate(nodes):
            drive = -1e-5j
            phasors = {node: z[row, column] * drive for row, node in enumerate(nodes)}
            write_sine(folder / f"{stem}_{probe}_{int(hz)}.dat", hz, {**phasors, "drive": drive},
                       levels={nodes[0]: 1.3, nodes[1]: 1.3, "drive": 0.0})


def write_probe_sweeps(folder, stem, nodes, **network):
    z, _ = two_port(0.0, **network)
    current = np.array([-1e-5, 0.0, 1e-5])
    for column, probe in enumerate(nodes):
        write_wrdata(folder / f"{stem}_{probe}.dat", ("i-sweep", current),
                     {node: 1.3 + z[row, column].real * current for row, node in enumerate(nodes)})


BUFFER_GRID = np.round(np.geomspace(20e6, 160e6, 7))


def write_buffer_case(folder, settings):
    lines = []
    for label, network in settings.items():
        lines.append(f"{label} = 1000")
        write_probe_sweeps(folder, f"buffer_dc_{label}", ("fb", "oa"), **network)
        write_probe_sines(folder, f"buffer_{label}", ("fb", "oa"), BUFFER_GRID, **network)
    (folder / "buffer_resistance.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(0.5, 0.3), (0.3, 0.5)])
def test_buffer_loop_takes_the_worst_setting(tmp_path, order):
    write_buffer_case(tmp_path, {"0600": {"gm": order[0]}, "1800": {"gm": order[1]}})
    lines = post.run("buffer_loop", tmp_path)
    assert figures(lines)["phase_margin_deg"] == pytest.approx(true_margin(gm=0.5), abs=0.05)
    assert true_margin(gm=0.5) < true_margin(gm=0.3) - 5
    dc_db = 20 * np.log10(0.5e3)
    assert any(f"loop {dc_db:.1f} dB at DC" in line for line in notes(lines))


def test_buffer_loop_needs_both_probes_at_every_frequency(tmp_path):
    write_buffer_case(tmp_path, {"1200": {}})
    (tmp_path / f"buffer_1200_oa_{int(BUFFER_GRID[3])}.dat").unlink()
    with pytest.raises(DataError, match="other frequencies"):
        post.run("buffer_loop", tmp_path)


def test_buffer_loop_garbled_resistance(tmp_path):
    write_buffer_case(tmp_path, {"1200": {}})
    (tmp_path / "buffer_resistance.txt").write_text("1200 = 1k0\n")
    with pytest.raises(DataError, match="not a number"):
        post.run("buffer_loop", tmp_path)
    (tmp_path / "buffer_resistance.txt").write_text("vofs = 1000\n")
    with pytest.raises(DataError, match="not a control setting"):
        post.run("buffer_loop", tmp_path)


def test_buffer_loop_crossover_off_the_grid_fails(tmp_path):
    write_buffer_case(tmp_path, {"1200": {"gm": 20.0}})
    with pytest.raises(DataError, match="never crosses"):
        post.run("buffer_loop", tmp_path)


MIRROR = {"c2": 50e-12, "pole": 3e9}


def write_mirror_case(folder, sine_network=None):
    (folder / "mirror_resistance.txt").write_text("xrc = 1000\n")
    write_probe_sweeps(folder, "mirror_dc", ("ref", "col"), **MIRROR)
    write_probe_sines(folder, "mirror", ("ref", "col"), [30e6, 100e6, 250e6], **(sine_network or MIRROR))
    freq = np.geomspace(0.5e9, 100e9, 116)
    z, _ = two_port(freq, **MIRROR)
    for column, probe in enumerate(("ref", "col")):
        write_wrdata(folder / f"mirror_ac_{probe}.dat", ("frequency", freq),
                     {node: z[row, column] for row, node in enumerate(("ref", "col"))})


def test_mirror_loop_margin_and_low_band(tmp_path):
    write_mirror_case(tmp_path)
    values = figures(post.run("mirror_loop", tmp_path))
    assert values["phase_margin_deg"] == pytest.approx(true_margin(**MIRROR), abs=0.05)
    assert values["crossover_ghz"] == pytest.approx(1.1855, rel=2e-3)
    assert values["loop_dc_db"] == pytest.approx(20 * np.log10(0.5e3), abs=0.01)


def test_mirror_loop_below_0_db_under_the_floor_fails(tmp_path):
    write_mirror_case(tmp_path, sine_network={**MIRROR, "gm": 0.02})
    with pytest.raises(DataError, match="falls to"):
        post.run("mirror_loop", tmp_path)


def test_mirror_loop_refuses_ac_below_the_floor(tmp_path):
    write_mirror_case(tmp_path)
    freq = np.geomspace(1e3, 100e9, 401)
    z, _ = two_port(freq, **MIRROR)
    write_wrdata(tmp_path / "mirror_ac_ref.dat", ("frequency", freq), {"ref": z[0, 0], "col": z[1, 0]})
    with pytest.raises(DataError, match="inverts the npn13G2 self-heating"):
        post.run("mirror_loop", tmp_path)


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
# raw files and decks
# -----------------------------------------------------------------------------

def write_raw(path, vectors, plotname="Transient Analysis"):
    """Write vectors as an ngspice ASCII raw file, the first one as the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [vectors[name][point] for name in names]
        lines += [f" {point}\t{values[0]:.9e}", *(f"\t{value:.9e}" for value in values[1:])]
    path.write_text("\n".join(lines) + "\n")


def write_deck(folder, text):
    (folder / "run.sp").write_text("test deck\n" + text + "\n.end\n")


# -----------------------------------------------------------------------------
# vce in the signal path
# -----------------------------------------------------------------------------

SIGNAL_DECK = """
.subckt lane vcc inp outp oa
xqep1   vcc   inp   efp   0     npn13G2 nx=2
xqpp1   cn    bp    ep    0     npn13G2 nx=2
xqcp1   outp  vcb   cp    0     npn13G2 nx=10
xqoa1   cp    oa    ot    0     npn13G2 nx=2
xqot1   ot    vbn   0     0     npn13G2 nx=6
.ends
xdut    vcc   inp   outp  oa    lane
"""


def write_signal_case(folder, cascode, offset):
    """Cascode and offset pair dip to the given Vce at 1 ns and 2 ns."""
    write_deck(folder, SIGNAL_DECK)
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    cp = np.array([1.2, 1.2, 1.2, 1.2])
    write_raw(folder / "vce_low.raw", {
        "time":         time,
        "v(vcc)":       np.full(4, 3.3),
        "v(xdut.efp)":  np.full(4, 2.3),
        "v(xdut.cn)":   np.full(4, 1.2),
        "v(xdut.ep)":   np.full(4, 0.7),
        "v(outp)":      cp + np.array([0.8, cascode, 0.8, 0.8]),
        "v(xdut.cp)":   cp,
        "v(xdut.ot)":   cp - np.array([0.6, 0.6, offset, 0.6]),
    })


@pytest.mark.parametrize("cascode, offset, group, time", [(0.31, 0.35, "cascodes", "1e-09"),
                                                          (0.35, 0.31, "offset pair", "2e-09")])
def test_vce_signal_path_lowest(tmp_path, cascode, offset, group, time):
    write_signal_case(tmp_path, cascode, offset)
    lines = post.run("vce", tmp_path)
    values = figures(lines)
    assert values["vce_min_signal_v"] == pytest.approx(0.31, abs=1e-9)
    assert values["vce_min_v"] == pytest.approx(0.31, abs=1e-9)
    note = [line for line in lines if line.startswith("lowest signal-path")][0]
    device = "xdut.xqcp1" if group == "cascodes" else "xdut.xqoa1"
    assert f"{device} ({group}), vce_low.raw at {time} s" in note


def test_vce_signal_path_excludes_the_tail(tmp_path):
    write_signal_case(tmp_path, 0.5, 0.5)
    write_raw(tmp_path / "vce_low.raw", {**post.read_raw(tmp_path / "vce_low.raw"), "v(xdut.ot)": np.full(4, 0.2)})
    values = figures(post.run("vce", tmp_path))
    assert values["vce_min_v"] == pytest.approx(0.2, abs=1e-9)
    assert values["vce_min_signal_v"] == pytest.approx(0.5, abs=1e-9)


def test_vce_signal_path_excludes_the_replica_on_ob(tmp_path):
    write_signal_case(tmp_path, 0.5, 0.5)
    write_deck(tmp_path, SIGNAL_DECK.replace("xqot1", "xqok1   cpr   ob    eok   0     npn13G2 nx=6\nxqot1"))
    raw = post.read_raw(tmp_path / "vce_low.raw")
    write_raw(tmp_path / "vce_low.raw", {**raw, "v(xdut.cpr)": np.full(4, 0.6), "v(xdut.eok)": np.full(4, 0.4)})
    values = figures(post.run("vce", tmp_path))
    assert values["vce_min_v"] == pytest.approx(0.2, abs=1e-9)
    assert values["vce_min_signal_v"] == pytest.approx(0.5, abs=1e-9)


def test_vce_signal_group_missing(tmp_path):
    write_signal_case(tmp_path, 0.31, 0.35)
    write_deck(tmp_path, SIGNAL_DECK.replace("xqoa1   cp    oa", "xqoa1   cp    oc"))
    with pytest.raises(DataError, match="signal group 'offset pair'"):
        post.run("vce", tmp_path)


# -----------------------------------------------------------------------------
# powerup
# -----------------------------------------------------------------------------

@pytest.fixture
def powerup_folder(tmp_path):
    # The typed-in raw files are kept as .txt, and the bench's names are
    # given back here.
    for path in (CASES / "powerup").iterdir():
        name = path.stem + ".raw" if path.name.startswith("powerup_") else path.name
        shutil.copy(path, tmp_path / name)
    return tmp_path


def edit_case(folder, old, new):
    text = (folder / "run.sp").read_text()
    assert old in text
    (folder / "run.sp").write_text(text.replace(old, new))


def test_powerup_one_open_base(powerup_folder):
    lines = post.run("powerup", powerup_folder)
    assert figures(lines) == {"vce_max_ramp_v": pytest.approx(3.3),
                              "open_base_count": 1, "open_base_vce_max_v": pytest.approx(2.58),
                              "noiref_open_base_count": 1, "noiref_open_base_vce_max_v": pytest.approx(2.71)}
    assert "xdut.xqh (base xdut.ref), powerup_iref.raw at 5e-08 s" in lines[4]
    assert "xdut.xqh (base xdut.ref), powerup_noiref.raw at 2e-07 s" in lines[7]
    assert lines[9] == "not counted, no DC path from the emitter: 1 npn13G2 with bases on xdut.fb (1)"


def test_powerup_hold_resistor_removed(powerup_folder):
    edit_case(powerup_folder, "RHOLD   HOLD  VSS   10k\n", "")
    values = figures(post.run("powerup", powerup_folder))
    assert values["open_base_count"] == 2 and values["noiref_open_base_count"] == 2
    assert values["open_base_vce_max_v"] == pytest.approx(3.3)
    assert values["noiref_open_base_vce_max_v"] == pytest.approx(3.1)


def test_powerup_reference_held(powerup_folder):
    edit_case(powerup_folder, "XCR ", "XRREF   REF   VSS   VSS   rppd w=1u l=20u b=0\nXCR ")
    lines = post.run("powerup", powerup_folder)
    assert figures(lines) == {"vce_max_ramp_v": pytest.approx(3.3),
                              "open_base_count": 0, "noiref_open_base_count": 0}
    assert "reference current late: no npn13G2 has an open base" in lines
    assert "reference current absent: no npn13G2 has an open base" in lines


def test_powerup_missing_case(powerup_folder):
    (powerup_folder / "powerup_noiref.raw").unlink()
    with pytest.raises(DataError, match="powerup_noiref.raw: file not found"):
        post.run("powerup", powerup_folder)


def test_powerup_garbled_raw(powerup_folder):
    text = (powerup_folder / "powerup_iref.raw").read_text()
    (powerup_folder / "powerup_iref.raw").write_text(text.replace("2.600000e+00", "2.6OOOOOe+00", 1))
    with pytest.raises(DataError, match="is not a number"):
        post.run("powerup", powerup_folder)


def test_powerup_unreadable_deck(powerup_folder):
    edit_case(powerup_folder, "RS      VCC   SCOL  2k", "RS      VCC   SCOL  {rload}")
    with pytest.raises(DataError, match="xdut.rs: value '{rload}' cannot be read"):
        post.run("powerup", powerup_folder)
    edit_case(powerup_folder, "RS      VCC   SCOL  {rload}", "XRS     VCC   SCOL  VSS   rpoly w=1u l=1u")
    with pytest.raises(DataError, match="'rpoly' is neither"):
        post.run("powerup", powerup_folder)


def open_paths(folder, text):
    write_deck(folder, text)
    open_base, floating = post.open_bases(folder / "run.sp")
    return sorted(device.path for device in open_base), sorted(device.path for device in floating)


@pytest.mark.parametrize("hold, held", [
    ("rb      b     0     10k", True),
    ("rb      b     e     10k", True),
    ("rb      b     0     1e15", False),
    ("lb      b     0     1n", True),
    ("vb      b     x     0.5\nrx      x     0     1k", True),
    ("ib      vcc   b     1m", False),
    ("cb      b     0     1p", False),
    ("xmb     vcc   vcc   b     0     sg13_hv_nmos w=1u l=1u", False),
    ("xmb     d     b     0     0     sg13_hv_nmos w=1u l=1u", False),
    ("eb      b     0     vcc   0     0.5", True),
])
def test_open_base_rules(tmp_path, hold, held):
    # the emitter's only path is a channel, which holds no base
    deck = (f"vcc     vcc   0     3.3\nxq1     vcc   b     e     0     npn13G2\n"
            f"xme     e     vcc   0     0     sg13_hv_nmos w=1u l=1u\n{hold}")
    assert open_paths(tmp_path, deck) == ([] if held else ["xq1"], [])


def test_open_base_emitter_paths(tmp_path):
    deck = ("vcc     vcc   0     3.3\n"
            "xq1     vcc   b1    e1    0     npn13G2\nce1     e1    0     1p\n"
            "xq2     vcc   b2    e2    0     npn13G2\nxm2     e2    vcc   0     0     sg13_lv_nmos w=1u l=1u\n"
            "xq3     c3    c3    e3    0     npn13G2\n")
    assert open_paths(tmp_path, deck) == (["xq2"], ["xq1"])


# -----------------------------------------------------------------------------
# headroom split
# -----------------------------------------------------------------------------

HEADROOM_DECK = """
.subckt output_stage outp outn bp bn vcb cp cn ep en
xqcp1   outp  vcb   cp    0     npn13G2 nx=10
xqcp2   outp  vcb   cp2   0     npn13G2 nx=10
xqcn1   outn  vcb   cn    0     npn13G2 nx=10
xqpp1   cn    bp    ep    0     npn13G2 nx=2
xqpn1   cp    bn    en    0     npn13G2 nx=2
.ends
.subckt offset_stage cp cn oa ob vbn
xqoa1   cp    oa    ot    0     npn13G2 nx=2
xqob1   cn    ob    ot    0     npn13G2 nx=2
xqot1   ot    vbn   0     0     npn13G2 nx=6
.ends
.subckt core outp outn bp bn oa ob vbn
xout    outp  outn  bp    bn    vcb   cp    cn    ep    en    output_stage
xofs    cp    cn    oa    ob    vbn   offset_stage
.ends
.subckt lane outp outn oa ob
xcore   outp  outn  bp    bn    oa    ob    vbn   core
.ends
xdut    outp  outn  oa    ob    lane
"""

HEADROOM_POINT = {
    "v(outp)":                1.8,
    "v(outn)":                2.0,
    "v(oa)":                  1.3,
    "v(ob)":                  1.35,
    "v(xdut.bp)":             1.5,
    "v(xdut.bn)":             1.5,
    "v(xdut.vbn)":            0.85,
    "v(xdut.xcore.vcb)":      2.0,
    "v(xdut.xcore.cp)":       1.2,
    "v(xdut.xcore.xout.cp2)": 1.25,
    "v(xdut.xcore.cn)":       1.1,
    "v(xdut.xcore.ep)":       0.7,
    "v(xdut.xcore.en)":       0.72,
    "v(xdut.xcore.xofs.ot)":  0.5,
    "i(@q.xdut.xcore.xofs.xqoa1.qnpn13g2[ic])": 10e-3,
    "i(@q.xdut.xcore.xofs.xqob1.qnpn13g2[ic])": 14e-3,
}


@pytest.fixture
def headroom_folder(tmp_path):
    write_deck(tmp_path, HEADROOM_DECK)
    write_raw(tmp_path / "headroom.raw", {name: [value] for name, value in HEADROOM_POINT.items()},
              "Operating Point")
    return tmp_path


def test_headroom_split(headroom_folder):
    lines = post.run("headroom", headroom_folder)
    assert figures(lines) == pytest.approx({
        "cascode_p_vce_v": 0.55,   "cascode_p_trough_v": 0.30,
        "cascode_n_vce_v": 0.90,   "cascode_n_trough_v": 0.65,
        "pair_vce_v": 0.40,        "pair_trough_v": 0.355,
        "offset_vce_v": 0.60,      "offset_trough_v": 0.60,
        "offset_tail_vce_v": 0.50, "offset_tail_trough_v": 0.50,
    })
    rows = {line.split()[0]: line.split()[1:] for line in lines if line.split()[0] in ("pair", "offset")}
    assert rows["pair"][0] == "xdut.xcore.xout.xqpp"
    assert rows["offset"][:2] == ["xdut.xcore.xofs.xqob", "14.000"]
    assert lines[-1].startswith("ratio:")


def test_headroom_offset_by_current(headroom_folder):
    point = {**HEADROOM_POINT, "i(@q.xdut.xcore.xofs.xqoa1.qnpn13g2[ic])": 18e-3}
    write_raw(headroom_folder / "headroom.raw", {name: [value] for name, value in point.items()}, "Operating Point")
    values = figures(post.run("headroom", headroom_folder))
    assert values["offset_vce_v"] == pytest.approx(0.7)


def test_headroom_needs_currents_and_groups(headroom_folder):
    point = dict(HEADROOM_POINT)
    del point["i(@q.xdut.xcore.xofs.xqob1.qnpn13g2[ic])"]
    write_raw(headroom_folder / "headroom.raw", {name: [value] for name, value in point.items()}, "Operating Point")
    with pytest.raises(DataError, match="collector currents"):
        post.run("headroom", headroom_folder)

    write_raw(headroom_folder / "headroom.raw", {name: [value] for name, value in HEADROOM_POINT.items()},
              "Operating Point")
    write_deck(headroom_folder, HEADROOM_DECK.replace("xqot1 ", "xqtail1 "))
    with pytest.raises(DataError, match="no npn13G2 in xdut.xcore.xofs.xqot"):
        post.run("headroom", headroom_folder)


# -----------------------------------------------------------------------------
# cmstep
# -----------------------------------------------------------------------------

def write_cmstep(folder, response, step=0.1):
    time = np.arange(5001) * 1e-12
    after = np.clip(time - 1e-9, 0, None)
    drive = np.where(time >= 1e-9, 2e-3, 0.0)
    cm = 1.9 + step * np.where(time >= 1e-9, response(after), 0.0)
    write_wrdata(folder / "cmstep.dat", ("time", time), {"cm": cm, "drive": drive})


def second_order(damping, frequency=10e9):
    omega = 2 * np.pi * frequency
    damped = omega * np.sqrt(1 - damping ** 2)
    return lambda t: 1 - np.exp(-damping * omega * t) / np.sqrt(1 - damping ** 2) * np.sin(damped * t + np.arccos(damping))


def test_cmstep_first_order(tmp_path):
    write_cmstep(tmp_path, lambda t: 1 - np.exp(-t / 20e-12))
    values = figures(post.run("cmstep", tmp_path))
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["cm_step_v"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_cmstep_second_order(tmp_path, damping):
    write_cmstep(tmp_path, second_order(damping))
    values = figures(post.run("cmstep", tmp_path))
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert values["overshoot_pct"] == pytest.approx(expected, rel=1e-3)


def test_cmstep_swapped_sign(tmp_path):
    write_cmstep(tmp_path, second_order(0.5), step=-0.1)
    with pytest.raises(DataError, match="against the injected current"):
        post.run("cmstep", tmp_path)


def test_cmstep_not_settled(tmp_path):
    write_cmstep(tmp_path, lambda t: 1 - 0.2 * np.cos(2 * np.pi * 5e9 * t))
    with pytest.raises(DataError, match="not settled"):
        post.run("cmstep", tmp_path)


def test_cmstep_missing_and_garbled(tmp_path):
    with pytest.raises(DataError, match="cmstep.dat: file not found"):
        post.run("cmstep", tmp_path)
    write_cmstep(tmp_path, second_order(0.5))
    text = (tmp_path / "cmstep.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "cmstep.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError, match="line 41"):
        post.run("cmstep", tmp_path)


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sparam"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_reads_signoff_dir(monkeypatch, capsys, tmp_path):
    sparam_folder(tmp_path)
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
