# -----------------------------------------------------------------------------
# test_readers.py : wrdata and raw readers on ngspice output
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from blodrive.readers import DataError, raw_node, read_key_values, read_raw, read_raw_plots, read_wrdata, vector

CASES = Path(__file__).parent / "cases"
POLE = 1 / (2 * np.pi * 159.1549 * 1e-12)


def edited(tmp_path, source, change):
    text = (CASES / source).read_text()
    path = tmp_path / Path(source).name
    path.write_text(change(text))
    return path


# -----------------------------------------------------------------------------
# wrdata
# -----------------------------------------------------------------------------

def test_wrdata_ac_is_complex():
    scale, freq, data = read_wrdata(CASES / "rc/rc_ac.dat")
    assert scale == "frequency"
    assert sorted(data) == ["v(a)", "v(b)"]
    assert np.iscomplexobj(data["v(b)"])
    assert len(freq) == 101 and freq[0] == 1e6
    np.testing.assert_allclose(data["v(a)"], 1)
    np.testing.assert_allclose(data["v(b)"], 1 / (1 + 1j * freq / POLE), rtol=2e-6, atol=2e-8)


def test_wrdata_tran_is_real():
    scale, time, data = read_wrdata(CASES / "rc/rc_tran.dat")
    assert scale == "time"
    assert not np.iscomplexobj(data["v(b)"])
    assert time[-1] == pytest.approx(2e-9)
    assert np.max(data["v(a)"]) == pytest.approx(0.5, rel=1e-3)


def test_vector_checks_name_and_kind():
    path = CASES / "rc/rc_ac.dat"
    _, _, data = read_wrdata(path)
    assert vector(data, "v(b)", path, True) is data["v(b)"]
    with pytest.raises(DataError, match="'vout' is missing"):
        vector(data, "vout", path)
    with pytest.raises(DataError, match="should be real"):
        vector(data, "v(b)", path, False)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:3000], "cut short"),
    (lambda text: text.replace("1.25892541e+06  9.99998415e-01", "1.25892541e+06", 1), "columns"),
    (lambda text: text.replace("9.99998415e-01", "abc", 1), "'abc' is not a number"),
    (lambda text: text.replace("9.99998415e-01", "nan", 1), "not finite"),
    (lambda text: text.split("\n", 1)[1], "header line is missing"),
    (lambda text: text.split("\n", 1)[0] + "\n", "no data rows"),
    (lambda text: "", "empty"),
])
def test_wrdata_garbled(tmp_path, change, message):
    path = edited(tmp_path, "rc/rc_ac.dat", change)
    with pytest.raises(DataError, match=message):
        read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_wrdata(tmp_path / "sparam.dat")


# -----------------------------------------------------------------------------
# ASCII raw
# -----------------------------------------------------------------------------

def test_raw_complex_ac():
    data = read_raw(CASES / "rc/rc_ac.raw")
    freq = data["frequency"].real
    np.testing.assert_allclose(data["v(b)"], 1 / (1 + 1j * freq / POLE), rtol=1e-6)


def test_raw_transient_nodes():
    plots = read_raw_plots(CASES / "vce/vce_b.raw")
    assert len(plots) == 1 and plots[0]["plotname"] == "Transient Analysis"
    data = plots[0]["vectors"]
    index = int(np.argmin(np.abs(data["time"] - 1e-9)))
    assert data["time"][index] == pytest.approx(1e-9)
    assert data["v(ob)"][index] == pytest.approx(1.3)
    assert raw_node(data, "xdut.x1.net3")[0] == pytest.approx(0.9)
    np.testing.assert_array_equal(raw_node(data, "gnd"), 0)
    assert raw_node(data, "xdut.x1.missing") is None


def test_raw_device_currents():
    data = read_raw(CASES / "vce/headroom.raw")
    assert "i(@q.xdut.x1.xqa1.qnpn13g2[ic])" in data
    assert data["v(xdut.x1.net3)"][0] == pytest.approx(0.9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "cut short|truncated"),
    (lambda text: text[:text.rindex(" 51\t")] + "\n", "stop at point 51"),
    (lambda text: text.replace("No. Points: 52", "No. Points: 60"), "truncated"),
    (lambda text: text.replace("1.300000000000000e+00", "1.3x", 1), "not a number"),
    (lambda text: text.replace("Values:", "Binary:"), "binary"),
    (lambda text: text.replace("Flags: real\n", ""), "'flags' is missing"),
    (lambda text: text.split("\n", 8)[8], "not a raw file header"),
])
def test_raw_garbled(tmp_path, change, message):
    path = edited(tmp_path, "vce/vce_b.raw", change)
    with pytest.raises(DataError, match=message):
        read_raw_plots(path)


def test_key_values(tmp_path):
    path = tmp_path / "pam4.txt"
    path.write_text("period = 3.5e-11\nsymbols = 0 1 2 3\n")
    assert read_key_values(path) == {"period": "3.5e-11", "symbols": "0 1 2 3"}
    path.write_text("period 3.5e-11\n")
    with pytest.raises(DataError, match="expected 'key = value'"):
        read_key_values(path)
