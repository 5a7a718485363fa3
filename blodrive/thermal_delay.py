# -----------------------------------------------------------------------------
# thermal_delay.py : group delay with the thermal tail read in time
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from blodrive import measure, thermal
from blodrive.readers import DataError, read_raw, read_text, read_wrdata, vector
from model.bench import BenchError, environment, run_set

ROOT     = Path(__file__).resolve().parent.parent
DECKS    = ROOT / "benches" / "thermal_delay"

# The lane without spice/core.spice, because ngspice keeps the first
# definition of a subcircuit and the core must come from the netlist.
LANE     = [ROOT / "spice" / "lane.spice", ROOT / "spice" / "coil.spice", ROOT / "benches" / "fixture.spice"]

# step.sp: edge, its length, and the electrical settling left out of the fit
EDGE     = 1e-9
RISE     = 10e-12
SETTLE   = 2e-9

# group delay band, and the band where the full .ac is right
BAND     = (0.1e9, 18e9)
CHECKED  = (1e9, 18e9)

# Held and self-heating operating points agree to 1 uV at 27 C. Away from
# 27 C ngspice's VBIC self-heating runs a device about 0.7 % of its rise
# hotter or cooler than dtemp does, which moves nodes by up to 2 mV at the
# locked corners, so the bound is 5 mV.
OP_TOLERANCE     = 5e-3

# The step's record before its edge sits within this of the operating point,
# about 1 % of its thermal tail, or the transient did not start from it.
REST_TOLERANCE   = 10e-6


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def run(folder, name, includes, vdd, corner):
    return run_set(folder, (name,), f"blodrive lane at {corner}, thermal delay", includes, vdd, DECKS)


def node_voltages(path):
    vectors = read_raw(path)
    return {name: float(np.real(values[0])) for name, values in vectors.items()
            if name.startswith("v(") and not name.endswith(".t)")}


def operating_point_error(reference, other, path):
    """Largest node voltage difference between two operating points."""
    common = set(reference) & set(other)
    if len(common) < len(reference) // 2:
        raise DataError(f"{path}: shares only {len(common)} of {len(reference)} nodes with the first operating point")
    worst = max(common, key=lambda name: abs(reference[name] - other[name]))
    return abs(reference[worst] - other[worst]), worst


def sweep(path):
    _, freq, data = read_wrdata(path)
    return freq, measure.sdd21(vector(data, "vout", path, True), vector(data, "vsrc", path, True))


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def main():
    header, netlist, vdd, out, corner = environment()
    out.mkdir(parents=True, exist_ok=True)
    includes = [header, netlist, *LANE]

    # operating point and temperature rises
    supply = run(out, "op", includes, vdd, corner)
    print(f"supply_v = {supply:.4f}")
    devices = thermal.npn_instances(out / "op.sp", out)
    rises = thermal.temperature_rises(read_raw(out / "op.raw"), devices, out / "op.raw")
    hottest = max(rises, key=rises.get)
    print(f"rise_max_k = {rises[hottest]:.3f}")
    print(f"{len(devices)} npn13G2, hottest {hottest} at {rises[hottest]:.2f} K above ambient")

    # isothermal .ac at each device's own temperature
    held = out / "held_netlist.spice"
    held.write_text(thermal.hold_self_heating(read_text(netlist), devices, rises))
    run(out, "held", [header, held, *LANE], vdd, corner)
    error, node = operating_point_error(node_voltages(out / "op.raw"), node_voltages(out / "held_op.raw"),
                                        out / "held_op.raw")
    print(f"held_op_error_mv = {error * 1e3:.4f}")
    if error > OP_TOLERANCE:
        raise BenchError(f"held operating point is {error * 1e3:.2f} mV off at {node}, "
                         f"so the held .ac is not at the lane's temperatures")

    # full .ac above the doublet, and the step
    run(out, "ac", includes, vdd, corner)
    run(out, "step", includes, vdd, corner)

    # thermal tail of the step
    path = out / "step.dat"
    _, time, data = read_wrdata(path)
    vout, vsrc = vector(data, "vout", path, False), vector(data, "vsrc", path, False)
    at_rest = read_raw(out / "op.raw")
    offset = float(np.real(at_rest["v(outp)"][0] - at_rest["v(outn)"][0]))
    drift = abs(float(np.mean(vout[time < EDGE])) - offset)
    if drift > REST_TOLERANCE:
        raise BenchError(f"{path}: output before the edge is {drift * 1e6:.1f} uV from the operating point")
    gain = thermal.step_gain(time, vout, vsrc, EDGE, RISE)
    tail = thermal.fit_tail(time, gain, EDGE, EDGE + SETTLE)
    print(f"tail_pct = {100 * tail.size:.4f}")
    for number, (size, tau) in enumerate(zip(tail.sizes, tail.taus), start=1):
        print(f"tail{number}_pct = {100 * size:.4f}")
        print(f"tail{number}_tau_ns = {tau * 1e9:.4f}")
    print(f"step gain {tail.instant:.5f} at the edge, {tail.settled:.5f} settled, "
          f"fit residual {tail.residual:.2e}")

    # held response times the doublet
    freq, held_response = sweep(out / "held.dat")
    response = held_response * thermal.doublet(freq, tail.sizes, tail.taus)
    print(f"gd_dev_ps = {measure.gd_dev_ps(freq, response, *BAND):.4f}")
    print(f"gd_dev_held_ps = {measure.gd_dev_ps(freq, held_response, *BAND):.4f}")
    doublet_at_band = thermal.doublet_delay(BAND[0], tail.sizes, tail.taus)
    print(f"gd_doublet_low_ps = {float(doublet_at_band) * 1e12:.4f}")

    # agreement with the full .ac above 1 GHz and with the step's own gain
    freq_full, full_response = sweep(out / "ac.dat")
    difference, where = thermal.largest_difference(
        freq, measure.group_delay(freq, response), freq_full, measure.group_delay(freq_full, full_response),
        *CHECKED)
    print(f"gd_vs_ac_ps = {abs(difference) * 1e12:.4f}")
    # the full .ac carries the doublet with its sign flipped
    expected = 2 * float(thermal.doublet_delay(where, tail.sizes, tail.taus))
    print(f"largest group delay difference from the full .ac {difference * 1e12:+.4f} ps at "
          f"{where / 1e9:.3f} GHz, of which {expected * 1e12:+.4f} ps is the .ac's inverted doublet")
    settled = float(np.mean(gain[time > time[-1] - 10e-9]))
    low = abs(held_response[0]) * (1 + tail.size)
    print(f"lf_gain_error_pct = {100 * abs(low - settled) / settled:.4f}")
    print(f"low-frequency gain {low:.5f} from the held .ac at {freq[0] / 1e6:.3g} MHz times the doublet at DC, "
          f"{settled:.5f} from the step's last 10 ns")
    print("every figure above comes from the lane's transistors with the netlist given "
          "(the extracted core where it is drawn); no .ac with self-heating is read below 0.5 GHz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError) as error:
        print(f"thermal_delay: {error}", file=sys.stderr)
        sys.exit(1)
