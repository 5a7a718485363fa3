# -----------------------------------------------------------------------------
# post.py : bench figures from ngspice output files
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from blodrive import measure
from blodrive.netlist import transistors
from blodrive.readers import (DataError, raw_node, read_key_values, read_raw, read_raw_plots,
                              read_text, read_wrdata, vector)

COMPRESSION_FREQUENCY = 5e9
COMPRESSION_LABELS    = {"mid": "p1db_vppd", "low": "p1db_low_vppd", "high": "p1db_high_vppd"}
OFFSET_WINDOW         = (-0.4, 0.05)
OFFSET_TOLERANCE      = 1e-9

# The pam4 transient must run this many symbols past the last counted one,
# because the driver latency is searched over that range.
DELAY_SYMBOLS         = 4

# Every npn13G2 source whose base is on this line runs at this current per Nx.
MIRROR_LINE           = "vbn"
MIRROR_DENSITY        = 0.5e-3

# design current per Nx of sources that do not run at the mirror's density
SOURCE_DENSITY        = {"xqot": 24e-3 / 60, "xqi": 0.1e-3}

# transients of the powerup bench, with the reference current late and absent
POWERUP_CASES         = ("iref", "noiref")

# collector-emitter flag of the npn13G2 model (vce_max)
VCE_FLAG              = 1.6


def load(folder, name):
    path = Path(folder) / name
    return path, *read_wrdata(path)


def numbered_files(folder, pattern, prefix):
    """Files matching pattern, error on any other .dat file with that prefix."""
    matches = []
    for path in sorted(Path(folder).glob(prefix + "*.dat")):
        found = re.fullmatch(pattern, path.name)
        if found is None:
            raise DataError(f"{path}: unexpected file name (expected {pattern})")
        matches.append((found, path))
    return matches


# -----------------------------------------------------------------------------
# sparam
# -----------------------------------------------------------------------------

def post_sparam(folder):
    path, _, freq, data = load(folder, "sparam.dat")
    vout, vsrc, vin, iin = (vector(data, name, path, True) for name in ("vout", "vsrc", "vin", "iin"))
    gain = measure.sdd21(vout, vsrc)
    return [
        ("gain_db", measure.gain_db(freq, gain)),
        ("bw_ghz", measure.bandwidth_ghz(freq, gain)),
        ("sdd11_max_db", measure.sdd11_max_db(freq, measure.sdd11(vin, iin))),
        ("gd_dev_ps", measure.gd_dev_ps(freq, gain)),
    ]


# -----------------------------------------------------------------------------
# compression
# -----------------------------------------------------------------------------

def compression_window(path):
    words = read_text(path).split()
    if len(words) != 2:
        raise DataError(f"{path}: expected two numbers, the start and stop of the window")
    try:
        t_start, t_stop = (float(word) for word in words)
    except ValueError:
        raise DataError(f"{path}: '{' '.join(words)}' are not two numbers") from None
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_stop > t_start):
        raise DataError(f"{path}: the window must run forward in time")
    return t_start, t_stop


def post_compression(folder):
    t_start, t_stop = compression_window(Path(folder) / "compression_window.txt")

    steps = {label: {} for label in COMPRESSION_LABELS}
    for found, path in numbered_files(folder, r"compression_(mid|low|high)_(\d+)\.dat", "compression_"):
        steps[found.group(1)][int(found.group(2))] = path

    lines = []
    for label, figure in COMPRESSION_LABELS.items():
        files = steps[label]
        if not files:
            raise DataError(f"{folder}: no compression_{label}_K.dat files")
        if sorted(files) != list(range(len(files))):
            missing = sorted(set(range(max(files) + 1)) - set(files))
            raise DataError(f"{folder}: compression_{label}_{missing[0]}.dat is missing from the steps")
        source, output = [], []
        for step in range(len(files)):
            path = files[step]
            _, time, data = read_wrdata(path)
            vout = vector(data, "vout", path, False)
            vsrc = vector(data, "vsrc", path, False)
            output.append(measure.fundamental_amplitude(time, vout, COMPRESSION_FREQUENCY, t_start, t_stop))
            source.append(measure.fundamental_amplitude(time, vsrc, COMPRESSION_FREQUENCY, t_start, t_stop))
        value, compressed = measure.compression_point(source, output)
        lines.append((figure, value))
        if not compressed:
            lines.append(f"{figure} is a lower bound: the {label} stage did not compress "
                         f"by 1 dB within its {len(files)} steps")
    return lines


# -----------------------------------------------------------------------------
# offset
# -----------------------------------------------------------------------------

