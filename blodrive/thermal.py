# -----------------------------------------------------------------------------
# thermal.py : self-heating hold, thermal tail fit and doublet
# -----------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from blodrive.netlist import NPN_MODEL, npn_cards, split_instance, tokens
from blodrive.readers import DataError, raw_node

# Two instances of one cell line must sit within this of each other, because
# the rewritten line can hold only one dtemp.
RISE_TOLERANCE = 1e-3

# A second exponential is kept only if it cuts the residual by this factor.
SECOND_TERM_GAIN = 2.0

# A tail term must stand this far above the fit residual to be resolved.
RESOLVED = 20.0


@dataclass
class Npn:
    path: str
    cell: str
    name: str
    collector: str
    base: str
    emitter: str


@dataclass
class Tail:
    settled: float
    instant: float
    sizes: tuple
    taus: tuple
    residual: float

    @property
    def size(self):
        return float(sum(self.sizes))


# -----------------------------------------------------------------------------
# npn13G2 instances and their temperature rise
# -----------------------------------------------------------------------------

def npn_instances(deck, folder=None):
    """Every npn13G2 of a deck, layout dummies included, with its cell and line name."""
    return [Npn(name, cell, card, collector, base, emitter)
            for name, cell, card, collector, base, emitter, _ in npn_cards(deck, folder)]


def temperature_rises(vectors, devices, path):
    """Rise of every device's thermal node (1 V per kelvin) at the operating point."""
    rises = {}
    for device in devices:
        values = raw_node(vectors, f"{device.path}.t")
        if values is None:
            raise DataError(f"{path}: thermal node of {device.path} is not in the file")
        value = float(np.real(values[0]))
        if not math.isfinite(value):
            raise DataError(f"{path}: thermal node of {device.path} is not finite")
        rises[device.path] = value
    return rises


# -----------------------------------------------------------------------------
# netlist with self-heating held
# -----------------------------------------------------------------------------

def held_line(words, rise, selft):
    kept = [word for word in words if word.split("=", 1)[0].lower() not in ("selft", "dtemp")]
    return " ".join(kept + [f"selft={selft:g}", f"dtemp={rise:.6g}"])


def hold_self_heating(text, devices, rises, held=None, selft=0.0):
    """Netlist text with the chosen npn13G2 (all if held is None) at a fixed temperature.

    Each chosen line gets selft, which scales rth (0 turns it off), and the
    rise that its device had with self-heating as dtemp.
    """
    # ngspice 45 runs an npn13G2 with rth = 0 at the temperature of the
    # self-heating devices beside it, so a partial hold must keep rth small
    # but above zero.
    if held is not None and selft == 0 and any(device.path not in held for device in devices):
        raise DataError("a partial hold needs selft above zero, because ngspice 45 heats a device "
                        "with rth = 0 along with the self-heating ones")
    by_line = {}
    for device in devices:
        if held is None or device.path in held:
            by_line.setdefault((device.cell, device.name), []).append(rises[device.path])
    for (cell, name), values in by_line.items():
        if max(values) - min(values) > RISE_TOLERANCE:
            raise DataError(f"{name} of cell {cell or 'top'} is instanced {len(values)} times at "
                            f"different temperatures, so one dtemp cannot hold it")

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cell, done, output = "", set(), []
    for line in lines:
        words = tokens(line.strip())
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = ""
        elif keyword.startswith("x") and not line.lstrip().startswith("*"):
            _, model, _ = split_instance([word.lower() for word in words])
            key = (cell, keyword)
            if model == NPN_MODEL and key in by_line:
                line = held_line(words, by_line[key][0], selft)
                done.add(key)
        output.append(line)

    missing = sorted(set(by_line) - done)
    if missing:
        names = ", ".join(f"{name} ({cell or 'top'})" for cell, name in missing[:5])
        raise DataError(f"{len(missing)} npn13G2 lines to hold are not in the netlist: {names}")
    return "\n".join(output) + "\n"


# -----------------------------------------------------------------------------
# step response and its thermal tail
# -----------------------------------------------------------------------------

