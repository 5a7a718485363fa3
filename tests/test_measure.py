# -----------------------------------------------------------------------------
# test_measure.py : figures against known answers
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from blodrive import measure
from blodrive.pam4 import de_bruijn
from blodrive.readers import DataError, read_wrdata

CASES = Path(__file__).parent / "cases"
FREQ  = np.geomspace(1e6, 100e9, 1001)


def single_pole(freq, pole, gain=1.0):
    return gain / (1 + 1j * freq / pole)


def pole_bandwidth(pole, f_ref=1e9, drop_db=3.0):
    """Frequency where a single pole lies drop_db below its value at f_ref."""
    return pole * np.sqrt(10 ** (drop_db / 10) * (1 + (f_ref / pole) ** 2) - 1)


def pole_delay(freq, pole):
    return 1 / (2 * np.pi * pole) / (1 + (freq / pole) ** 2)


# -----------------------------------------------------------------------------
# Sdd21, bandwidth and group delay
# -----------------------------------------------------------------------------

def test_single_pole_gain_and_bandwidth():
    vsrc = np.full(len(FREQ), 0.8 + 0.3j)
    vout = 0.5 * vsrc * single_pole(FREQ, 10e9, gain=4.0)
    response = measure.sdd21(vout, vsrc)
    expected_gain = 20 * np.log10(4.0) - 10 * np.log10(1 + 0.01)
    assert measure.gain_db(FREQ, response) == pytest.approx(expected_gain, abs=1e-6)
    assert measure.bandwidth_ghz(FREQ, response) == pytest.approx(pole_bandwidth(10e9) / 1e9, rel=1e-3)


def test_bandwidth_follows_the_pole():
    low = measure.bandwidth_ghz(FREQ, single_pole(FREQ, 5e9))
    high = measure.bandwidth_ghz(FREQ, single_pole(FREQ, 20e9))
    assert low == pytest.approx(pole_bandwidth(5e9) / 1e9, rel=1e-3)
    assert high == pytest.approx(pole_bandwidth(20e9) / 1e9, rel=1e-3)


def test_ngspice_rc_pole():
    _, freq, data = read_wrdata(CASES / "rc/rc_ac.dat")
    response = measure.sdd21(data["v(b)"], data["v(a)"])
    assert measure.gain_db(freq, response) == pytest.approx(20 * np.log10(2) - 10 * np.log10(2), abs=2e-3)
    assert measure.bandwidth_ghz(freq, response) == pytest.approx(pole_bandwidth(1e9) / 1e9, rel=3e-3)


def test_swapped_vout_and_vsrc_inverts_the_gain():
    vsrc = np.ones(len(FREQ), dtype=complex)
    vout = 0.5 * single_pole(FREQ, 10e9, gain=3.0)
    forward = measure.gain_db(FREQ, measure.sdd21(vout, vsrc))
    backward = measure.gain_db(FREQ, measure.sdd21(vsrc, vout))
    assert forward + backward == pytest.approx(20 * np.log10(4), abs=1e-9)
    with pytest.raises(DataError, match="never falls"):
        measure.bandwidth_ghz(FREQ, measure.sdd21(vsrc, vout))


def test_swapped_output_halves_keep_gain_and_delay():
    response = single_pole(FREQ, 10e9, gain=2.0)
    assert measure.gain_db(FREQ, -response) == pytest.approx(measure.gain_db(FREQ, response), abs=1e-12)
    np.testing.assert_allclose(measure.group_delay(FREQ, -response), measure.group_delay(FREQ, response))


def test_group_delay_of_a_pole_and_its_inverse():
    response = single_pole(FREQ, 10e9)
    delay = measure.group_delay(FREQ, response)
    np.testing.assert_allclose(delay, pole_delay(FREQ, 10e9), rtol=2e-3, atol=1e-16)
    np.testing.assert_allclose(measure.group_delay(FREQ, 1 / response), -delay)


def test_gd_dev_of_a_pole():
    expected = 0.5 * (pole_delay(0.1e9, 10e9) - pole_delay(18e9, 10e9)) * 1e12
    assert measure.gd_dev_ps(FREQ, single_pole(FREQ, 10e9)) == pytest.approx(expected, rel=2e-3)
    assert measure.gd_dev_ps(FREQ, 1 / single_pole(FREQ, 10e9)) == pytest.approx(expected, rel=2e-3)