def post_offset(folder):
    path, _, _, data = load(folder, "offset_dc.dat")
    vofs = vector(data, "vofs", path, False)
    offset = vector(data, "offset", path, False)
    order = np.argsort(vofs)
    vofs, offset = vofs[order], offset[order]
    if np.any(np.diff(vofs) == 0):
        raise DataError(f"{path}: VOFS repeats in the sweep")

    points = []
    for found, ac_path in numbered_files(folder, r"offset_ac_(\d{4})\.dat", "offset_ac_"):
        level = int(found.group(1)) / 1000
        if not vofs[0] <= level <= vofs[-1]:
            raise DataError(f"{ac_path}: VOFS {level:.3f} V lies outside the DC sweep")
        _, freq, ac = read_wrdata(ac_path)
        gain = measure.sdd21(vector(ac, "vout", ac_path, True), vector(ac, "vsrc", ac_path, True))
        points.append((level, float(np.interp(level, vofs, offset)), measure.gain_db(freq, gain)))
    if not points:
        raise DataError(f"{folder}: no offset_ac_MMMM.dat files")

    low, high = OFFSET_WINDOW
    inside = [gain for _, shift, gain in points if low - OFFSET_TOLERANCE <= shift <= high + OFFSET_TOLERANCE]
    if len(inside) < 2:
        raise DataError(f"only {len(inside)} ac point(s) have an offset within {low} V to {high} V")

    lines = [("offset_max_v", float(offset.max())), ("offset_min_v", float(offset.min())),
             ("gain_change_db", max(inside) - min(inside)),
             f"{'VOFS (V)':>10}{'offset (V)':>12}{'gain (dB)':>12}"]
    for level, shift, gain in points:
        lines.append(f"{level:10.3f}{shift:12.4f}{gain:12.3f}")
    return lines


# -----------------------------------------------------------------------------
# pam4
# -----------------------------------------------------------------------------

def post_pam4(folder):
    path, _, time, data = load(folder, "pam4.dat")
    vout = vector(data, "vout", path, False)
    info_path = Path(folder) / "pam4.txt"
    info = read_key_values(info_path)
    unknown = set(info) - {"period", "start", "symbols"}
    if unknown:
        raise DataError(f"{info_path}: unknown key '{sorted(unknown)[0]}'")
    for key in ("period", "start", "symbols"):
        if key not in info:
            raise DataError(f"{info_path}: '{key}' is missing")
    try:
        period, start = float(info["period"]), float(info["start"])
        symbols = [int(word) for word in info["symbols"].split()]
    except ValueError:
        raise DataError(f"{info_path}: period, start or symbols cannot be read") from None

    eye = measure.pam4_eye(time, vout, period, symbols, start, 0.0, DELAY_SYMBOLS * period)
    levels = " ".join(f"{level:.4f}" for level in eye["levels"])
    return [("eye_ratio", eye["eye_ratio"]),
            f"levels {levels} V, RLM {measure.rlm(eye['levels']):.4f}, "
            f"sampling delay {eye['delay'] * 1e12:.2f} ps"]


# -----------------------------------------------------------------------------
# vce, powerup and headroom
# -----------------------------------------------------------------------------

def node_voltage(vectors, node, device, path):
    values = raw_node(vectors, node)
    if values is None:
        raise DataError(f"{path}: node '{node}' of {device} is not in the file")
    if np.iscomplexobj(values):
        raise DataError(f"{path}: node '{node}' holds complex data")
    return values


def vce_extremes(folder, files):
    """Lowest and highest Vce of every npn13G2 over the given raw files."""
    devices = transistors(Path(folder) / "run.sp", folder)
    extremes = {}
    for path in files:
        for plot in read_raw_plots(path):
            vectors = plot["vectors"]
            time = vectors.get("time")
            for device in devices:
                vce = (node_voltage(vectors, device.collector, device.path, path)
                       - node_voltage(vectors, device.emitter, device.path, path))
                for pick, index in (("max", int(np.argmax(vce))), ("min", int(np.argmin(vce)))):
                    where = f"{path.name} at {time[index].real:.4g} s" if time is not None else f"{path.name}"
                    entry = (float(vce[index]), device.path, where)
                    known = extremes.setdefault((device.path, pick), entry)
                    if (pick == "max" and entry[0] > known[0]) or (pick == "min" and entry[0] < known[0]):
                        extremes[(device.path, pick)] = entry

    highest = max((extremes[(device.path, "max")] for device in devices), key=lambda entry: entry[0])
    lowest = min((extremes[(device.path, "min")] for device in devices), key=lambda entry: entry[0])
    return devices, extremes, highest, lowest


