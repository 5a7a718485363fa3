# -----------------------------------------------------------------------------
# fit.py : lane model parameters from transistor runs
# -----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from blodrive import measure
from blodrive.post import dc_differential
from blodrive.readers import DataError, read_wrdata, vector

# -----------------------------------------------------------------------------
# Fixed elements
# -----------------------------------------------------------------------------
# The bench around the lane (benches/fixture.spice, spice/load.spice) and
# the coil (spice/coil.spice) are not fitted.
R_SOURCE   = 50.0       # source impedance, each side
C_PAD      = 30e-15     # pad on every RF pin
R_TERM     = 100.0      # differential termination
R_EAM      = 10.0       # EAM series resistance
C_EAM      = 83e-15     # EAM junction
R_BT       = 50.0       # back-termination
L_COIL     = 250e-12
R_COIL     = 0.5
R_PAR      = 373.0
C_END      = 10e-15
I_REF      = 1e-3       # reference current that the benches supply

# Fit bands and weights. No band reaches below measure.AC_FLOOR, because
# ngspice's .ac inverts the npn13G2 self-heating there, and the input
# resistance comes from DC sweeps.
INPUT_BAND         = (measure.AC_FLOOR, 15e9)
RESPONSE_BAND      = (measure.AC_FLOOR, 40e9)
PHASE_WEIGHT       = 0.3       # per 10 degrees, against 1 dB of magnitude
Q_BOUNDS           = (0.3, 2.0)
F0_BOUNDS          = (5e9, 200e9)
COMPRESSION_FREQ   = 5e9
COMPRESSION_WINDOW = (0.4e-9, 1.4e-9)
COMPRESSION_STEPS  = 10


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Model equations
# -----------------------------------------------------------------------------

def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def input_admittance(s, r_in, c_in):
    """Admittance of one input pin with its pad."""
    return 1 / r_in + s * (c_in + C_PAD)


def input_transfer(s, r_in, c_in):
    """Differential pin voltage over differential source EMF."""
    z_pin = 1 / input_admittance(s, r_in, c_in)
    return z_pin / (z_pin + R_SOURCE)


def pole_pair(s, f0, q):
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def output_transimpedance(s, c_out):
    """Differential output voltage over differential output current."""
    coil = parallel(R_COIL + s * L_COIL, R_PAR + 0 * s)
    upper = R_BT + parallel(coil, 1 / (s * C_END))
    return parallel(upper, 1 / (s * (c_out + C_PAD)), R_TERM / 2 + 0 * s,
                    R_EAM / 2 + 1 / (s * 2 * C_EAM))


def sdd21(freq, r_in, c_in, gm, f0, q, c_out):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 2 * gm * input_transfer(s, r_in, c_in) * pole_pair(s, f0, q) * output_transimpedance(s, c_out)


def dc_output_resistance():
    """Differential DC offset over the steered current."""
    side = R_BT + R_COIL * R_PAR / (R_COIL + R_PAR)
    return side * (R_TERM / 2) / (side + R_TERM / 2)


def first_harmonic(drive):
    """Fundamental of tanh(drive sin t), per unit of saturation."""
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    return 2 * np.mean(np.tanh(drive[:, None] * np.sin(theta)) * np.sin(theta), axis=1)


def compression_curve(source, slope, v_sat):
    return v_sat * first_harmonic(slope * np.asarray(source, dtype=float) / v_sat)