def test_gd_dev_ignores_delay_outside_the_band():
    # pure delay, then poles below and above the band
    delay = np.exp(-2j * np.pi * FREQ * 50e-12)
    flat = measure.gd_dev_ps(FREQ, delay)
    assert flat == pytest.approx(0, abs=1e-6)
    bumpy = delay * single_pole(FREQ, 1e6) * single_pole(FREQ, 60e9)
    inside = 0.5 * (pole_delay(0.1e9, 1e6) + pole_delay(0.1e9, 60e9) - pole_delay(18e9, 1e6) - pole_delay(18e9, 60e9))
    assert measure.gd_dev_ps(FREQ, bumpy) == pytest.approx(inside * 1e12, rel=5e-3)


def test_band_must_be_covered():
    freq = np.geomspace(1e8, 10e9, 101)
    with pytest.raises(DataError, match="does not cover"):
        measure.gd_dev_ps(freq, single_pole(freq, 10e9))
    with pytest.raises(DataError, match="outside the data"):
        measure.gain_db(np.geomspace(2e9, 4e9, 5), np.ones(5))


# -----------------------------------------------------------------------------
# Sdd11
# -----------------------------------------------------------------------------

def shunt_rc(freq, tau=20e-12):
    impedance = 100 / (1 + 2j * np.pi * freq * tau)
    return impedance, np.abs(2j * np.pi * freq * tau / (2 + 2j * np.pi * freq * tau))


def test_sdd11_of_a_shunt_rc():
    impedance, magnitude = shunt_rc(FREQ)
    vin = 0.3 * impedance
    reflection = measure.sdd11(vin, np.full(len(FREQ), 0.3))
    np.testing.assert_allclose(np.abs(reflection), magnitude, rtol=1e-12)
    expected = 20 * np.log10(shunt_rc(15e9)[1])
    assert measure.sdd11_max_db(FREQ, reflection) == pytest.approx(expected, abs=1e-3)


def test_sdd11_swapped_input_half():
    impedance, magnitude = shunt_rc(FREQ)
    reflection = measure.sdd11(-impedance, np.ones(len(FREQ)))
    np.testing.assert_allclose(np.abs(reflection), 1 / magnitude, rtol=1e-12)
    expected = -20 * np.log10(shunt_rc(measure.AC_FLOOR)[1])
    assert measure.sdd11_max_db(FREQ, reflection) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("peak", [0.7e9, 12e9])
def test_sdd11_max_finds_the_peak_at_either_end(peak):
    level = -30 + 20 * np.exp(-np.log(FREQ / peak) ** 2 / 0.01)
    level += 40 * ((FREQ < 0.45e9) | (FREQ > 16e9))
    reflection = 10 ** (level / 20) * np.exp(1j * FREQ / 1e9)
    assert measure.sdd11_max_db(FREQ, reflection) == pytest.approx(-10, abs=0.05)


def test_sdd11_max_reads_nothing_below_the_floor():
    level = -30 + 25 * np.exp(-np.log(FREQ / 50e6) ** 2 / 0.01)
    reflection = 10 ** (level / 20)
    assert measure.sdd11_max_db(FREQ, reflection) == pytest.approx(-30, abs=1e-6)


# -----------------------------------------------------------------------------
# peaking and phase margin
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("quality", [1.0, 2.0])
def test_peaking_of_a_second_order_section(quality):
    ratio = FREQ / 10e9
    response = 3 / (1 - ratio ** 2 + 1j * ratio / quality)
    expected = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality ** 2)))
    assert measure.peaking_db(3.0, response) == pytest.approx(expected, abs=0.01)


def test_peaking_over_a_low_reference():
    # a response that rises by 1 dB over its DC level and then falls
    response = single_pole(FREQ, 1e9)
    assert measure.peaking_db(10 ** (-1 / 20), response) == pytest.approx(1.0, abs=1e-5)
    assert measure.peaking_db(10 ** (-1 / 20), response[::-1]) == pytest.approx(1.0, abs=1e-5)


def test_no_peaking_is_zero():
    assert measure.peaking_db(1.0, single_pole(FREQ, 1e9)) == 0.0


def test_peaking_with_nan_fails():
    with pytest.raises(DataError, match="not finite"):
        measure.peaking_db(1.0, np.array([1.0, np.nan]))
    with pytest.raises(DataError, match="no response"):
        measure.peaking_db(1.0, np.array([]))


