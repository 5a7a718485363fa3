# ---------------------------------------------------------------------------
# plots.py : datasheet curves from the corner runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Add the checkout to the path, because running this file as a script only adds doc/.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blodrive import measure, post
from blodrive.readers import DataError, read_key_values, read_wrdata, vector

CORNERS           = ["tt", "slow_cold", "slow_hot", "fast_cold"]
SAMPLES           = range(1, 9)
VOFS_MV           = range(600, 1900, 100)
COMPRESSION_STEPS = range(10)
COMPRESSION_VOFS  = {"mid": 1.2, "low": 0.6, "high": 1.8}
DC_EDGE           = 0.01


# ---------------------------------------------------------------------------
# data
# ---------------------------------------------------------------------------

def sample_folders(runs, corner):
    folder = runs / "offset"
    expected = [folder / f"{corner}_sample_{sample}" for sample in SAMPLES]
    found = sorted(folder.glob(f"{corner}_sample_*"))
    missing = [path.name for path in expected if not path.is_dir()]
    extra = [path.name for path in found if path not in expected]
    if missing or extra:
        raise DataError(f"{folder}: {corner} samples do not match {SAMPLES.start} to {SAMPLES.stop - 1} "
                        f"(missing {', '.join(missing) or 'none'}, unexpected {', '.join(extra) or 'none'})")
    return expected


def sparam_data(runs, corner):
    """.ac from measure.AC_FLOOR up, because ngspice inverts the npn13G2 self-heating below."""
    path, _, freq, data = post.load(runs / "sparam" / corner, "sparam.dat")
    data = {name: vector(data, name, path, True) for name in ("vout", "vsrc", "vin", "iin")}
    inside = freq >= measure.AC_FLOOR * (1 - 1e-9)
    return freq[inside], {name: values[inside] for name, values in data.items()}


def sparam_low(runs, corner):
    """DC and small-sine points below measure.AC_FLOOR, as the sparam post step reads them."""
    folder = runs / "sparam" / corner
    names = ("vout", "vsrc", "vin", "iin")
    change = post.dc_differential(folder, "sparam_dc", names)
    points = [(0.0, *(change[name] for name in names))]
    for hz, path in post.sine_files(folder, "sparam_sine"):
        phasors = post.sine_phasors(path, hz, names)
        points.append((float(hz), *(phasors[name] for name in names)))
    freq = np.array([point[0] for point in points])
    gain = measure.sdd21([point[1] for point in points], [point[2] for point in points])
    reflection = measure.sdd11([point[3] for point in points], [point[4] for point in points])
    return freq, gain, reflection


def low_points(axis, freq, levels, color):
    """Sines as markers at their frequency, DC as a marker at the left edge."""
    axis.plot(freq[1:] / 1e9, levels[1:], ls="none", marker="o", ms=3, color=color)
    axis.plot([DC_EDGE], [levels[0]], ls="none", marker="<", ms=4, color=color)


def within(freq, values, f_min, f_max):
    """Points inside [f_min, f_max], an error if the data stops short of either edge."""
    measure.band(freq, values, f_min, f_max)
    inside = (freq >= f_min) & (freq <= f_max)
    return freq[inside], values[inside]


def compression_files(folder, label):
    steps = {int(found.group(2)): path
             for found, path in post.numbered_files(folder, r"compression_(mid|low|high)_(\d+)\.dat",
                                                    "compression_")
             if found.group(1) == label}
    if sorted(steps) != list(COMPRESSION_STEPS):
        raise DataError(f"{folder}: compression_{label} steps are {sorted(steps)}, "
                        f"expected {COMPRESSION_STEPS.start} to {COMPRESSION_STEPS.stop - 1}")
    return [steps[step] for step in COMPRESSION_STEPS]


# ---------------------------------------------------------------------------
# small signal
# ---------------------------------------------------------------------------

