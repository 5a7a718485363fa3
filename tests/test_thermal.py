# -----------------------------------------------------------------------------
# test_thermal.py : self-heating hold, tail fit and doublet delay
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from blodrive import measure, thermal
from blodrive.readers import DataError

EDGE  = 1e-9
FREQ  = np.geomspace(1e6, 40e9, 1501)

# ngspice-like grid: fine around the edge, 50 ps after it
TIME  = np.unique(np.concatenate((np.linspace(0, EDGE, 50), EDGE + np.geomspace(1e-13, 2e-9, 400),
                                  np.arange(EDGE + 2e-9, EDGE + 100e-9, 50e-12))))


def lane_step(sizes, taus, gain=4.5, electrical=10e-12):
    """Step of gain / (1 + s electrical) times the doublet, exactly."""
    x = np.clip(TIME - EDGE, 0, None)
    response = 1 - np.exp(-x / electrical)
    for size, tau in zip(sizes, taus):
        response += size * (1 - (tau * np.exp(-x / tau) - electrical * np.exp(-x / electrical))
                            / (tau - electrical))
    return gain * response


def pole_zero_delay(freq, size, tau):
    """Delay of (1 + size + s tau) / (1 + s tau), a pole at 1/tau and a zero at (1 + size)/tau."""
    omega = 2 * np.pi * np.asarray(freq)
    zero = tau / (1 + size)
    return tau / (1 + (omega * tau) ** 2) - zero / (1 + (omega * zero) ** 2)


# -----------------------------------------------------------------------------
# tail fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("size", [0.048, -0.03])
def test_known_doublet_is_fitted_back(size):
    # The 10 ps electrical pole lifts the tail's amplitude by 10 ps / 6.5 ns.
    tail = thermal.fit_tail(TIME, lane_step([size], [6.5e-9]), EDGE, EDGE + 2e-9)
    assert len(tail.sizes) == 1
    assert tail.sizes[0] == pytest.approx(size, rel=3e-3)
    assert tail.taus[0] == pytest.approx(6.5e-9, rel=1e-3)
    assert tail.instant == pytest.approx(4.5, rel=1e-4)
    assert tail.settled == pytest.approx(4.5 * (1 + size), rel=1e-6)


def test_two_time_constants_are_told_apart():
    tail = thermal.fit_tail(TIME, lane_step([0.03, 0.02], [2e-9, 15e-9]), EDGE, EDGE + 2e-9)
    assert tail.taus == pytest.approx((2e-9, 15e-9), rel=1e-2)
    assert tail.sizes == pytest.approx((0.03, 0.02), rel=1e-2)
    single = thermal.fit_tail(TIME, lane_step([0.05], [6e-9]), EDGE, EDGE + 2e-9)
    assert len(single.sizes) == 1


def test_step_gain_counts_as_sdd21():
    vsrc = np.where(TIME > EDGE, 0.01, 0.0) + 3.1
    vout = -0.19 + 0.5 * lane_step([0.05], [6e-9]) * (vsrc - 3.1)
    gain = thermal.step_gain(TIME, vout, vsrc, EDGE, 10e-12)
    assert gain[-1] == pytest.approx(4.5 * (1 + 0.05 * (1 - np.exp(-99e-9 / 6e-9))), rel=1e-6)
    assert gain[0] == pytest.approx(0, abs=1e-12)


def test_no_tail_fails():
    with pytest.raises(DataError, match="not resolved"):
        thermal.fit_tail(TIME, lane_step([], []) + 1e-6 * np.sin(TIME * 3e9), EDGE, EDGE + 2e-9)


def test_drift_without_settling_fails():
    ramp = lane_step([], []) + 1e7 * np.clip(TIME - EDGE, 0, None)
    with pytest.raises(DataError, match="bound|not converge"):
        thermal.fit_tail(TIME, ramp, EDGE, EDGE + 2e-9, terms=1)