def step_gain(time, vout, vsrc, edge, rise):
    """Gain against time, 2 dVout / dVsrc as Sdd21 counts it, from a step at edge."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    vsrc = np.asarray(vsrc, dtype=float)
    if len(time) < 10 or len(vout) != len(time) or len(vsrc) != len(time):
        raise DataError("step record is empty or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(vsrc))):
        raise DataError("step record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise DataError("step record time must increase")
    before = time < edge
    after = time > edge + rise
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise DataError(f"step record does not reach both sides of the edge at {edge:.4g} s")
    source_step = np.median(vsrc[after]) - np.median(vsrc[before])
    if source_step == 0:
        raise DataError("source does not step")
    return 2 * (vout - np.mean(vout[before])) / source_step


def exponentials(x, taus):
    return np.column_stack([np.ones(len(x))] + [-np.exp(-x / tau) for tau in taus])


def fit_exponentials(x, y, guesses, low, high):
    """Settled value, amplitudes and time constants, the amplitudes solved linearly."""

    def residual(log_taus):
        basis = exponentials(x, np.exp(log_taus))
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return basis @ coefficients - y

    bounds = (np.full(len(guesses), math.log(low)), np.full(len(guesses), math.log(high)))
    result = least_squares(residual, np.log(guesses), bounds=bounds, x_scale=1.0,
                           xtol=1e-12, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise DataError(f"thermal tail fit did not converge ({result.message})")
    taus = np.exp(result.x)
    if np.any(np.isclose(result.x, bounds[0], atol=1e-3)) or np.any(np.isclose(result.x, bounds[1], atol=1e-3)):
        raise DataError(f"thermal tail fit ran to its bound ({low:.3g} s to {high:.3g} s), "
                        f"time constants {', '.join(f'{tau:.3g}' for tau in taus)} s")
    basis = exponentials(x, taus)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))
    return coefficients[0], coefficients[1:], taus, rms


def fit_tail(time, gain, edge, start, terms=None):
    """Tail of a step's gain after start as one or two exponentials.

    The fitted doublet is D(s) = 1 + sum(a / (1 + s tau)), scaled so that the
    instant gain (the tail extrapolated back to the edge) times D(0) is the
    settled gain. terms picks one or two exponentials, None the better one.
    """
    time = np.asarray(time, dtype=float)
    gain = np.asarray(gain, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 20:
        raise DataError(f"fewer than 20 points after {start:.4g} s to fit the tail on")
    x = time[window] - edge
    y = gain[window]
    span = x[-1] - x[0]
    low, high = (start - edge) / 20, span / 2
    if low <= 0:
        raise DataError("the tail fit must start after the edge")

    if terms not in (1, 2, None):
        raise ValueError("terms must be 1, 2 or None")
    guess = min(max(span / 10, 2 * low), high / 2)
    one = two = None
    failures = []
    if terms != 2:
        try:
            one = fit_exponentials(x, y, [guess], low, high)
        except DataError as error:
            failures.append(f"one exponential: {error}")
    if terms != 1:
        centre = one[2][0] if one is not None else guess
        seeds = np.clip([centre / 3, centre * 3], low * 1.1, high / 1.1)
        try:
            two = fit_exponentials(x, y, seeds, low, high)
        except DataError as error:
            failures.append(f"two exponentials: {error}")
        else:
            if max(two[2]) < 1.5 * min(two[2]):
                failures.append("two exponentials: time constants within 1.5 times of each other")
                two = None
    if one is None and two is None:
        raise DataError("; ".join(failures))
    if two is not None and (one is None or two[3] * SECOND_TERM_GAIN < one[3]):
        settled, amplitudes, taus, rms = two
    else:
        settled, amplitudes, taus, rms = one

    largest = float(np.max(np.abs(amplitudes)))
    if largest < RESOLVED * rms:
        raise DataError(f"thermal tail of {largest:.3g} is not resolved against the fit residual of {rms:.3g}")
    total = float(np.sum(amplitudes))
    instant = float(settled - total)
    if instant == 0:
        raise DataError("the step's instant gain is zero")
    order = np.argsort(taus)
    sizes = tuple(float(amplitudes[k] / instant) for k in order)
    return Tail(float(settled), instant, sizes, tuple(float(taus[k]) for k in order), rms)


# -----------------------------------------------------------------------------
# doublet
# -----------------------------------------------------------------------------

def doublet(freq, sizes, taus):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 1 + sum(size / (1 + s * tau) for size, tau in zip(sizes, taus))


def doublet_delay(freq, sizes, taus):
    """Group delay of the doublet, -d(phase)/d(omega), in seconds."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    slope = -sum(size * tau / (1 + s * tau) ** 2 for size, tau in zip(sizes, taus))
    return -np.real(slope / doublet(freq, sizes, taus))


def largest_difference(freq_a, delay_a, freq_b, delay_b, f_min, f_max):
    """Largest |delay_a - delay_b| over f_min to f_max, b interpolated in log f onto a."""
    freq_a = np.asarray(freq_a, dtype=float)
    freq_b = np.asarray(freq_b, dtype=float)
    if freq_b[0] > f_min * (1 + 1e-9) or freq_b[-1] < f_max * (1 - 1e-9):
        raise DataError(f"second sweep ({freq_b[0]:.4g} Hz to {freq_b[-1]:.4g} Hz) does not cover "
                        f"{f_min:.4g} Hz to {f_max:.4g} Hz")
    inside = (freq_a >= f_min) & (freq_a <= f_max)
    if np.count_nonzero(inside) < 2:
        raise DataError(f"first sweep has fewer than two points from {f_min:.4g} Hz to {f_max:.4g} Hz")
    other = np.interp(np.log(freq_a[inside]), np.log(freq_b), delay_b)
    difference = np.asarray(delay_a)[inside] - other
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), float(freq_a[inside][worst])