def offset_curve(vofs, v_i_os, v_0, v_s, v_i_0):
    """Offset in volts, with the currents already scaled by the DC resistance."""
    return v_i_os * np.tanh((np.asarray(vofs, dtype=float) - v_0) / v_s) + v_i_0


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def checked(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{what}: the fit did not converge ({result.message})")
    return result


def need(values, count, what):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < count:
        raise FitError(f"{what}: needs at least {count} points, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: holds values that are not finite")
    return values


def need_pair(x, y, count, what):
    """Two checked vectors of equal length, sorted by the first."""
    x, y = need(x, count, what), need(y, count, what)
    if len(x) != len(y):
        raise FitError(f"{what}: the two vectors differ in length")
    order = np.argsort(x)
    return x[order], y[order]


def input_resistance(change):
    """r_in of one pin from the DC change of the differential input voltage and current."""
    if change["iin"] == 0:
        raise FitError("input resistance: the DC sweeps move no input current")
    r_in = change["vin"] / (2 * change["iin"])
    if not (np.isfinite(r_in) and r_in > 0):
        raise FitError(f"input resistance: {r_in:.4g} ohm is not a positive resistance")
    return float(r_in)


def fit_input(freq, vin, iin, r_in):
    """c_in from the differential input impedance, with r_in taken at DC."""
    freq = need(freq, 10, "input impedance")
    inside = (freq >= INPUT_BAND[0]) & (freq <= INPUT_BAND[1])
    if np.count_nonzero(inside) < 10:
        raise FitError(f"input impedance: fewer than 10 points from {INPUT_BAND[0] / 1e9:g} GHz to "
                       f"{INPUT_BAND[1] / 1e9:g} GHz")
    admittance = 2 * np.asarray(iin)[inside] / np.asarray(vin)[inside]
    omega = 2 * np.pi * freq[inside]
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if capacitance <= C_PAD:
        raise FitError(f"input impedance: no capacitance beyond the pad (C = {capacitance:.4g} F)")
    c_in = capacitance - C_PAD
    model = measure.sdd11(2 / input_admittance(1j * omega, r_in, c_in), 1.0)
    found = measure.sdd11(np.asarray(vin)[inside], np.asarray(iin)[inside])
    residual = float(np.max(np.abs(model - found)))
    return {"r_in": r_in, "c_in": c_in}, {"sdd11": residual}


def fit_response(freq, response, r_in, c_in):
    """gm, f0, q and c_out from Sdd21 magnitude and phase."""
    freq = need(freq, 10, "Sdd21")
    response = need(response, len(freq), "Sdd21")
    inside = (freq >= RESPONSE_BAND[0]) & (freq <= RESPONSE_BAND[1])
    if np.count_nonzero(inside) < 20:
        raise FitError("Sdd21: fewer than 20 points from 0.5 GHz to 40 GHz")
    freq, response = freq[inside], np.asarray(response)[inside]
    if np.any(response == 0):
        raise FitError("Sdd21: holds zeros")

    def residual(x):
        gm, f0, q, c_out = x[0], x[1] * 1e9, x[2], x[3] * 1e-15
        error = np.log(sdd21(freq, r_in, c_in, gm, f0, q, c_out) / response)
        return np.concatenate((error.real * 20 / np.log(10), PHASE_WEIGHT * np.degrees(error.imag) / 10))

    s = 2j * np.pi * freq[0]
    gm_start = abs(response[0]) / abs(2 * input_transfer(s, r_in, c_in) * output_transimpedance(s, 100e-15))
    best = None
    for f0_start in (20.0, 40.0, 80.0):
        for q_start in (0.6, 1.0):
            result = least_squares(residual, [gm_start, f0_start, q_start, 100.0],
                                   bounds=([0, F0_BOUNDS[0] / 1e9, Q_BOUNDS[0], 0],
                                           [np.inf, F0_BOUNDS[1] / 1e9, Q_BOUNDS[1], 1000.0]))
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise FitError("Sdd21: the fit did not converge from any start")
    checked(best, "Sdd21")
    gm, f0, q, c_out = best.x[0], best.x[1] * 1e9, best.x[2], best.x[3] * 1e-15
    error = residual(best.x)
    half = len(error) // 2
    return ({"gm": gm, "f0": f0, "q": q, "c_out": c_out},
            {"sdd21_db": float(np.max(np.abs(error[:half]))),
             "sdd21_deg": float(np.max(np.abs(error[half:])) * 10 / PHASE_WEIGHT)})


def fit_compression(source, output, drop_db=1.0):
    """Small-signal slope and saturation of the output fundamental (both in V).

    The fit stops at the first step compressed by drop_db, because past it the
    transistors compress harder than a tanh and the model serves the eye and
    the 1 dB point.
    """
    source, output = need_pair(source, output, 4, "compression")
    if np.any(source <= 0) or np.any(output <= 0):
        raise FitError("compression: step amplitudes must be positive")
    gain = 20 * np.log10((output / source) / (output[0] / source[0]))
    beyond = np.nonzero(gain <= -drop_db)[0]
    count = max(4, beyond[0] + 1) if len(beyond) else len(source)
    source, output = source[:count], output[:count]
    slope_start = output[0] / source[0]

    def residual(x):
        return compression_curve(source, x[0], x[1]) / output - 1

    result = checked(least_squares(residual, [slope_start, output[-1] * 1.2],
                                   bounds=([0, 0], [np.inf, np.inf]), x_scale=[slope_start, output[-1]]),
                     "compression")
    slope, v_sat = (float(value) for value in result.x)
    return ({"slope": slope, "v_sat": v_sat},
            {"compression_pct": float(np.max(np.abs(residual(result.x))) * 100), "compression_steps": int(count)})


def fit_offset(vofs, offset):
    """Offset curve in volts, scaled to currents by the DC output resistance."""
    vofs, offset = need_pair(vofs, offset, 8, "offset sweep")
    span = vofs[-1] - vofs[0]
    if span <= 0:
        raise FitError("offset sweep: VOFS does not move")
    half = np.sign(offset[-1] - offset[0]) * (offset.max() - offset.min()) / 2
    middle = (offset.max() + offset.min()) / 2
    centre = vofs[int(np.argmin(np.abs(offset - middle)))]

    def residual(x):
        return offset_curve(vofs, *x) - offset

    result = checked(least_squares(residual, [half * 1.2, centre, span / 2, middle],
                                   bounds=([-np.inf, vofs[0] - span, span / 100, -np.inf],
                                           [np.inf, vofs[-1] + span, 10 * span, np.inf])),
                     "offset sweep")
    v_i_os, v_0, v_s, v_i_0 = (float(value) for value in result.x)
    resistance = dc_output_resistance()
    return ({"i_os": v_i_os / resistance, "v_0": v_0, "v_s": v_s, "i_0": v_i_0 / resistance},
            {"offset_mv": float(np.max(np.abs(residual(result.x))) * 1e3)})


def fit_line(x, y, what):
    x, y = need_pair(x, y, 2, what)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(np.polyval([slope, intercept], x) - y)))


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def step_amplitudes(folder):
    """Source and output fundamentals of the steps deck's step_0.dat to step_9.dat."""
    source, output = [], []
    for step in range(COMPRESSION_STEPS):
        path = Path(folder) / f"step_{step}.dat"
        if not path.is_file():
            raise FitError(f"{folder}: step_K.dat for K = 0 to {COMPRESSION_STEPS - 1} needed, "
                           f"{path.name} is missing")
        _, time, data = read_wrdata(path)
        for name, store in (("vout", output), ("vsrc", source)):
            store.append(measure.fundamental_amplitude(time, vector(data, name, path, False),
                                                       COMPRESSION_FREQ, *COMPRESSION_WINDOW))
    return np.array(source), np.array(output)