@pytest.mark.parametrize("case", ["flat source", "short", "nan", "backwards"])
def test_garbled_step_fails(case):
    vsrc = np.where(TIME > EDGE, 0.01, 0.0)
    vout = lane_step([0.05], [6e-9]) * vsrc / 2
    time = TIME.copy()
    if case == "flat source":
        vsrc = np.zeros(len(TIME))
    elif case == "short":
        time, vout, vsrc = time[:40], vout[:40], vsrc[:40]
    elif case == "nan":
        vout[500] = np.nan
    else:
        time[100], time[101] = time[101], time[100]
    with pytest.raises(DataError):
        thermal.step_gain(time, vout, vsrc, EDGE, 10e-12)


def test_fit_needs_points_after_the_start():
    with pytest.raises(DataError, match="fewer than 20"):
        thermal.fit_tail(TIME, lane_step([0.05], [6e-9]), EDGE, TIME[-5])


# -----------------------------------------------------------------------------
# doublet and group delay
# -----------------------------------------------------------------------------

def test_doublet_delay_of_a_known_pole():
    # 1 - 1 / (1 + s tau) = s tau / (1 + s tau), whose delay is the pole's alone
    tau = 1 / (2 * np.pi * 2e9)
    expected = tau / (1 + (FREQ / 2e9) ** 2)
    np.testing.assert_allclose(thermal.doublet_delay(FREQ, (-1.0,), (tau,)), expected, rtol=1e-9)


def test_doublet_delay_by_hand_at_the_band_edge():
    # 6.5 ns pole, zero 5 % above it: -16.2 ps at 0.1 GHz, +310 ps at DC
    assert thermal.doublet_delay(0.1e9, (0.05,), (6.5e-9,)) * 1e12 == pytest.approx(-16.2, abs=0.1)
    assert thermal.doublet_delay(1.0, (0.05,), (6.5e-9,)) * 1e12 == pytest.approx(309.5, abs=0.1)
    np.testing.assert_allclose(thermal.doublet_delay(FREQ, (0.05,), (6.5e-9,)),
                               pole_zero_delay(FREQ, 0.05, 6.5e-9), rtol=1e-9, atol=1e-18)


def test_doublet_delay_matches_the_numeric_one():
    sizes, taus = (0.03, -0.01), (3e-9, 12e-9)
    numeric = measure.group_delay(FREQ, thermal.doublet(FREQ, sizes, taus))
    exact = thermal.doublet_delay(FREQ, sizes, taus)
    np.testing.assert_allclose(numeric, exact, rtol=2e-3, atol=1e-3 * np.abs(exact).max())


def test_doublet_spreads_a_flat_delay():
    flat = np.exp(-2j * np.pi * FREQ * 80e-12)
    response = flat * thermal.doublet(FREQ, (0.05,), (6.5e-9,))
    delay = pole_zero_delay(np.array([0.1e9, 18e9]), 0.05, 6.5e-9)
    assert measure.gd_dev_ps(FREQ, response) == pytest.approx(0.5 * abs(delay[0] - delay[1]) * 1e12, rel=1e-3)


def test_doublet_of_the_fit_reproduces_the_step():
    tail = thermal.fit_tail(TIME, lane_step([0.048], [6.5e-9]), EDGE, EDGE + 2e-9)
    late = TIME > EDGE + 2e-9
    x = TIME[late] - EDGE
    model = tail.instant * (1 + sum(size * (1 - np.exp(-x / tau)) for size, tau in zip(tail.sizes, tail.taus)))
    np.testing.assert_allclose(model, lane_step([0.048], [6.5e-9])[late], rtol=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_keeps_sign_in_either_order(order):
    freq = np.geomspace(1e9, 20e9, 9)
    first = np.array([0.0, 0.3, 0.0, 0.0, -0.5, 0.0, 0.0, 0.0, 0.0]) * order
    difference, where = thermal.largest_difference(freq, first, freq, np.zeros(9), 1e9, 18e9)
    assert difference == pytest.approx(-0.5 * order)
    assert where == pytest.approx(freq[4])
    difference, _ = thermal.largest_difference(freq, np.zeros(9), freq, first, 1e9, 18e9)
    assert difference == pytest.approx(0.5 * order)


def test_largest_difference_needs_the_band():
    freq = np.geomspace(2e9, 20e9, 9)
    with pytest.raises(DataError, match="does not cover"):
        thermal.largest_difference(freq, np.zeros(9), freq, np.zeros(9), 1e9, 18e9)


# -----------------------------------------------------------------------------
# self-heating hold
# -----------------------------------------------------------------------------

NETLIST = """* cells
.subckt pair VCC VSS INP INN OUTP OUTN
XQ1 OUTN INP TAIL VSS npn13G2 Nx=2
XQ2 OUTP INN TAIL VSS npn13G2
+ Nx=2 dtemp=0
XQD VSS VSS VSS VSS npn13G2 Nx=2
XR1 TAIL VSS VSS rppd w=1u l=1u
.ends pair
"""

TOP = """hold test
.include cells.spice
XDUT vcc 0 inp inn outp outn pair
.end
"""


def write_case(tmp_path, top=TOP):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "top.sp").write_text(top)
    return thermal.npn_instances(tmp_path / "top.sp", tmp_path)