def loop(freq, dc_gain, poles):
    gain = np.full(len(freq), dc_gain, dtype=complex)
    for pole in poles:
        gain /= 1 + 1j * freq / pole
    return gain


@pytest.mark.parametrize("poles", [(1e6, 1e9), (1e6, 3e8), (1e6, 5e7, 5e7)])
def test_phase_margin_against_the_crossing(poles):
    freq = np.geomspace(1e3, 1e12, 4001)
    crossing = brentq(lambda f: abs(loop(np.array([f]), 1000, poles)[0]) - 1, 1e3, 1e12)
    expected = 180 - sum(np.degrees(np.arctan(crossing / pole)) for pole in poles)
    assert measure.phase_margin_deg(freq, loop(freq, 1000, poles)) == pytest.approx(expected, abs=0.05)


def test_phase_margin_skips_an_upward_crossing():
    freq = np.geomspace(1e3, 1e12, 4001)
    gain = loop(freq, 0.5, (1e9,)) * (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e7)
    crossing = brentq(lambda f: abs(loop(np.array([f]), 0.5, (1e9,))[0] * (1 + 1j * f / 1e5) / (1 + 1j * f / 1e7)) - 1,
                      2e7, 1e12)
    expected = 180 + np.degrees(np.angle((1 + 1j * crossing / 1e5) / (1 + 1j * crossing / 1e7)
                                         / (1 + 1j * crossing / 1e9)))
    assert measure.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.05)
    with pytest.raises(DataError, match="never crosses"):
        measure.phase_margin_deg(freq, loop(freq, 0.5, (1e9,)))


