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
from blodrive.netlist import GROUND, NPN_MODEL, descend, read_deck, split_instance, transistors
from blodrive.readers import (DataError, parse_number, raw_node, read_key_values, read_raw,
                              read_raw_plots, read_text, read_wrdata, vector)

COMPRESSION_FREQUENCY = 5e9
COMPRESSION_LABELS    = {"mid": "p1db_vppd", "low": "p1db_low_vppd", "high": "p1db_high_vppd"}
OFFSET_WINDOW         = (-0.4, 0.05)
OFFSET_TOLERANCE      = 1e-9

# The pam4 and prbs transients must run this many symbols past the last
# counted one, because the driver latency is searched over that range.
DELAY_SYMBOLS         = 4

# Every npn13G2 source whose base is on this line runs at this current per Nx.
MIRROR_LINE           = "vbn"
MIRROR_DENSITY        = 0.5e-3

# design current per Nx of sources that do not run at the mirror's density
SOURCE_DENSITY        = {"xqi": 0.1e-3}

# transients of the powerup bench, each with its figure prefix and label
POWERUP_CASES         = {"iref": ("", "reference current late"), "noiref": ("noiref_", "reference current absent")}

# collector-emitter flag of the npn13G2 model (vce_max)
VCE_FLAG              = 1.6

# signal-path npn13G2, picked by the last component of one terminal's node
SIGNAL_GROUPS         = {
    "followers":   ("base",      ("inp", "inn")),
    "pair":        ("base",      ("bp", "bn")),
    "cascodes":    ("collector", ("outp", "outn")),
    "offset pair": ("base",      ("oa", "ob")),
}

# The VCB replica's offset copy also has its base on OB, so the offset pair
# is told apart by its collectors on CP and CN.
SIGNAL_COLLECTORS     = {"offset pair": ("cp", "cn")}

# kit devices by how their first terminals conduct at DC
KIT_RESISTORS         = {"rppd", "rhigh", "rsil"}
KIT_CHANNELS          = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_OPEN              = {"cap_cmim", "cap_rfcmim", "bondpad"}

# The extraction ties each floating net to ground through 1e15 ohm, and
# rshunt adds 1e12 ohm everywhere, so resistors this large hold nothing.
LEAK_RESISTANCE       = 1e9

# SPICE value suffixes
SPICE_SCALE           = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# schematic groups of the headroom split: role, groups, how one group is
# picked, and the drop that the 1.0 Vppd trough takes from the DC Vce. The
# offset pair's bases and OT hold still through the swing, so its conducting
# device and its tail keep their DC Vce; the few mV that CP dips as its
# cascode's current peaks are left out, as they are for the pair.
HEADROOM_ROLES        = (
    ("cascode_p",   ("xdut.xcore.xout.xqcp",),                        "lowest",     0.25),
    ("cascode_n",   ("xdut.xcore.xout.xqcn",),                        "lowest",     0.25),
    ("pair",        ("xdut.xcore.xout.xqpp", "xdut.xcore.xout.xqpn"), "lowest",     0.045),
    ("offset",      ("xdut.xcore.xofs.xqoa", "xdut.xcore.xofs.xqob"), "conducting", 0.0),
    ("offset_tail", ("xdut.xcore.xofs.xqot",),                        "lowest",     0.0),
)

# common-mode step: last part of the record taken as settled, and the
# wander allowed there, both as fractions
CMSTEP_SETTLED        = 0.2
CMSTEP_BAND           = 0.02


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
# DC slopes and settled sines
# -----------------------------------------------------------------------------
# Below measure.AC_FLOOR a small-signal figure comes from DC sweeps, which
# ngspice gets right, or from small sines settled in transients.

def dc_slopes(path, names):
    """Slope of each named vector over the scale of a DC sweep."""
    _, scale, data = read_wrdata(path)
    if len(scale) < 2 or np.ptp(scale) == 0:
        raise DataError(f"{path}: the sweep needs at least two distinct points")
    return {name: float(np.polyfit(scale, vector(data, name, path, False), 1)[0]) for name in names}


def dc_differential(folder, stem, names):
    """Change of each vector for +1 V on VSP and -1 V on VSN, from one sweep of each."""
    positive = dc_slopes(Path(folder) / f"{stem}_sp.dat", names)
    negative = dc_slopes(Path(folder) / f"{stem}_sn.dat", names)
    return {name: positive[name] - negative[name] for name in names}


