# -----------------------------------------------------------------------------
# measure.py : figures from frequency and time data
# -----------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from blodrive.readers import DataError

Z_DIFF = 100.0

# ngspice 45's .ac takes the npn13G2 self-heating with the wrong sign, and
# the error reaches up to about this frequency, so no .ac figure is read
# below it.
AC_FLOOR = 0.5e9


# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------

def check_frequency(freq, *arrays):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 3:
        raise DataError("frequency data needs at least three points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DataError("frequency must be positive and strictly increasing")
    for array in arrays:
        if len(array) != len(freq):
            raise DataError("a vector does not match the frequency points in length")
        if not np.all(np.isfinite(array)):
            raise DataError("a vector holds NaN or infinite values")
    return freq


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise DataError("zero magnitude, the dB value is undefined")
    return 20 * np.log10(magnitude)


def interp_log_f(freq, values, f):
    freq = check_frequency(freq, values)
    if not freq[0] <= f <= freq[-1]:
        raise DataError(f"{f:.4g} Hz lies outside the data ({freq[0]:.4g} Hz to {freq[-1]:.4g} Hz)")
    return float(np.interp(np.log(f), np.log(freq), values))


def band(freq, values, f_min, f_max):
    """Values inside [f_min, f_max] with both band edges interpolated in log f."""
    freq = check_frequency(freq, values)
    if freq[0] > f_min * (1 + 1e-9) or freq[-1] < f_max * (1 - 1e-9):
        raise DataError(f"data ({freq[0]:.4g} Hz to {freq[-1]:.4g} Hz) does not cover "
                        f"{f_min:.4g} Hz to {f_max:.4g} Hz")
    inside = (freq > f_min) & (freq < f_max)
    edges = np.interp(np.log([f_min, f_max]), np.log(freq), values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------

def sdd21(vout, vsrc):
    vsrc = np.asarray(vsrc)
    if np.any(vsrc == 0):
        raise DataError("source voltage is zero at some frequency")
    return 2 * np.asarray(vout) / vsrc


def sdd11(vin, iin):
    iin = np.asarray(iin)
    if np.any(iin == 0):
        raise DataError("input current is zero at some frequency")
    impedance = np.asarray(vin) / iin
    return (impedance - Z_DIFF) / (impedance + Z_DIFF)


def gain_db(freq, response, f_ref=1e9):
    return interp_log_f(freq, db(response), f_ref)


def bandwidth_ghz(freq, response, f_ref=1e9, drop_db=3.0):
    freq = check_frequency(freq, response)
    level = db(response)
    target = gain_db(freq, response, f_ref) - drop_db
    above = freq > f_ref
    log_f = np.concatenate(([np.log(f_ref)], np.log(freq[above])))
    trace = np.concatenate(([target + drop_db], level[above]))
    below = np.nonzero(trace < target)[0]
    if len(below) == 0:
        raise DataError(f"response never falls {drop_db:g} dB below its {f_ref:.4g} Hz value "
                        f"up to {freq[-1]:.4g} Hz")
    k = below[0]
    fraction = (trace[k - 1] - target) / (trace[k - 1] - trace[k])
    return float(np.exp(log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))) / 1e9


def sdd11_max_db(freq, reflection, f_min=AC_FLOOR, f_max=15e9):
    return float(np.max(band(freq, db(reflection), f_min, f_max)))


def group_delay(freq, response):
    freq = check_frequency(freq, response)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


def gd_dev_ps(freq, response, f_min=0.1e9, f_max=18e9):
    delay = band(freq, group_delay(freq, response), f_min, f_max)
    return float(0.5 * (delay.max() - delay.min()) * 1e12)


def peaking_db(reference, responses):
    """Highest response over the reference level in dB, never below zero."""
    responses = np.atleast_1d(np.asarray(responses))
    if responses.size == 0:
        raise DataError("no response to compare with the reference")
    if not (np.all(np.isfinite(responses)) and np.isfinite(reference)):
        raise DataError("a response or the reference is not finite")
    return max(0.0, float(db(responses).max() - db(np.array([reference]))[0]))


def loop_gain(z11, z12, z21, z22, resistance):
    """Loop gain broken at port 1's end of a resistor between the two ports.

    The z-parameters are the whole circuit's with the resistor in place, so
    the resistor is taken out as an admittance, and Middlebrook's voltage and
    current ratios of the rest are combined.
    """
    z11, z12, z21, z22 = (np.asarray(value, dtype=complex) for value in (z11, z12, z21, z22))
    if not resistance > 0:
        raise DataError(f"resistance {resistance} ohm is not positive")
    det = z11 * z22 - z12 * z21
    if np.any(det == 0):
        raise DataError("the impedance matrix is singular")
    y11, y12, y21, y22 = z22 / det, -z12 / det, -z21 / det, z11 / det
    yr = 1 / resistance
    n11, n12, n21, n22 = y11 - yr, y12 + yr, y21 + yr, y22 - yr
    ratio = -(n11 + n21) / (n12 + n22)
    voltage_loop = -ratio + (n11 + n12 * ratio) / yr
    ratio = (yr - n21) / (n22 + yr)
    current_loop = yr * (1 - ratio) / (n11 + n12 * ratio)
    return (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)


def loop_crossing(freq, loop):
    """Frequency of the first 0 dB crossing going down, and the phase margin there.

    Level and phase are cubic splines in log f, so a grid of a few points
    per octave serves as well as a dense sweep.
    """
    freq = check_frequency(freq, loop)
    level = db(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    down = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(down) == 0:
        raise DataError(f"loop gain never crosses 0 dB going down from {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz")
    log_f = np.log(freq)
    level_curve, phase_curve = CubicSpline(log_f, level), CubicSpline(log_f, phase)
    k = down[0]
    crossing = brentq(level_curve, log_f[k], log_f[k + 1]) if level[k] > 0 else log_f[k]
    margin = (180 + float(phase_curve(crossing)) + 180) % 360 - 180
    return float(np.exp(crossing)), margin


def phase_margin_deg(freq, loop):
    return loop_crossing(freq, loop)[1]


# -----------------------------------------------------------------------------
# large signal
# -----------------------------------------------------------------------------

def time_series(time, values, what):
    """Time and values as float arrays, checked for length and finite values."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(values) != len(time):
        raise DataError(f"{what} is empty or does not match its time vector")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError(f"{what} holds NaN or infinite values")
    return time, values


def whole_periods(time, values, freq, t_start, t_stop):
    """Uniform samples and their phase over the whole periods of freq from t_start."""
    time, values = time_series(time, values, "time data")
    if not freq > 0:
        raise DataError(f"frequency {freq} Hz is not positive")
    if np.any(np.diff(time) < 0):
        raise DataError("time must not decrease")
    periods = int(np.floor((t_stop - t_start) * freq + 1e-6))
    if periods < 1:
        raise DataError(f"window {t_start:.4g} s to {t_stop:.4g} s is shorter than one period")
    t_stop = t_start + periods / freq
    if t_start < time[0] or t_stop > time[-1] * (1 + 1e-12):
        raise DataError(f"window {t_start:.4g} s to {t_stop:.4g} s is outside the data "
                        f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # own samples when uniform over the window, else a uniform resample
    step_tolerance = 1e-6 * (t_stop - t_start)
    inside = (time >= t_start - step_tolerance) & (time <= t_stop + step_tolerance)
    steps = np.diff(time[inside])
    uniform = (len(steps) >= 8 and np.ptp(steps) <= 1e-6 * steps.mean()
               and abs(time[inside][0] - t_start) <= step_tolerance
               and abs(time[inside][-1] - t_stop) <= step_tolerance)
    if uniform:
        grid = time[inside][:-1]
        sampled = values[inside][:-1]
    else:
        count = max(64 * periods, 2 * np.count_nonzero(inside))
        grid = t_start + np.arange(count) * (periods / freq) / count
        sampled = np.interp(grid, time, values)
    return grid, sampled, 2 * np.pi * freq * (grid - t_start)


def fundamental_amplitude(time, values, freq, t_start, t_stop):
    """Amplitude at freq, fitted over whole periods from t_start."""
    _, sampled, phase = whole_periods(time, values, freq, t_start, t_stop)
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(phase))))
    (a, b, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(np.hypot(a, b))


def phasor(time, values, freq, t_start, t_stop):
    """Complex amplitude at freq over whole periods from t_start, phase taken at t = 0.

    An offset and a straight drift are fitted with it, because a settling
    tail that is left over changes slowly against one period.
    """
    grid, sampled, phase = whole_periods(time, values, freq, t_start, t_stop)
    drift = (grid - grid.mean()) * freq
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(phase)), drift))
    (a, b, _, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(a - 1j * b) * np.exp(-2j * np.pi * freq * t_start)


def settled_phasor(time, values, freq, periods=2, tolerance=5e-3):
    """Phasor over the last whole periods of a record, which must have settled.

    The last period and the one before it must agree within tolerance of
    the answer, or the record is too short for the drive to have settled.
    """
    time, values = time_series(time, values, "time data")
    if periods < 2:
        raise DataError("the settled check needs at least two periods")
    end = time[-1]
    start = end - periods / freq
    if start < time[0]:
        raise DataError(f"record of {end - time[0]:.4g} s is shorter than {periods} periods of {freq:.4g} Hz")
    answer = phasor(time, values, freq, start, end)
    last = phasor(time, values, freq, end - 1 / freq, end)
    before = phasor(time, values, freq, end - 2 / freq, end - 1 / freq)
    if abs(last - before) > tolerance * max(abs(answer), 1e-30):
        raise DataError(f"not settled at {freq:.4g} Hz: the last two periods differ by "
                        f"{abs(last - before) / max(abs(answer), 1e-30) * 100:.2f} %")
    return answer


def compression_point(source_amplitude, output_amplitude, drop_db=1.0):
    """Return (p1db in Vppd, True) or (largest output in Vppd, False) if never compressed."""
    source = np.asarray(source_amplitude, dtype=float)
    output = np.asarray(output_amplitude, dtype=float)
    if len(source) < 2 or len(source) != len(output):
        raise DataError("compression needs at least two steps with one output each")
    if np.any(source <= 0) or np.any(output <= 0):
        raise DataError("compression step amplitudes must be positive")
    order = np.argsort(source)
    source, output = source[order], output[order]
    if np.any(np.diff(source) == 0):
        raise DataError("two compression steps have the same source amplitude")

    ratio = (output / source) / (output[0] / source[0])
    target = 10 ** (-drop_db / 20)
    below = np.nonzero(ratio <= target)[0]
    if len(below) == 0:
        return float(2 * output.max()), False
    k = below[0]
    fraction = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    level = source[k - 1] + fraction * (source[k] - source[k - 1])
    amplitude = level * output[0] / source[0] * target
    return float(2 * amplitude), True


# -----------------------------------------------------------------------------
# PAM-4 eye
# -----------------------------------------------------------------------------

def pam4_eye(time, values, period, symbols, start, delay_min, delay_max, steps_per_symbol=64):
    """Best eye ratio over sampling delays from delay_min to delay_max."""
    time, values = time_series(time, values, "eye data")
    symbols = np.asarray(symbols, dtype=int)
    if period <= 0 or delay_max < delay_min:
        raise DataError("symbol period or delay range is invalid")
    if np.any((symbols < 0) | (symbols > 3)):
        raise DataError("PAM-4 symbols must be 0 to 3")
    for level in range(4):
        if not np.any(symbols == level):
            raise DataError(f"level {level} never occurs in the symbol sequence")

    step = period / steps_per_symbol
    delays = delay_min + step * np.arange(int(np.floor((delay_max - delay_min) / step + 1e-9)) + 1)
    times = start + period * np.arange(len(symbols))[None, :] + delays[:, None]
    if times.min() < time[0] or times.max() > time[-1]:
        raise DataError(f"sampling instants {times.min():.4g} s to {times.max():.4g} s fall outside "
                        f"the data ({time[0]:.4g} s to {time[-1]:.4g} s)")
    samples = np.interp(times, time, values)

    masks = [symbols == level for level in range(4)]
    means = np.stack([samples[:, mask].mean(axis=1) for mask in masks], axis=1)
    lows = np.stack([samples[:, mask].min(axis=1) for mask in masks], axis=1)
    highs = np.stack([samples[:, mask].max(axis=1) for mask in masks], axis=1)
    heights = lows[:, 1:] - highs[:, :-1]
    # a misaligned delay can leave the outer means equal, so skip it
    scale = np.abs(means[:, 3] - means[:, 0]) / 3
    if not np.any(scale > 0):
        raise DataError("outer PAM-4 levels coincide at every sampling delay")
    ratios = np.full(len(delays), -np.inf)
    ratios[scale > 0] = heights.min(axis=1)[scale > 0] / scale[scale > 0]

    best = int(np.argmax(ratios))
    return {
        "eye_ratio": float(ratios[best]),
        "delay": float(delays[best]),
        "levels": means[best].tolist(),
        "heights": heights[best].tolist(),
    }


def rlm(levels):
    v0, v1, v2, v3 = (float(level) for level in levels)
    middle = (v0 + v3) / 2
    if v0 == middle:
        raise DataError("outer PAM-4 levels coincide")
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)
