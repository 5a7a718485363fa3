# -----------------------------------------------------------------------------
# test_fit.py : model fit against known parameters
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from blodrive.readers import DataError
from model import fit

FREQ = np.logspace(7, 11, 201)


def close(found, expected, tolerance=0.01):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


# -----------------------------------------------------------------------------
# Sdd21 and Sdd11
# -----------------------------------------------------------------------------

# The coil in the output network puts a zero into the model's response.
@pytest.mark.parametrize("core", [
    {"gm": 0.17, "f0": 45e9, "q": 0.85, "c_out": 180e-15},
    {"gm": 0.21, "f0": 30e9, "q": 1.4, "c_out": 60e-15},
])
def test_pole_pair_with_zero_is_recovered(core):
    response = fit.sdd21(FREQ, 52.0, 40e-15, **core)
    found, residual = fit.fit_response(FREQ, response, 52.0, 40e-15)
    close(found, core)
    assert residual["sdd21_db"] < 0.01


def test_response_twice_the_gain_is_not_the_same_fit():
    core = {"gm": 0.17, "f0": 45e9, "q": 0.85, "c_out": 180e-15}
    found, _ = fit.fit_response(FREQ, 2 * fit.sdd21(FREQ, 50.0, 40e-15, **core), 50.0, 40e-15)
    assert found["gm"] == pytest.approx(0.34, rel=0.01)


def test_input_is_recovered():
    s = 2j * np.pi * FREQ
    vin = np.ones_like(s)
    iin = fit.input_admittance(s, 48.0, 55e-15) / 2
    found, residual = fit.fit_input(FREQ, vin, iin, 48.0)
    close(found, {"r_in": 48.0, "c_in": 55e-15})
    assert residual["sdd11"] < 1e-6


def test_input_capacitance_ignores_the_band_below_the_floor():
    # a low-frequency admittance that no pin has, where .ac is not read
    s = 2j * np.pi * FREQ
    iin = fit.input_admittance(s, 48.0, 55e-15) / 2 + (FREQ < 0.4e9) * 1e-3j
    found, _ = fit.fit_input(FREQ, np.ones_like(s), iin, 48.0)
    assert found["c_in"] == pytest.approx(55e-15, rel=1e-6)


def test_input_resistance_from_the_dc_change():
    assert fit.input_resistance({"vin": 0.01, "iin": 1e-4}) == pytest.approx(50.0)
    with pytest.raises(fit.FitError, match="no input current"):
        fit.input_resistance({"vin": 0.01, "iin": 0.0})
    with pytest.raises(fit.FitError, match="not a positive"):
        fit.input_resistance({"vin": 0.01, "iin": -1e-4})


def test_response_with_nan_fails():
    response = fit.sdd21(FREQ, 50.0, 40e-15, 0.17, 45e9, 0.85, 180e-15)
    response[50] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_response(FREQ, response, 50.0, 40e-15)


def test_response_cut_short_fails():
    short = FREQ[FREQ < 1e9]
    response = fit.sdd21(short, 50.0, 40e-15, 0.17, 45e9, 0.85, 180e-15)
    with pytest.raises(fit.FitError, match="fewer than 20 points"):
        fit.fit_response(short, response, 50.0, 40e-15)


# -----------------------------------------------------------------------------
# tanh curves
# -----------------------------------------------------------------------------

def test_first_harmonic_is_linear_then_saturates():
    assert fit.first_harmonic(1e-3)[0] == pytest.approx(1e-3, rel=1e-4)
    assert fit.first_harmonic(1e3)[0] == pytest.approx(4 / np.pi, rel=1e-2)


@pytest.mark.parametrize("slope, v_sat", [(2.25, 0.9), (1.6, 1.4)])
def test_compression_tanh_is_recovered(slope, v_sat):
    source = np.linspace(0.06, 0.6, 10)
    output = fit.compression_curve(source, slope, v_sat)
    found, residual = fit.fit_compression(source, output)
    close(found, {"slope": slope, "v_sat": v_sat})
    assert residual["compression_pct"] < 0.01


def test_compression_steps_in_any_order():
    source = np.linspace(0.06, 0.6, 10)
    output = fit.compression_curve(source, 2.25, 0.9)
    found, _ = fit.fit_compression(source[::-1], output[::-1])
    close(found, {"slope": 2.25, "v_sat": 0.9})