def post_vce(folder):
    files = sorted(Path(folder).glob("vce_*.raw"))
    if not files:
        raise DataError(f"{folder}: no vce_*.raw files")
    devices, extremes, highest, lowest = vce_extremes(folder, files)
    lines = [("vce_max_v", highest[0]), ("vce_min_v", lowest[0]),
             f"highest Vce {highest[0]:.4f} V in {highest[1]}, {highest[2]}",
             f"lowest Vce {lowest[0]:.4f} V in {lowest[1]}, {lowest[2]}",
             f"{'device':<40}{'Vce min (V)':>12}{'Vce max (V)':>12}"]
    for device in sorted(devices, key=lambda device: device.path):
        lines.append(f"{device.path:<40}{extremes[(device.path, 'min')][0]:12.4f}"
                     f"{extremes[(device.path, 'max')][0]:12.4f}")
    return lines


def post_powerup(folder):
    files = [Path(folder) / f"powerup_{case}.raw" for case in POWERUP_CASES]
    devices, extremes, highest, _ = vce_extremes(folder, files)
    lines = [("vce_max_ramp_v", highest[0]),
             f"highest Vce {highest[0]:.4f} V in {highest[1]}, {highest[2]}"]

    # groups of devices past the model's flag, each with its worst member
    groups = {}
    for device in devices:
        entry = extremes[(device.path, "max")]
        if entry[0] > VCE_FLAG:
            worst = groups.setdefault(re.sub(r"\d+$", "", device.path), [0, entry])
            worst[0] += 1
            if entry[0] > worst[1][0]:
                worst[1] = entry
    if groups:
        title = f"group over {VCE_FLAG} V"
        lines.append(f"{title:<32}{'count':>6}{'Vce max (V)':>13}  where")
        for name, (count, entry) in sorted(groups.items(), key=lambda item: -item[1][1][0]):
            lines.append(f"{name:<32}{count:>6}{entry[0]:13.4f}  {entry[2]}")
    return lines


def collector_current(vectors, device):
    for name in (f"i(@q.{device.path}.qnpn13g2[ic])", f"@q.{device.path}.qnpn13g2[ic]"):
        if name in vectors:
            return float(vectors[name][-1].real)
    return None


def post_headroom(folder):
    devices = transistors(Path(folder) / "run.sp", folder)
    path = Path(folder) / "headroom.raw"
    vectors = read_raw(path)

    groups = {}
    for device in devices:
        voltages = [node_voltage(vectors, node, device.path, path)[-1].real
                    for node in (device.collector, device.base, device.emitter)]
        entry = (voltages[0] - voltages[2], voltages[1] - voltages[2], device.nx,
                 collector_current(vectors, device), device.base.lower().split(".")[-1] == MIRROR_LINE)
        groups.setdefault(re.sub(r"\d+$", "", device.path), []).append(entry)

    lines = [f"operating point at the last point of {path.name}",
             f"{'group':<36}{'count':>6}{'Nx':>6}{'Vce min':>9}{'Vce max':>9}{'Vbe':>8}{'Ic (mA)':>10}{'ratio':>8}"]
    for name in sorted(groups):
        entries = groups[name]
        vce = [entry[0] for entry in entries]
        vbe = sum(entry[1] for entry in entries) / len(entries)
        nx = sum(entry[2] for entry in entries)
        currents = [entry[3] for entry in entries]
        current = "n/a" if None in currents else f"{sum(currents) * 1e3:.3f}"
        nx_text = "n/a" if math.isnan(nx) else f"{nx:g}"
        mirrored = all(entry[4] for entry in entries) and None not in currents and not math.isnan(nx)
        density = SOURCE_DENSITY.get(name.split(".")[-1], MIRROR_DENSITY)
        ratio = f"{sum(currents) / nx / density:.3f}" if mirrored else "-"
        lines.append(f"{name:<36}{len(entries):>6}{nx_text:>6}{min(vce):9.3f}{max(vce):9.3f}"
                     f"{vbe:8.3f}{current:>10}{ratio:>8}")
    lines.append(f"ratio: collector current per Nx of a source on {MIRROR_LINE.upper()} over its design "
                 f"current per Nx, the mirror's {MIRROR_DENSITY * 1e3:g} mA unless SOURCE_DENSITY says otherwise")
    return lines


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

BENCHES = {
    "sparam": post_sparam,
    "compression": post_compression,
    "offset": post_offset,
    "pam4": post_pam4,
    "vce": post_vce,
    "headroom": post_headroom,
    "powerup": post_powerup,
}


def run(bench, folder):
    """Output lines of one bench, figures formatted as 'name = value'."""
    if not Path(folder).is_dir():
        raise DataError(f"{folder}: folder not found")
    output = []
    for item in BENCHES[bench](folder):
        if isinstance(item, tuple):
            name, value = item
            if not math.isfinite(value):
                raise DataError(f"{name} is not a finite number")
            output.append(f"{name} = {value:.6e}")
        else:
            output.append(item)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blodrive.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("blodrive.post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = run(args.bench, folder)
    except DataError as error:
        print(f"blodrive.post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
