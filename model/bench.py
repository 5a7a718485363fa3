# -----------------------------------------------------------------------------
# bench.py : model fit, model response and PRBS13Q eye
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from blodrive import measure, pam4
from blodrive.readers import DataError, read_text, read_wrdata, vector
from model import fit

ROOT     = Path(__file__).resolve().parent.parent
DECKS    = ROOT / "model" / "decks"
OSDI     = ROOT / "build" / "model" / "blodrive.osdi"

# The lane without spice/core.spice, because ngspice keeps the first
# definition of a subcircuit and the core must come from the netlist.
LANE     = [ROOT / "spice" / "lane.spice", ROOT / "spice" / "coil.spice", ROOT / "benches" / "fixture.spice"]

# PRBS13Q at 28 GBaud, 0.8 Vppd at the output for the fitted linear gain
PERIOD   = 1 / 28e9
EDGE     = 10e-12
SETTLE   = 16
OUTPUT   = 0.8
TAIL     = 4
SUPPLY_TOLERANCE = 1e-6


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so this runs only under signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}' is not a number") from None
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd,
            Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])


def write_deck(folder, name, title, includes, vdd, decks=DECKS):
    """Includes in order, the body, then the corner's supply as the last .param."""
    body = read_text(decks / f"{name}.sp")
    lines = [title] + [f".include {Path(path).resolve()}" for path in includes]
    lines += [body.rstrip(), f".param vdd={vdd!r}", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def check_log(text, log):
    for line in text.splitlines():
        if "redefinition" in line.lower():
            raise BenchError(f"{log}: '{line.strip()}', so a definition was dropped")
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise BenchError(f"{log}: '{line.strip()}'")


def read_supply(path):
    words = read_text(path).split()
    if len(words) != 2 or words[0] != "supply":
        raise BenchError(f"{path}: expected 'supply VALUE'")
    try:
        return float(words[1])
    except ValueError:
        raise BenchError(f"{path}: '{words[1]}' is not a number") from None


def simulate(deck):
    folder = deck.parent
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{log}: ngspice exited with status {status}")
    check_log(log.read_text(errors="replace"), log)
    return read_supply(folder / f"supply_{deck.stem}.txt")


def run_set(folder, names, title, includes, vdd, decks=DECKS):
    """Each deck body of names run in turn, every one at the corner's supply."""
    folder.mkdir(parents=True, exist_ok=True)
    supplies = [simulate(write_deck(folder, name, f"{title} {name}", includes, vdd, decks)) for name in names]
    for name, supply in zip(names, supplies):
        if abs(supply - vdd) > SUPPLY_TOLERANCE:
            raise BenchError(f"{folder / name}.sp ran at {supply} V, not at the corner's {vdd} V")
    return supplies[0]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def bandwidth(folder):
    path = folder / "ac.dat"
    _, freq, data = read_wrdata(path)
    response = measure.sdd21(vector(data, "vout", path, True), vector(data, "vsrc", path, True))
    return measure.bandwidth_ghz(freq, response)


def compression(folder):
    value, compressed = measure.compression_point(*fit.step_amplitudes(folder))
    if not compressed:
        raise BenchError(f"{folder}: the output never compressed by 1 dB within the steps")
    return value


def offset_range(folder):
    path = folder / "dc.dat"
    _, _, data = read_wrdata(path)
    offset = vector(data, "offset", path, False)
    return float(offset.min()), float(offset.max())


def eye_source(folder, params, symbols):
    """PWL sources of the pattern and the .tran card that covers it."""
    gain = abs(fit.sdd21([1e6], params["r_in"], params["c_in"], params["gm"], params["f0"],
                         params["q"], params["c_out"])[0])
    swing = OUTPUT / gain
    head = symbols[len(symbols) - SETTLE:]
    points_p = pam4.pwl_points(head + symbols, PERIOD, -swing / 2, swing / 2, EDGE, 0.0)
    points_n = [(time, -value) for time, value in points_p]
    stop = (SETTLE + len(symbols) + TAIL) * PERIOD
    text = [pam4.format_pwl("VPAMP", "sp", "spdc", points_p),
            pam4.format_pwl("VPAMN", "sn", "sndc", points_n),
            f".tran 1p {stop:.6e} 0 1p", ""]
    (folder / "eye_source.spice").write_text("\n".join(text))
    return SETTLE * PERIOD


def eye(folder, symbols, start):
    path = folder / "eye.dat"
    _, time, data = read_wrdata(path)
    result = measure.pam4_eye(time, vector(data, "vout", path, False), PERIOD, symbols, start,
                              0.0, TAIL * PERIOD)
    return result["eye_ratio"], measure.rlm(result["levels"]), result


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def main():
    header, netlist, vdd, out, corner = environment()
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run 'make model' before signoff")

    # transistors, the extracted core from the netlist
    transistors = out / "transistor"
    supply = run_set(transistors, ("ac", "dc", "steps"), f"blodrive lane at {corner},",
                     [header, netlist, *LANE], vdd)
    print(f"supply_v = {supply:.4f}")

    # fit
    params, residuals = fit.fit_corner(transistors, vdd)
    models = out / "model"
    models.mkdir(parents=True, exist_ok=True)
    card = models / "model_params.spice"
    card.write_text(fit.model_card(params, corner))
    for line in fit.report(params, residuals):
        print(f"fit {line}")

    # model response, offset and compression
    includes = [header, card, ROOT / "benches" / "fixture.spice"]
    run_set(models, ("ac", "dc", "steps"), f"blodrive model at {corner},", includes, vdd)
    bw_transistor, bw_model = bandwidth(transistors), bandwidth(models)
    print(f"bw_transistor_ghz = {bw_transistor:.3f}")
    print(f"bw_model_ghz = {bw_model:.3f}")
    print(f"bw_error_pct = {100 * abs(bw_model - bw_transistor) / bw_transistor:.3f}")
    print(f"p1db_transistor_vppd = {compression(transistors):.4f}")
    print(f"p1db_vppd = {compression(models):.4f}")
    low, high = offset_range(models)
    print(f"offset_min_v = {low:.4f}")
    print(f"offset_max_v = {high:.4f}")

    # PRBS13Q eye on the model
    symbols = pam4.prbs13q()
    start = eye_source(models, params, symbols)
    run_set(models, ("eye",), f"blodrive model at {corner},", includes, vdd)
    ratio, rlm, result = eye(models, symbols, start)
    print(f"eye_ratio = {ratio:.4f}")
    print(f"rlm = {rlm:.4f}")
    levels = " ".join(f"{level:.4f}" for level in result["levels"])
    print(f"model eye levels {levels} V, sampling delay {result['delay'] * 1e12:.2f} ps")
    print("every figure above but supply_v, bw_transistor_ghz and p1db_transistor_vppd "
          "comes from the model")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
