# ---------------------------------------------------------------------------
# plots.py : datasheet curves from the corner runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from blodrive import measure
from blodrive.readers import read_key_values, read_wrdata

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]


def sdd21(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        _, freq, data = read_wrdata(runs / "sparam" / corner / "sparam.dat")
        gain = 20 * np.log10(np.abs(measure.sdd21(data["vout"], data["vsrc"])))
        axis.semilogx(freq / 1e9, gain, label=corner)
    axis.set_xlim(0.1, 60)
    axis.set_ylim(-5, 16)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Sdd21 (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "sdd21.png")


def offset(runs, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        for index, folder in enumerate(sorted((runs / "offset").glob(f"{corner}_sample_*"))):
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


def eye(runs, out):
    folder = runs / "pam4" / "tt"
    _, time, data = read_wrdata(folder / "pam4.dat")
    info = read_key_values(folder / "pam4.txt")
    period, start = float(info["period"]), float(info["start"])
    grid = np.arange(start + 2 * period, time[-1] - 4 * period, period / 64)
    wave = np.interp(grid, time, data["vout"])
    phase = ((grid - start) % (2 * period)) / period
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    for piece_time, piece in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axis.plot(piece_time, piece, color="C0", lw=0.5, alpha=0.6)
    axis.set_xlabel("time (symbols)")
    axis.set_ylabel("differential output (V)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "eye.png")


if __name__ == "__main__":
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/corners/spec")
    out = Path(__file__).parent / "plots"
    out.mkdir(exist_ok=True)
    sdd21(runs, out)
    offset(runs, out)
    eye(runs, out)