def fit_corner(folder, vdd):
    """All parameters from the transistor runs in folder, with residuals."""
    folder = Path(folder)
    params, residuals = {}, {}

    # input and response
    path = folder / "ac.dat"
    _, freq, data = read_wrdata(path)
    vin, iin = vector(data, "vin", path, True), vector(data, "iin", path, True)
    r_in = input_resistance(dc_differential(folder, "input_dc", ("vin", "iin")))
    found, error = fit_input(freq, vin, iin, r_in)
    params.update(found)
    residuals.update(error)
    response = measure.sdd21(vector(data, "vout", path, True), vector(data, "vsrc", path, True))
    found, error = fit_response(freq, response, params["r_in"], params["c_in"])
    params.update(found)
    residuals.update(error)

    # compression at 5 GHz, scaled by the fitted output network
    found, error = fit_compression(*step_amplitudes(folder))
    s = 2j * np.pi * COMPRESSION_FREQ
    params["i_sat"] = found["v_sat"] / abs(output_transimpedance(s, params["c_out"]))
    residuals.update(error)

    # offset, common mode and control input
    path = folder / "dc.dat"
    _, _, data = read_wrdata(path)
    columns = {name: vector(data, name, path, False)
               for name in ("vpin", "offset", "vcm", "iofs", "vref", "isupply", "vinp")}
    found, error = fit_offset(columns["vpin"], columns["offset"])
    params.update(found)
    residuals.update(error)
    side = R_BT + R_COIL * R_PAR / (R_COIL + R_PAR)
    params["i_cm"] = float(2 * (vdd - np.mean(columns["vcm"])) / side)
    residuals["common_mode_mv"] = float(np.ptp(columns["vcm"]) / 2 * 1e3)
    slope, intercept, error = fit_line(columns["vpin"], columns["iofs"], "VOFS input")
    if slope <= 0:
        raise FitError(f"VOFS input: current falls as the voltage rises ({slope:.4g} S)")
    params["r_ofs"] = 1 / slope
    params["v_ofs"] = -intercept / slope
    residuals["vofs_input_ua"] = error * 1e6

    # bias and supply at the middle of the sweep
    middle = int(np.argmin(np.abs(columns["vpin"] - np.median(columns["vpin"]))))
    params["r_ref"] = float(columns["vref"][middle] / I_REF)
    inputs = 2 * (vdd - columns["vinp"][middle]) / params["r_in"]
    params["i_q"] = float(columns["isupply"][middle] - params["i_cm"] - inputs - I_REF)
    return params, residuals