def sine_files(folder, prefix):
    """Files PREFIX_HZ.dat as (frequency, path), lowest frequency first."""
    found = [(int(match.group(1)), path)
             for match, path in numbered_files(folder, re.escape(prefix) + r"_(\d+)\.dat", prefix + "_")]
    if not found:
        raise DataError(f"{folder}: no {prefix}_HZ.dat files")
    if any(hz <= 0 for hz, _ in found):
        raise DataError(f"{folder}: a {prefix}_HZ.dat file names a frequency of zero")
    return sorted(found)


def low_sines(folder, prefix):
    """Sine files of a band that .ac cannot serve, every one below measure.AC_FLOOR."""
    found = sine_files(folder, prefix)
    for hz, path in found:
        if hz >= measure.AC_FLOOR:
            raise DataError(f"{path}: a sine at or above {measure.AC_FLOOR:.4g} Hz, where .ac serves")
    return found


def sine_phasors(path, hz, names):
    """Settled phasor of each named vector of one sine record."""
    _, time, data = read_wrdata(path)
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not increase")
    try:
        return {name: measure.settled_phasor(time, vector(data, name, path, False), hz) for name in names}
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def below_floor(freq, path):
    if freq[0] < measure.AC_FLOOR * (1 - 1e-9):
        raise DataError(f"{path}: .ac data starts at {freq[0]:.4g} Hz, below {measure.AC_FLOOR:.4g} Hz, "
                        f"where ngspice inverts the npn13G2 self-heating")


# -----------------------------------------------------------------------------
# sparam
# -----------------------------------------------------------------------------

SPARAM_VECTORS        = ("vout", "vsrc", "vin", "iin")