def two_port(freq, resistance=1e3, gm=0.5, pole=100e6, c1=0.1e-12, g2=1e-3, c2=1e-9):
    """z-matrix of a gate node and an inverting transconductor's output joined by a
    resistor, and the loop gain broken at the gate's end of that resistor."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y1, y2, gain = s * c1, g2 + s * c2, gm / (1 + s / (2 * np.pi * pole))
    det = (y1 + 1 / resistance) * (y2 + 1 / resistance) - (gain - 1 / resistance) * (-1 / resistance)
    z11, z12 = (y2 + 1 / resistance) / det, (1 / resistance) / det
    z21, z22 = -(gain - 1 / resistance) / det, (y1 + 1 / resistance) / det
    return (z11, z12, z21, z22), gain / (y1 * y2 * resistance + y1 + y2)


def test_loop_gain_of_a_known_two_port():
    freq = np.geomspace(1e3, 1e10, 71)
    impedances, expected = two_port(freq)
    np.testing.assert_allclose(measure.loop_gain(*impedances, 1e3), expected, rtol=1e-9)


def test_loop_gain_needs_the_resistor_between_the_ports():
    impedances, expected = two_port(np.array([1e6, 1e7, 1e8]))
    assert not np.allclose(measure.loop_gain(*impedances, 2e3), expected, rtol=1e-3)
    with pytest.raises(DataError, match="not positive"):
        measure.loop_gain(*impedances, 0.0)


def test_loop_crossing_on_a_coarse_grid():
    dense = np.geomspace(1e6, 1e10, 4001)
    crossing = brentq(lambda f: abs(two_port(np.array([f]))[1][0]) - 1, 1e6, 1e10)
    expected = 180 + np.degrees(np.angle(two_port(np.array([crossing]))[1][0]))
    coarse = np.geomspace(crossing / 2.2, crossing * 2.2, 6)
    for freq in (dense, coarse):
        found, margin = measure.loop_crossing(freq, two_port(freq)[1])
        assert found == pytest.approx(crossing, rel=2e-3)
        assert margin == pytest.approx(expected, abs=0.05)


def test_loop_crossing_outside_the_grid_fails():
    freq = np.geomspace(1e6, 4e6, 6)
    with pytest.raises(DataError, match="never crosses"):
        measure.loop_crossing(freq, two_port(freq)[1])


# -----------------------------------------------------------------------------
# fundamental and compression
# -----------------------------------------------------------------------------

def test_fundamental_uniform_and_nonuniform():
    time = np.linspace(0, 2e-9, 4001)
    values = 0.1 + 0.3 * np.cos(2 * np.pi * 5e9 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 15e9 * time)
    assert measure.fundamental_amplitude(time, values, 5e9, 0.3e-9, 1.75e-9) == pytest.approx(0.3, rel=1e-6)
    assert measure.fundamental_amplitude(time, values, 10e9, 0.3e-9, 1.75e-9) == pytest.approx(0, abs=1e-3)
    warped = 2e-9 * np.linspace(0, 1, 6001) ** 1.3
    values = 0.3 * np.cos(2 * np.pi * 5e9 * warped + 0.4)
    assert measure.fundamental_amplitude(warped, values, 5e9, 0.3e-9, 1.75e-9) == pytest.approx(0.3, rel=2e-4)


def test_fundamental_of_the_ngspice_rc():
    _, time, data = read_wrdata(CASES / "rc/rc_tran.dat")
    source = measure.fundamental_amplitude(time, data["v(a)"], 2e9, 1e-9, 2e-9)
    output = measure.fundamental_amplitude(time, data["v(b)"], 2e9, 1e-9, 2e-9)
    assert source == pytest.approx(0.5, rel=1e-3)
    assert output / source == pytest.approx(1 / np.sqrt(5), rel=3e-3)


def test_fundamental_window_outside_the_data():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(DataError, match="outside the data"):
        measure.fundamental_amplitude(time, np.sin(time), 5e9, 0.5e-9, 1.5e-9)
    with pytest.raises(DataError, match="shorter than one period"):
        measure.fundamental_amplitude(time, np.sin(time), 5e9, 0.5e-9, 0.6e-9)


def test_phasor_known_amplitude_and_phase():
    time = np.linspace(0, 400e-9, 8001)
    values = 1.2 + 3e-3 * np.cos(2 * np.pi * 20e6 * time - 0.7) + 1e-4 * time / 400e-9
    found = measure.phasor(time, values, 20e6, 200e-9, 400e-9)
    assert abs(found) == pytest.approx(3e-3, rel=1e-6)
    assert np.angle(found) == pytest.approx(-0.7, abs=1e-6)
    negated = measure.phasor(time, 2.4 - values, 20e6, 200e-9, 400e-9)
    assert negated == pytest.approx(-found, rel=1e-6)


def test_phasor_of_the_ngspice_rc():
    _, time, data = read_wrdata(CASES / "rc/rc_tran.dat")
    ratio = (measure.phasor(time, data["v(b)"], 2e9, 1e-9, 2e-9)
             / measure.phasor(time, data["v(a)"], 2e9, 1e-9, 2e-9))
    assert ratio == pytest.approx(1 / (1 + 2j), rel=3e-3)


def test_settled_phasor_and_a_record_still_settling():
    time = np.linspace(0, 150e-9, 3001)
    sine = 1e-3 * np.sin(2 * np.pi * 20e6 * time)
    assert measure.settled_phasor(time, sine, 20e6) == pytest.approx(-1e-3j, rel=1e-6)
    tail = sine + 2e-3 * np.exp(-time / 30e-9)
    with pytest.raises(DataError, match="not settled"):
        measure.settled_phasor(time, tail, 20e6)
    with pytest.raises(DataError, match="shorter than"):
        measure.settled_phasor(time[:1000], sine[:1000], 2e6)


def tanh_fundamental(amplitude):
    return 2 / np.pi * quad(lambda angle: np.tanh(amplitude * np.sin(angle)) * np.sin(angle), 0, np.pi)[0]


def tanh_outputs(limit, gain, sources):
    return np.array([limit * tanh_fundamental(gain * source / limit) for source in sources])


def tanh_stage(limit, gain, sources):
    """Output amplitudes and the exact 1 dB point of limit * tanh(gain * x / limit)."""
    outputs = tanh_outputs(limit, gain, sources)
    small = outputs[0] / sources[0] * 10 ** (-1 / 20)
    point = brentq(lambda a: limit * tanh_fundamental(gain * a / limit) / a - small, sources[0], sources[-1])
    return outputs, 2 * limit * tanh_fundamental(gain * point / limit)


def test_compression_of_a_tanh_stage():
    sources = np.geomspace(0.01, 0.5, 10)
    outputs, expected = tanh_stage(0.4, 2.0, sources)
    value, compressed = measure.compression_point(sources, outputs)
    assert compressed
    assert value == pytest.approx(expected, rel=0.01)
    shuffled = np.random.default_rng(7).permutation(len(sources))
    assert measure.compression_point(sources[shuffled], outputs[shuffled]) == (value, True)


def test_compression_scales_with_the_limit():
    sources = np.geomspace(0.02, 1.0, 10)
    outputs, expected = tanh_stage(0.8, 2.0, sources)
    assert measure.compression_point(sources, outputs)[0] == pytest.approx(expected, rel=0.01)


def test_no_compression_gives_a_lower_bound():
    sources = np.geomspace(0.01, 0.05, 10)
    outputs = tanh_outputs(0.4, 2.0, sources)
    value, compressed = measure.compression_point(sources[::-1], outputs[::-1])
    assert not compressed
    assert value == pytest.approx(2 * outputs.max())


# -----------------------------------------------------------------------------
# PAM-4 eye and RLM
# -----------------------------------------------------------------------------

PERIOD = 35.714e-12
EDGE   = 8e-12


def pam4_wave(isi, latency, polarity=1.0, levels=(-3.0, -1.0, 1.0, 3.0), settle=8, edge=EDGE):
    """Ideal PAM-4 with ISI from the previous symbol, one de Bruijn cycle counted."""
    cycle = de_bruijn()
    sent = cycle[-settle:] + cycle + cycle[:8]
    values = [levels[now] + isi * levels[before] for before, now in zip([sent[-1]] + sent[:-1], sent)]
    corners_t, corners_v = [0.0], [values[0]]
    for index in range(1, len(sent)):
        corners_t += [latency + index * PERIOD, latency + index * PERIOD + edge]
        corners_v += [values[index - 1], values[index]]
    time = np.arange(0, (len(sent) + 4) * PERIOD, 0.5e-12)
    return time, polarity * np.interp(time, corners_t, corners_v), cycle, settle * PERIOD


@pytest.mark.parametrize("isi, expected", [(0.0, 1.0), (0.1, 0.7), (0.4, -0.2)])
def test_eye_ratio_with_known_closure(isi, expected):
    latency = 2.37 * PERIOD
    time, wave, symbols, start = pam4_wave(isi, latency)
    eye = measure.pam4_eye(time, wave, PERIOD, symbols, start, 0, 4 * PERIOD)
    assert eye["eye_ratio"] == pytest.approx(expected, abs=1e-9)
    assert latency + EDGE <= eye["delay"] <= latency + PERIOD
    np.testing.assert_allclose(eye["levels"], [-3, -1, 1, 3], atol=1e-9)


def test_eye_finds_a_narrow_opening():
    latency = 2.37 * PERIOD
    time, wave, symbols, start = pam4_wave(0.0, latency, edge=0.9 * PERIOD)
    eye = measure.pam4_eye(time, wave, PERIOD, symbols, start, 0, 4 * PERIOD)
    assert eye["eye_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert latency + 0.9 * PERIOD <= eye["delay"] <= latency + PERIOD


def test_eye_of_swapped_outputs_is_negative():
    time, wave, symbols, start = pam4_wave(0.1, 1.5 * PERIOD, polarity=-1.0)
    assert measure.pam4_eye(time, wave, PERIOD, symbols, start, 0, 4 * PERIOD)["eye_ratio"] < -0.5


def test_eye_delay_range_must_fit_the_data():
    time, wave, symbols, start = pam4_wave(0.0, PERIOD)
    with pytest.raises(DataError, match="outside"):
        measure.pam4_eye(time, wave, PERIOD, symbols, start, 0, 20 * PERIOD)


def test_eye_with_a_compressed_upper_eye():
    time, wave, symbols, start = pam4_wave(0.0, PERIOD, levels=(-3.0, -1.0, 1.0, 2.2))
    eye = measure.pam4_eye(time, wave, PERIOD, symbols, start, 0, 4 * PERIOD)
    assert eye["eye_ratio"] == pytest.approx(1.2 / (5.2 / 3), abs=1e-9)


@pytest.mark.parametrize("levels, expected", [
    ((0, 1, 2, 3), 1.0),
    ((0, 0.8, 2, 3), 0.6),
    ((0, 1, 2.2, 3), 0.6),
    ((3, 2, 1, 0), 1.0),
    ((-0.3, -0.12, 0.1, 0.3), 0.8),
])
def test_rlm(levels, expected):
    assert measure.rlm(levels) == pytest.approx(expected, abs=1e-12)