# -----------------------------------------------------------------------------
# Model card
# -----------------------------------------------------------------------------

ORDER = ("r_in", "c_in", "gm", "f0", "q", "i_sat", "i_os", "v_0", "v_s", "i_0",
         "r_ofs", "v_ofs", "i_cm", "c_out", "r_ref", "i_q")
UNITS = {"r_in": "ohm", "c_in": "F", "gm": "S", "f0": "Hz", "q": "", "i_sat": "A", "i_os": "A",
         "v_0": "V", "v_s": "V", "i_0": "A", "r_ofs": "ohm", "v_ofs": "V", "i_cm": "A",
         "c_out": "F", "r_ref": "ohm", "i_q": "A"}


def model_card(params, corner):
    lines = [f"* model_params.spice : lane model fitted at {corner}, written by model/fit.py",
             ".subckt blodrive VCC VSS INP INN OUTP OUTN VOFS IREF",
             "NLANE   VCC VSS INP INN OUTP OUTN VOFS IREF blodrive_fit",
             ".ends blodrive",
             ".model blodrive_fit blodrive"]
    lines += [f"+ {name:<6} = {params[name]:.6e}" for name in ORDER]
    return "\n".join(lines) + "\n"


def report(params, residuals):
    lines = [f"{name:<8}{params[name]:14.5e} {UNITS[name]}" for name in ORDER]
    lines += [f"residual {name:<18}{value:10.4f}" if isinstance(value, float)
              else f"{name:<27}{value:5d}" for name, value in residuals.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("folder", help="folder holding the transistor runs")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the runs in V")
    parser.add_argument("--corner", default="unnamed")
    args = parser.parse_args(argv)
    try:
        params, residuals = fit_corner(args.folder, args.vdd)
    except (DataError, FitError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    (Path(args.folder) / "model_params.spice").write_text(model_card(params, args.corner))
    print("\n".join(report(params, residuals)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