def test_every_device_is_found_with_its_cell(tmp_path):
    devices = write_case(tmp_path)
    assert [(device.path, device.cell, device.name) for device in devices] == [
        ("xdut.xq1", "pair", "xq1"), ("xdut.xq2", "pair", "xq2"), ("xdut.xqd", "pair", "xqd")]
    assert devices[0].base == "inp" and devices[1].collector == "outp"


def test_hold_writes_each_rise(tmp_path):
    devices = write_case(tmp_path)
    rises = {"xdut.xq1": 6.25, "xdut.xq2": 4.5, "xdut.xqd": 0.0}
    text = thermal.hold_self_heating(NETLIST, devices, rises)
    lines = text.lower().splitlines()
    assert "xq1 outn inp tail vss npn13g2 nx=2 selft=0 dtemp=6.25" in lines
    assert "xq2 outp inn tail vss npn13g2 nx=2 selft=0 dtemp=4.5" in lines
    assert "xqd vss vss vss vss npn13g2 nx=2 selft=0 dtemp=0" in lines
    assert "xr1 tail vss vss rppd w=1u l=1u" in lines
    assert sum("dtemp" in line for line in lines) == 3


def test_hold_of_one_group_leaves_the_rest(tmp_path):
    devices = write_case(tmp_path)
    rises = {"xdut.xq1": 6.25, "xdut.xq2": 4.5, "xdut.xqd": 0.0}
    with pytest.raises(DataError, match="partial hold"):
        thermal.hold_self_heating(NETLIST, devices, rises, held={"xdut.xq2"})
    text = thermal.hold_self_heating(NETLIST, devices, rises, held={"xdut.xq2"}, selft=1e-6).lower()
    assert "xq2 outp inn tail vss npn13g2 nx=2 selft=1e-06 dtemp=4.5" in text.splitlines()
    assert text.count("selft") == 1


def test_two_instances_at_different_temperatures_fail(tmp_path):
    top = TOP.replace("XDUT vcc", "XTWO vcc 0 inp inn outp2 outn2 pair\nXDUT vcc")
    devices = write_case(tmp_path, top)
    rises = {device.path: 5.0 for device in devices}
    rises["xtwo.xq1"] = 7.0
    with pytest.raises(DataError, match="different temperatures"):
        thermal.hold_self_heating(NETLIST, devices, rises)
    rises["xtwo.xq1"] = 5.0
    assert thermal.hold_self_heating(NETLIST, devices, rises).count("selft=0") == 3


def test_device_outside_the_netlist_fails(tmp_path):
    devices = write_case(tmp_path)
    rises = {device.path: 1.0 for device in devices}
    with pytest.raises(DataError, match="not in the netlist"):
        thermal.hold_self_heating(NETLIST.replace("XQ1 ", "XQ9 "), devices, rises)


def test_missing_thermal_node_fails(tmp_path):
    devices = write_case(tmp_path)
    vectors = {"v(xdut.xq1.t)": np.array([6.0]), "v(xdut.xq2.t)": np.array([4.0])}
    with pytest.raises(DataError, match="xdut.xqd"):
        thermal.temperature_rises(vectors, devices, "op.raw")
    vectors["v(xdut.xqd.t)"] = np.array([np.nan])
    with pytest.raises(DataError, match="not finite"):
        thermal.temperature_rises(vectors, devices, "op.raw")
    vectors["v(xdut.xqd.t)"] = np.array([0.0])
    assert thermal.temperature_rises(vectors, devices, "op.raw")["xdut.xq1"] == 6.0