def sdd21(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        freq, data = sparam_data(runs, corner)
        gain = measure.db(measure.sdd21(data["vout"], data["vsrc"]))
        axis.semilogx(freq / 1e9, gain, color=f"C{index}", label=corner)
        low_freq, low_gain, _ = sparam_low(runs, corner)
        low_points(axis, low_freq, measure.db(low_gain), f"C{index}")
    axis.plot([], [], ls="none", marker="o", ms=3, color="k", label="small sines")
    axis.plot([], [], ls="none", marker="<", ms=4, color="k", label="DC")
    axis.set_xlim(DC_EDGE, 60)
    axis.set_ylim(-5, 16)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Sdd21 (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "sdd21.png")


def sdd11(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        freq, data = sparam_data(runs, corner)
        reflection = measure.db(measure.sdd11(data["vin"], data["iin"]))
        axis.semilogx(freq / 1e9, reflection, color=f"C{index}", label=corner)
        low_freq, _, low_reflection = sparam_low(runs, corner)
        low_points(axis, low_freq, 20 * np.log10(np.maximum(np.abs(low_reflection), 1e-15)), f"C{index}")
    axis.plot([], [], ls="none", marker="o", ms=3, color="k", label="small sines")
    axis.plot([], [], ls="none", marker="<", ms=4, color="k", label="DC")
    axis.hlines(-10, DC_EDGE, 15, color="k", lw=0.8, ls="--", label="limit to 15 GHz")
    axis.set_xlim(DC_EDGE, 40)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Sdd11 (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "sdd11.png")


def group_delay(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.axvspan(measure.AC_FLOOR / 1e9, 18, color="0.9", label="0.5 to 18 GHz")
    for corner in CORNERS:
        freq, data = sparam_data(runs, corner)
        gain = measure.sdd21(data["vout"], data["vsrc"])
        deviation = measure.gd_dev_ps(freq, gain, freq[0], 18e9)
        freq, delay = within(freq, measure.group_delay(freq, gain), freq[0], 40e9)
        axis.semilogx(freq / 1e9, delay * 1e12, label=f"{corner}, ±{deviation:.1f} ps")
    axis.set_xlim(measure.AC_FLOOR / 1e9, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay (ps)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "group_delay.png")


# ---------------------------------------------------------------------------
# offset control
# ---------------------------------------------------------------------------

def offset(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        for index, folder in enumerate(sample_folders(runs, corner)):
            _, _, data = read_wrdata(folder / "offset_dc.dat")
            axis.plot(data["vofs"], data["offset"], color=f"C{CORNERS.index(corner)}", lw=0.8,
                      label=corner if index == 0 else None)
    axis.axhline(0.05, color="k", lw=0.6, ls="--")
    axis.axhline(-0.4, color="k", lw=0.6, ls="--")
    axis.set_xlabel("VOFS (V)")
    axis.set_ylabel("DC offset (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "offset.png")


def gain_vofs(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    levels = np.array(VOFS_MV) / 1000
    for corner in CORNERS:
        for index, folder in enumerate(sample_folders(runs, corner)):
            gains = []
            for millivolts in VOFS_MV:
                path, _, freq, data = post.load(folder, f"offset_ac_{millivolts:04d}.dat")
                gain = measure.sdd21(vector(data, "vout", path, True), vector(data, "vsrc", path, True))
                gains.append(measure.gain_db(freq, gain))
            axis.plot(levels, gains, color=f"C{CORNERS.index(corner)}", lw=0.8, marker=".", ms=3,
                      label=corner if index == 0 else None)
    axis.set_xlabel("VOFS (V)")
    axis.set_ylabel("Sdd21 at 1 GHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "gain_vofs.png")


# ---------------------------------------------------------------------------
# large signal
# ---------------------------------------------------------------------------

def compression(runs, out):
    folder = runs / "compression" / "tt"
    t_start, t_stop = post.compression_window(folder / "compression_window.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, (label, level) in enumerate(COMPRESSION_VOFS.items()):
        source, output = [], []
        for path in compression_files(folder, label):
            _, time, data = read_wrdata(path)
            for name, amplitudes in (("vsrc", source), ("vout", output)):
                amplitudes.append(measure.fundamental_amplitude(time, vector(data, name, path, False),
                                                                post.COMPRESSION_FREQUENCY, t_start, t_stop))
        point, compressed = measure.compression_point(source, output)
        source, output = 2 * np.array(source), 2 * np.array(output)
        bound = "" if compressed else "above "
        # mid and low lie on top of each other, so their markers differ in shape and size
        axis.plot(source, output, color=f"C{index}", lw=0.8, marker="os^"[index], ms=6 - index,
                  mfc="none", label=f"{label}, VOFS {level} V, P1dB {bound}{point:.2f} Vppd")
        axis.plot(source, source * output[0] / source[0], color=f"C{index}", lw=0.6, ls="--")
    axis.plot([], [], color="k", lw=0.6, ls="--", label="linear from the first step")
    axis.set_xlabel("source, open circuit (Vppd)")
    axis.set_ylabel("output at 5 GHz (Vppd)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "compression.png")


# ---------------------------------------------------------------------------
# PAM-4 eye
# ---------------------------------------------------------------------------

def draw_eye(axis, time, vout, period, start, stop, title):
    grid = np.arange(start + 2 * period, stop, period / 64)
    wave = np.interp(grid, time, vout)
    phase = ((grid - start) % (2 * period)) / period
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    for piece_time, piece in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axis.plot(piece_time, piece, color="C0", lw=0.5, alpha=0.6)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time (symbols)")
    axis.grid(True, alpha=0.3)


def transistor_eye(runs):
    folder = runs / "pam4" / "tt"
    _, time, data = read_wrdata(folder / "pam4.dat")
    info = read_key_values(folder / "pam4.txt")
    period, start = float(info["period"]), float(info["start"])
    return time, vector(data, "vout", folder / "pam4.dat", False), period, start, time[-1] - 4 * period


def eye(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    draw_eye(axis, *transistor_eye(runs), "transistors, extracted core, tt")
    axis.set_ylabel("differential output (V)")
    figure.tight_layout()
    figure.savefig(out / "eye.png")


def eye_model(runs, out):
    from model import bench

    path = runs / "model" / "tt" / "model" / "eye.dat"
    _, time, data = read_wrdata(path)
    start = bench.SETTLE * bench.PERIOD
    stop = start + 8191 * bench.PERIOD
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    draw_eye(axes[0], *transistor_eye(runs), "transistors, extracted core, de Bruijn, tt")
    draw_eye(axes[1], time, vector(data, "vout", path, False), bench.PERIOD, start, stop,
             "model, PRBS13Q of 8191 symbols, tt")
    axes[0].set_ylabel("differential output (V)")
    figure.tight_layout()
    figure.savefig(out / "eye_model.png")


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--eye"]
    runs = Path(arguments[0] if arguments else "build/signoff/corners/spec")
    out = Path(__file__).parent / "plots"
    out.mkdir(exist_ok=True)
    if "--eye" in sys.argv[1:]:
        eye_model(runs, out)
        sys.exit(0)
    sdd21(runs, out)
    sdd11(runs, out)
    group_delay(runs, out)
    offset(runs, out)
    gain_vofs(runs, out)
    compression(runs, out)
    eye(runs, out)