def test_offset_tanh_is_recovered():
    vofs = np.arange(0.6, 1.8001, 0.02)
    resistance = fit.dc_output_resistance()
    known = {"i_os": -0.016, "v_0": 1.15, "v_s": 0.42, "i_0": -0.004}
    offset = fit.offset_curve(vofs, known["i_os"] * resistance, known["v_0"], known["v_s"],
                              known["i_0"] * resistance)
    found, residual = fit.fit_offset(vofs, offset)
    close(found, known)
    assert residual["offset_mv"] < 0.01


def test_dc_output_resistance():
    assert fit.dc_output_resistance() == pytest.approx(50.4993 * 50 / 100.4993, rel=1e-4)


def test_compression_fit_stops_past_one_db():
    source = np.linspace(0.06, 0.6, 10)
    output = fit.compression_curve(source, 2.25, 0.9)
    output[6:] *= 0.8
    found, residual = fit.fit_compression(source, output)
    close(found, {"slope": 2.25, "v_sat": 0.9})
    assert residual["compression_steps"] == 5


def test_too_few_steps_fail():
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.fit_compression([0.1, 0.2, 0.3], [0.2, 0.4, 0.5])


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write_ac(path, freq, r_in, c_in, core):
    s = 2j * np.pi * freq
    vin = np.full(len(freq), 0.5 + 0j)
    iin = fit.input_admittance(s, r_in, c_in) / 2 * vin
    vout = fit.sdd21(freq, r_in, c_in, **core) / 2
    lines = [" frequency vout vout vsrc vsrc vin vin iin iin"]
    for row in zip(freq, vout, vin, iin):
        f, *values = row
        words = [f"{f:.10e}"] + [f"{part:.10e}" for value in values for part in (value.real, value.imag)]
        words[3:3] = ["1.0000000000e+00", "0.0000000000e+00"]
        lines.append(" " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


def write_input_dc(folder, r_in):
    """DC sweeps of each source into two pins of r_in, as model/decks/ac.sp writes them."""
    scale = 3.1 + np.array([-5e-3, 0.0, 5e-3])
    for source, sign in (("sp", 1.0), ("sn", -1.0)):
        vin = sign * 0.5 * (scale - 3.1)
        lines = [" v-sweep vin iin"] + [f" {a:.10e} {b:.10e} {b / (2 * r_in):.10e}" for a, b in zip(scale, vin)]
        (folder / f"input_dc_{source}.dat").write_text("\n".join(lines) + "\n")


def test_truncated_input_fails(tmp_path):
    write_ac(tmp_path / "ac.dat", FREQ, 50.0, 40e-15, {"gm": 0.17, "f0": 45e9, "q": 0.85, "c_out": 180e-15})
    text = (tmp_path / "ac.dat").read_text()
    (tmp_path / "ac.dat").write_text(text[:len(text) // 2])
    with pytest.raises(DataError, match="truncated"):
        fit.fit_corner(tmp_path, 3.3)


def test_missing_steps_fail(tmp_path):
    write_ac(tmp_path / "ac.dat", FREQ, 50.0, 40e-15, {"gm": 0.17, "f0": 45e9, "q": 0.85, "c_out": 180e-15})
    write_input_dc(tmp_path, 50.0)
    with pytest.raises(fit.FitError, match="step_K.dat"):
        fit.fit_corner(tmp_path, 3.3)


def test_missing_input_sweep_fails(tmp_path):
    write_ac(tmp_path / "ac.dat", FREQ, 50.0, 40e-15, {"gm": 0.17, "f0": 45e9, "q": 0.85, "c_out": 180e-15})
    write_input_dc(tmp_path, 50.0)
    (tmp_path / "input_dc_sn.dat").unlink()
    with pytest.raises(DataError, match="input_dc_sn.dat: file not found"):
        fit.fit_corner(tmp_path, 3.3)


def test_command_line_reports_a_missing_folder(tmp_path, capsys):
    assert fit.main([str(tmp_path / "absent"), "--vdd", "3.3"]) == 1
    assert "file not found" in capsys.readouterr().err


def test_model_card_lists_every_parameter():
    params = {name: 1.0 for name in fit.ORDER}
    card = fit.model_card(params, "tt")
    assert card.splitlines()[1].startswith(".subckt blodrive ")
    assert all(f"+ {name:<6} = 1.000000e+00" in card for name in fit.ORDER)