def post_sparam(folder):
    path, _, freq, data = load(folder, "sparam.dat")
    vout, vsrc, vin, iin = (vector(data, name, path, True) for name in SPARAM_VECTORS)
    gain = measure.sdd21(vout, vsrc)

    # DC and small sines below the .ac floor
    change = dc_differential(folder, "sparam_dc", SPARAM_VECTORS)
    points = [(0.0, *(change[name] for name in SPARAM_VECTORS))]
    for hz, sine_path in low_sines(folder, "sparam_sine"):
        phasors = sine_phasors(sine_path, hz, SPARAM_VECTORS)
        points.append((float(hz), *(phasors[name] for name in SPARAM_VECTORS)))
    low_freq, low_out, low_src, low_in, low_current = (np.array(column) for column in zip(*points))
    low_gain = measure.db(measure.sdd21(low_out, low_src))
    # a perfect match is a reflection of zero, so its level has a floor
    low_match = 20 * np.log10(np.maximum(np.abs(measure.sdd11(low_in, low_current)), 1e-15))

    # The sweep serves gd_dev_ps from 0.1 GHz, so Sdd11 takes its points from
    # the first one at the floor, never an edge interpolated from below it.
    above = freq >= measure.AC_FLOOR * (1 - 1e-9)
    if np.count_nonzero(above) < 3:
        raise DataError(f"{path}: fewer than three points at or above {measure.AC_FLOOR:.4g} Hz")
    high_match = measure.sdd11_max_db(freq[above], measure.sdd11(vin[above], iin[above]), f_min=freq[above][0])
    return [
        ("gain_db", measure.gain_db(freq, gain)),
        ("bw_ghz", measure.bandwidth_ghz(freq, gain)),
        ("sdd11_max_db", max(high_match, float(low_match.max()))),
        ("gd_dev_ps", measure.gd_dev_ps(freq, gain)),
        f"{'below 0.5 GHz':<16}{'Sdd21 (dB)':>12}{'Sdd11 (dB)':>12}",
        *(f"{'DC' if hz == 0 else f'{hz / 1e6:g} MHz':<16}{level:12.3f}{reflection:12.2f}"
          for hz, level, reflection in zip(low_freq, low_gain, low_match)),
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
# prbs
# -----------------------------------------------------------------------------

# shortest record that rlm and eye_ratio are read from
PRBS_SYMBOLS          = 512


def post_prbs(folder):
    path, _, time, data = load(folder, "prbs.dat")
    vout = vector(data, "vout", path, False)

    # pattern and drive
    info_path, drive_path = Path(folder) / "prbs.txt", Path(folder) / "prbs_drive.txt"
    info, drive = read_key_values(info_path), read_key_values(drive_path)
    for source, entries, keys in ((info_path, info, ["period", "start", "symbols"]),
                                  (drive_path, drive, ["drive_v", "gain_db"])):
        if sorted(entries) != keys:
            raise DataError(f"{source}: expected the keys {', '.join(keys)}, found {', '.join(sorted(entries))}")
    try:
        period, start = float(info["period"]), float(info["start"])
        symbols = [int(word) for word in info["symbols"].split()]
        gain_db, drive_v = float(drive["gain_db"]), float(drive["drive_v"])
    except ValueError:
        raise DataError(f"{info_path} or {drive_path}: a value cannot be read") from None
    if not all(math.isfinite(value) for value in (period, start, gain_db, drive_v)) or drive_v <= 0:
        raise DataError(f"{info_path} or {drive_path}: a value is not finite, or the drive is not positive")
    if len(symbols) < PRBS_SYMBOLS:
        raise DataError(f"{info_path}: {len(symbols)} symbols, the record needs at least {PRBS_SYMBOLS}")

    eye = measure.pam4_eye(time, vout, period, symbols, start, 0.0, DELAY_SYMBOLS * period)
    levels = eye["levels"]
    return [("rlm", measure.rlm(levels)), ("eye_ratio", eye["eye_ratio"]),
            f"{len(symbols)} symbols, levels {' '.join(f'{level:.4f}' for level in levels)} V, "
            f"outer span {levels[3] - levels[0]:.4f} V, sampling delay {eye['delay'] * 1e12:.2f} ps",
            f"drive {drive_v:.4f} Vpp of EMF on each side, from Sdd21 of {gain_db:.3f} dB at 1 GHz"]


# -----------------------------------------------------------------------------
# open bases
# -----------------------------------------------------------------------------

def spice_value(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip("{}'"))
    if found is None:
        raise DataError(f"{where}: value '{text}' cannot be read")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def resistance(words, where):
    if len(words) < 4:
        raise DataError(f"{where}: resistor without a value")
    word = words[3]
    if "=" in word:
        key, word = word.split("=", 1)
        if key not in ("r", "resistance"):
            raise DataError(f"{where}: resistor value expected, found '{words[3]}'")
    return spice_value(word, where)


def dc_paths(path, folder=None):
    """Node pairs joined at DC, MOS channels apart, and the nodes that sources fix."""
    top, subcircuits = read_deck(path, folder)
    globals_ = set(GROUND)
    for words in top:
        if words[0] == ".global":
            globals_.update(words[1:])
    joins, channels, fixed = [], [], {"0"}

    def walk(cards, prefix, mapping, stack):
        for words in cards:
            name, letter = prefix + words[0], words[0][0]
            if letter == ".":
                continue
            if letter == "x":
                nodes, model, _ = split_instance(words)
                actual = [mapping(node) for node in nodes]
                if model == NPN_MODEL or model in KIT_OPEN:
                    continue
                if model in KIT_RESISTORS:
                    joins.append((actual[0], actual[1]))
                elif model in KIT_CHANNELS:
                    channels.append((actual[0], actual[2]))
                elif model in subcircuits:
                    walk(*descend(subcircuits, model, actual, name, stack, globals_))
                else:
                    raise DataError(f"{name}: '{model}' is neither a subcircuit of the deck nor a known kit device")
                continue
            if len(words) < 3:
                raise DataError(f"{name}: element with fewer than two nodes")
            ends = (mapping(words[1]), mapping(words[2]))
            if letter == "r":
                if resistance(words, name) < LEAK_RESISTANCE:
                    joins.append(ends)
            elif letter == "l":
                joins.append(ends)
            elif letter in "veh" or (letter == "b" and any(word.startswith("v=") for word in words)):
                joins.append(ends)
                fixed.update(ends)
            elif letter == "m":
                if len(words) < 5:
                    raise DataError(f"{name}: MOS without drain, gate, source and bulk")
                channels.append((ends[0], mapping(words[3])))
            elif letter not in "cigfdqbk":
                raise DataError(f"{name}: element type '{letter}' is not known to the open-base check")

    walk(top, "", lambda node: "0" if node in GROUND else node, frozenset())
    return joins, channels, fixed


def joined(pairs):
    """Net finder over node pairs: nodes joined by any chain share one root."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[find(first)] = find(second)
    return find


def open_bases(path, folder=None):
    """npn13G2 whose base nothing holds, and those among them with no emitter path.

    A base is held when a DC path joins it to a source-fixed node (ground,
    VCC, any voltage source) or to the device's own emitter, or when it sits
    on the collector.
    """
    devices = transistors(path, folder)
    joins, channels, fixed = dc_paths(path, folder)

    # A MOS channel holds no base, because its gate drive is what is in doubt
    # while the supply and the reference come up. It does give an emitter its
    # path, so a device behind a switch is still checked.
    through_resistors = joined(joins)
    through_channels = joined(joins + channels)
    held_nets = {through_resistors(node) for node in fixed}
    emitter_nets = {through_channels(node) for node in fixed}

    # A device with no DC path from its emitter cannot carry collector current,
    # so only its collector-base junction takes the voltage: it is listed apart.
    open_base, floating = [], []
    for device in devices:
        base = through_resistors(device.base)
        if device.base == device.collector or base in held_nets or base == through_resistors(device.emitter):
            continue
        if through_channels(device.emitter) in emitter_nets:
            open_base.append(device)
        else:
            floating.append(device)
    return open_base, floating


def tally(names):
    counts = {}
    for name in names:
        counts[name] = counts.get(name, 0) + 1
    return sorted(counts.items())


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


def last_component(node):
    return node.lower().split(".")[-1]


def lowest_in_signal_path(devices, extremes):
    """Lowest Vce entry over the signal groups, and the group that holds it."""
    lowest, holder = None, None
    for group, (terminal, names) in SIGNAL_GROUPS.items():
        members = [device for device in devices if last_component(getattr(device, terminal)) in names]
        collectors = SIGNAL_COLLECTORS.get(group)
        if collectors:
            members = [device for device in members if last_component(device.collector) in collectors]
        if not members:
            raise DataError(f"no npn13G2 in the signal group '{group}' ({terminal} on {' or '.join(names)})")
        for device in members:
            entry = extremes[(device.path, "min")]
            if lowest is None or entry[0] < lowest[0]:
                lowest, holder = entry, group
    return lowest, holder


def post_vce(folder):
    files = sorted(Path(folder).glob("vce_*.raw"))
    if not files:
        raise DataError(f"{folder}: no vce_*.raw files")
    devices, extremes, highest, lowest = vce_extremes(folder, files)
    signal, group = lowest_in_signal_path(devices, extremes)
    lines = [("vce_max_v", highest[0]), ("vce_min_v", lowest[0]), ("vce_min_signal_v", signal[0]),
             f"highest Vce {highest[0]:.4f} V in {highest[1]}, {highest[2]}",
             f"lowest Vce {lowest[0]:.4f} V in {lowest[1]}, {lowest[2]}",
             f"lowest signal-path Vce {signal[0]:.4f} V in {signal[1]} ({group}), {signal[2]}",
             f"{'device':<40}{'Vce min (V)':>12}{'Vce max (V)':>12}"]
    for device in sorted(devices, key=lambda device: device.path):
        lines.append(f"{device.path:<40}{extremes[(device.path, 'min')][0]:12.4f}"
                     f"{extremes[(device.path, 'max')][0]:12.4f}")
    return lines


def post_powerup(folder):
    open_base, floating = open_bases(Path(folder) / "run.sp", folder)
    bases = {device.path: device.base for device in open_base}

    # each case alone, then the highest over both
    extremes, highest, cases = {}, None, []
    for case, (prefix, label) in POWERUP_CASES.items():
        devices, found, top, _ = vce_extremes(folder, [Path(folder) / f"powerup_{case}.raw"])
        for device in devices:
            entry = found[(device.path, "max")]
            if (device.path, "max") not in extremes or entry[0] > extremes[(device.path, "max")][0]:
                extremes[(device.path, "max")] = entry
        if highest is None or top[0] > highest[0]:
            highest = top
        cases.append((f"{prefix}open_base_count", len(open_base)))
        if open_base:
            worst = max((found[(path, "max")] for path in bases), key=lambda entry: entry[0])
            cases += [(f"{prefix}open_base_vce_max_v", worst[0]),
                      f"{label}: highest Vce with an open base {worst[0]:.4f} V in {worst[1]} "
                      f"(base {bases[worst[1]]}), {worst[2]}"]
        else:
            cases.append(f"{label}: no npn13G2 has an open base")

    lines = [("vce_max_ramp_v", highest[0]),
             f"highest Vce {highest[0]:.4f} V in {highest[1]}, {highest[2]}", *cases]
    if open_base:
        lines.append("open bases: " + ", ".join(f"{path} (base {base})" for path, base in bases.items()))
    if floating:
        lines.append(f"not counted, no DC path from the emitter: {len(floating)} npn13G2 with bases on "
                     + ", ".join(f"{base} ({count})" for base, count in tally(device.base for device in floating)))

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


def headroom_operating_point(folder):
    path = Path(folder) / "headroom.raw"
    return transistors(Path(folder) / "run.sp", folder), read_raw(path), path


def headroom_split(devices, vectors, path):
    """Vce at DC and at the trough of the devices under each output, one figure pair each."""
    groups = {}
    for device in devices:
        groups.setdefault(re.sub(r"\d+$", "", device.path), []).append(device)

    figures, rows = [], []
    for role, names, pick, drop in HEADROOM_ROLES:
        candidates = []
        for name in names:
            if name not in groups:
                raise DataError(f"{path}: no npn13G2 in {name}, needed for the headroom split")
            members = groups[name]
            vce = min(node_voltage(vectors, device.collector, device.path, path)[-1].real
                      - node_voltage(vectors, device.emitter, device.path, path)[-1].real for device in members)
            currents = [collector_current(vectors, device) for device in members]
            candidates.append((name, vce, None if None in currents else sum(currents)))
        if pick == "conducting":
            if any(current is None for _, _, current in candidates):
                raise DataError(f"{path}: collector currents of {' and '.join(names)} are not in the file")
            name, vce, current = max(candidates, key=lambda candidate: candidate[2])
        else:
            name, vce, current = min(candidates, key=lambda candidate: candidate[1])
        figures += [(f"{role}_vce_v", vce), (f"{role}_trough_v", vce - drop)]
        current_text = "n/a" if current is None else f"{current * 1e3:.3f}"
        rows.append(f"{role:<14}{name:<28}{current_text:>10}{vce:10.3f}{vce - drop:10.3f}{drop:8.3f}")

    return figures + [f"devices under the outputs at the last point of {path.name}, trough at 1.0 Vppd",
                      f"{'role':<14}{'group':<28}{'Ic (mA)':>10}{'Vce DC':>10}{'trough':>10}{'drop':>8}",
                      *rows]


def headroom_table(devices, vectors, path):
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


def post_headroom(folder):
    devices, vectors, path = headroom_operating_point(folder)
    return headroom_split(devices, vectors, path) + headroom_table(devices, vectors, path)


# -----------------------------------------------------------------------------
# cmstep
# -----------------------------------------------------------------------------

def post_cmstep(folder):
    path, _, time, data = load(folder, "cmstep.dat")
    common = vector(data, "cm", path, False)
    drive = vector(data, "drive", path, False)
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not increase")

    # injected step and the samples before it
    drive_step = drive[-1] - drive[0]
    if drive_step == 0:
        raise DataError(f"{path}: the injected current does not step")
    start = int(np.argmax(np.abs(drive - drive[0]) > 0.01 * abs(drive_step)))
    if start < 2:
        raise DataError(f"{path}: no samples before the injected step")
    initial = float(np.mean(common[:start]))

    # settled level over the last part of the record
    settled = time >= time[-1] - CMSTEP_SETTLED * (time[-1] - time[start])
    final = float(np.mean(common[settled]))
    step = final - initial
    if step * drive_step <= 0:
        raise DataError(f"{path}: the common mode moved {step * 1e3:+.2f} mV against the injected current, "
                        f"which flows out through the back-terminations and must move it the same way")
    wander = float(np.max(np.abs(common[settled] - final))) / abs(step)
    if wander > CMSTEP_BAND:
        raise DataError(f"{path}: not settled, the common mode wanders by {wander * 100:.1f} % of its step "
                        f"over the last {CMSTEP_SETTLED * 100:g} % of the record")

    # overshoot past the settled level, and the last exit from the band
    excursion = (common[start:] - final) * np.sign(step)
    peak = int(np.argmax(excursion))
    outside = np.nonzero(np.abs(common[start:] - final) > CMSTEP_BAND * abs(step))[0]
    settle = time[start + outside[-1]] - time[start] if len(outside) else 0.0
    return [("overshoot_pct", max(0.0, float(excursion[peak])) / abs(step) * 100), ("cm_step_v", step),
            f"common mode {initial:.4f} V to {final:.4f} V, peak {time[start + peak] * 1e12:.1f} ps and "
            f"within {CMSTEP_BAND * 100:g} % {settle * 1e12:.1f} ps after the step starts at "
            f"{time[start] * 1e12:.1f} ps"]


# -----------------------------------------------------------------------------
# ef_ac
# -----------------------------------------------------------------------------

def post_ef_ac(folder):
    # DC level from one sweep of each source
    change = dc_differential(folder, "ef_dc", ("vout", "vin"))
    if change["vin"] == 0:
        raise DataError(f"{folder}: the DC sweeps do not move the input pins")
    low = change["vout"] / change["vin"]

    # small sines below the .ac floor, .ac above it
    points = []
    for hz, path in low_sines(folder, "ef_sine"):
        phasors = sine_phasors(path, hz, ("vout", "vin"))
        points.append((float(hz), phasors["vout"] / phasors["vin"]))
    path, _, freq, data = load(folder, "ef_ac.dat")
    below_floor(freq, path)
    response = vector(data, "vout", path, True) / vector(data, "vin", path, True)
    points += list(zip(measure.check_frequency(freq, response), response))

    levels = measure.db(np.array([value for _, value in points]))
    top = int(np.argmax(levels))
    low_db = float(measure.db(np.array([low]))[0])
    return [("peaking_db", measure.peaking_db(low, [value for _, value in points])),
            ("low_db", low_db), ("top_db", float(levels[top])),
            f"DC level {low_db:.4f} dB from DC sweeps, highest {levels[top]:.4f} dB at "
            f"{points[top][0] / 1e9:.4g} GHz",
            "sines: " + ", ".join(f"{level:.4f} dB at {hz / 1e6:g} MHz"
                                  for (hz, _), level in zip(points, levels) if hz < measure.AC_FLOOR)]


# -----------------------------------------------------------------------------
# loops
# -----------------------------------------------------------------------------
# Each loop bench injects a current at both ends of one resistor in turn.
# The node voltages over the injected current give the circuit's z-matrix
# there, and measure.loop_gain takes the resistor out of it.

def loop_resistances(path):
    """Resistor value of each setting, 'label = ohm' lines."""
    values = {}
    for label, text in read_key_values(path).items():
        value = parse_number(text, f"{path} '{label}'")
        if value <= 0:
            raise DataError(f"{path}: resistance '{text}' of '{label}' is not positive")
        values[label] = value
    if not values:
        raise DataError(f"{path}: no resistance given")
    return values


def sine_impedances(folder, stem, probes, files=sine_files):
    """Frequencies and z-matrix from the files STEM_PROBE_HZ.dat of both probes."""
    frequencies, columns = None, []
    for probe in probes:
        records = files(folder, f"{stem}_{probe}")
        found = [hz for hz, _ in records]
        if frequencies is None:
            frequencies = found
        elif found != frequencies:
            raise DataError(f"{folder}: {stem}_{probe} runs at other frequencies than {stem}_{probes[0]}")
        column = []
        for hz, path in records:
            phasors = sine_phasors(path, hz, (*probes, "drive"))
            if abs(phasors["drive"]) == 0:
                raise DataError(f"{path}: the drive current is zero")
            column.append([phasors[node] / phasors["drive"] for node in probes])
        columns.append(np.array(column))
    z11, z21 = columns[0][:, 0], columns[0][:, 1]
    z12, z22 = columns[1][:, 0], columns[1][:, 1]
    return np.array(frequencies, dtype=float), (z11, z12, z21, z22)


def dc_impedances(folder, stem, probes):
    """z-matrix at DC from the sweeps STEM_PROBE.dat of each probe current."""
    slopes = [dc_slopes(Path(folder) / f"{stem}_{probe}.dat", probes) for probe in probes]
    return slopes[0][probes[0]], slopes[1][probes[0]], slopes[0][probes[1]], slopes[1][probes[1]]


def dc_loop_db(folder, stem, probes, resistance):
    """Magnitude of the loop gain at DC in dB. Its sign is not judged, because
    with the resistor taken out the probe node floats at DC, and the loop
    gain may carry a pole in the right half plane there."""
    loop = measure.loop_gain(*dc_impedances(folder, stem, probes), resistance)
    return float(measure.db(np.array([loop.real]))[0])


def post_buffer_loop(folder):
    path = Path(folder) / "buffer_resistance.txt"
    lines, margins = [], []
    for label, r2 in sorted(loop_resistances(path).items()):
        if not re.fullmatch(r"\d{4}", label):
            raise DataError(f"{path}: '{label}' is not a control setting in mV")
        freq, impedances = sine_impedances(folder, f"buffer_{label}", ("fb", "oa"))
        crossover, margin = measure.loop_crossing(freq, measure.loop_gain(*impedances, r2))
        low_db = dc_loop_db(folder, f"buffer_dc_{label}", ("fb", "oa"), r2)
        margins.append((margin, crossover, label))
        lines.append(f"VOFS {int(label) / 1000:.1f} V: XR2 {r2:.2f} ohm, loop {low_db:.1f} dB at DC, "
                     f"crossover {crossover / 1e6:.2f} MHz, margin {margin:.2f} deg")
    margin, crossover, _ = min(margins)
    return [("phase_margin_deg", margin), ("crossover_hz", crossover), *lines,
            f"from small sines at {len(freq)} frequencies, {freq[0] / 1e6:g} MHz to {freq[-1] / 1e6:g} MHz, "
            f"settled in transients"]


def post_mirror_loop(folder):
    rc = loop_resistances(Path(folder) / "mirror_resistance.txt")
    if set(rc) != {"xrc"}:
        raise DataError(f"{folder}/mirror_resistance.txt: expected the one key 'xrc'")
    rc = rc["xrc"]

    # crossover and margin from .ac above the floor
    columns = []
    for probe in ("ref", "col"):
        path = Path(folder) / f"mirror_ac_{probe}.dat"
        _, freq_probe, data = read_wrdata(path)
        below_floor(freq_probe, path)
        if columns and not np.array_equal(freq_probe, freq):
            raise DataError(f"{path}: frequencies differ from mirror_ac_ref.dat")
        freq = freq_probe
        columns.append([vector(data, node, path, True) for node in ("ref", "col")])
    loop = measure.loop_gain(columns[0][0], columns[1][0], columns[0][1], columns[1][1], rc)
    crossover, margin = measure.loop_crossing(freq, loop)

    # the loop must stay above 0 dB below the floor, or the crossover lies there
    low_db = dc_loop_db(folder, "mirror_dc", ("ref", "col"), rc)
    sine_freq, impedances = sine_impedances(folder, "mirror", ("ref", "col"), low_sines)
    sine_db = measure.db(measure.loop_gain(*impedances, rc))
    first_db = float(measure.db(loop[:1])[0])
    lowest = min(low_db, float(sine_db.min()), first_db)
    if lowest <= 0:
        raise DataError(f"the loop gain falls to {lowest:.2f} dB at or below {freq[0]:.4g} Hz, "
                        f"so the crossover may lie where .ac cannot be read")
    return [("phase_margin_deg", margin), ("crossover_ghz", crossover / 1e9), ("loop_dc_db", low_db),
            f"XRC {rc:.2f} ohm, loop {low_db:.1f} dB at DC, "
            + ", ".join(f"{level:.1f} dB at {hz / 1e6:g} MHz" for hz, level in zip(sine_freq, sine_db))
            + f" (small sines), {first_db:.1f} dB at {freq[0] / 1e9:g} GHz (.ac)"]


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

BENCHES = {
    "sparam": post_sparam,
    "compression": post_compression,
    "offset": post_offset,
    "pam4": post_pam4,
    "prbs": post_prbs,
    "vce": post_vce,
    "headroom": post_headroom,
    "powerup": post_powerup,
    "cmstep": post_cmstep,
    "ef_ac": post_ef_ac,
    "buffer_loop": post_buffer_loop,
    "mirror_loop": post_mirror_loop,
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
