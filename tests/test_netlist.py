# -----------------------------------------------------------------------------
# test_netlist.py : npn13G2 flattening, vce, powerup and headroom posts
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from blodrive import post
from blodrive.netlist import transistors
from blodrive.readers import DataError, read_raw

CASES = Path(__file__).parent / "cases" / "vce"


@pytest.fixture
def folder(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def edit_deck(folder, old, new):
    text = (folder / "run.sp").read_text()
    assert old in text
    (folder / "run.sp").write_text(text.replace(old, new))


# The case's nets stand in for the lane's, so every device is in a group.
@pytest.fixture
def signal_groups(monkeypatch):
    monkeypatch.setattr(post, "SIGNAL_GROUPS", {
        "followers":   ("base",      ("ina",)),
        "pair":        ("base",      ("inb",)),
        "cascodes":    ("collector", ("oa", "ob")),
        "offset pair": ("base",      ("vbn",)),
    })
    monkeypatch.setattr(post, "SIGNAL_COLLECTORS", {})


# -----------------------------------------------------------------------------
# flattening
# -----------------------------------------------------------------------------

def test_nodes_follow_ngspice_names():
    found = {device.path: device for device in transistors(CASES / "run.sp")}
    assert sorted(found) == ["xdut.x1.xqa1", "xdut.x1.xqa2", "xdut.x1.xqtail1", "xdut.x1.xqtail2", "xq9"]
    pair = found["xdut.x1.xqa1"]
    assert (pair.collector, pair.base, pair.emitter, pair.nx) == ("oa", "ina", "xdut.x1.net3", 10)
    tail = found["xdut.x1.xqtail2"]
    assert (tail.collector, tail.base, tail.emitter, tail.nx) == ("xdut.x1.net3", "xdut.x1.vbn", "0", 5)
    top = found["xq9"]
    assert (top.collector, top.base, top.emitter, top.nx) == ("vdd", "ina", "em", 2)


def test_kit_lines_are_skipped(folder):
    edit_deck(folder, ".include cells.spice",
              ".lib /missing/kit/cornerHBT.lib hbt_typ\n.include /missing/kit/sg13g2_hbt_mod.lib\n"
              ".include cells.spice")
    assert len(transistors(folder / "run.sp", folder)) == 5


def test_continuation_and_comments(folder):
    edit_deck(folder, "XQ9     VDD  ina  EM   0    NPN13G2 Nx=2",
              "* top-level device\nXQ9     VDD  ina\n+ EM   0    NPN13G2 ; trailing note\n+ Nx=3 $ more")
    top = [device for device in transistors(folder / "run.sp", folder) if device.path == "xq9"][0]
    assert (top.emitter, top.nx) == ("em", 3)


def test_shorted_dummy_is_skipped(folder):
    edit_deck(folder, "XQ9     VDD  ina  EM   0    NPN13G2 Nx=2",
              "XQ9     VDD  ina  EM   0    NPN13G2 Nx=2\nXQD     0    0    0    0    NPN13G2 Nx=3\n"
              "XQE     em   em   ina  0    NPN13G2 Nx=3")
    paths = {device.path for device in transistors(folder / "run.sp", folder)}
    assert "xqd" not in paths
    assert "xqe" in paths


def test_no_npn_is_an_error(tmp_path):
    (tmp_path / "run.sp").write_text("plain deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(DataError, match="no npn13G2"):
        transistors(tmp_path / "run.sp")


def test_wrong_node_count(tmp_path):
    (tmp_path / "run.sp").write_text("short npn\nxq1 c b e npn13g2\n.end\n")
    with pytest.raises(DataError, match="c b e s"):
        transistors(tmp_path / "run.sp")


# -----------------------------------------------------------------------------
# vce
# -----------------------------------------------------------------------------

def test_vce_over_files_devices_and_time(folder, signal_groups):
    lines = post.run("vce", folder)
    values = figures(lines)
    assert values["vce_max_v"] == pytest.approx(2.05, abs=1e-9)
    assert values["vce_min_v"] == pytest.approx(0.4, abs=1e-9)
    assert values["vce_min_signal_v"] == pytest.approx(0.4, abs=1e-9)
    assert "xq9, vce_a.raw" in lines[3]
    assert "xdut.x1.xqa2, vce_b.raw at 1e-09 s" in lines[4]
    assert all(" = " not in line for line in lines[3:])


def test_vce_with_files_swapped(folder, signal_groups):
    (folder / "vce_a.raw").rename(folder / "vce_c.raw")
    (folder / "vce_b.raw").rename(folder / "vce_a.raw")
    lines = post.run("vce", folder)
    assert figures(lines) == {"vce_max_v": pytest.approx(2.05), "vce_min_v": pytest.approx(0.4),
                              "vce_min_signal_v": pytest.approx(0.4)}
    assert "xq9, vce_c.raw" in lines[3] and "vce_a.raw at 1e-09 s" in lines[4]


def test_vce_with_devices_reordered(folder, signal_groups):
    text = (folder / "run.sp").read_text()
    device = "XQ9     VDD  ina  EM   0    NPN13G2 Nx=2\n"
    text = text.replace(device, "").replace("V1      vdd", device + "V1      vdd")
    (folder / "run.sp").write_text(text)
    assert [device.path for device in transistors(folder / "run.sp")][0] == "xq9"
    assert figures(post.run("vce", folder)) == {"vce_max_v": pytest.approx(2.05), "vce_min_v": pytest.approx(0.4),
                                                "vce_min_signal_v": pytest.approx(0.4)}


def test_vce_missing_node_vector(folder):
    edit_deck(folder, "EM   0    NPN13G2", "EM2  0    NPN13G2")
    with pytest.raises(DataError, match="node 'em2' of xq9"):
        post.run("vce", folder)


def test_vce_truncated_raw(folder):
    text = (folder / "vce_b.raw").read_text()
    (folder / "vce_b.raw").write_text(text[:len(text) * 2 // 3])
    with pytest.raises(DataError, match="vce_b.raw"):
        post.run("vce", folder)


def test_vce_needs_raw_files(folder):
    for path in folder.glob("vce_*.raw"):
        path.unlink()
    with pytest.raises(DataError, match="no vce_"):
        post.run("vce", folder)


# -----------------------------------------------------------------------------
# powerup
# -----------------------------------------------------------------------------

def powerup_files(folder, iref, noiref):
    (folder / iref).rename(folder / "powerup_iref.raw")
    (folder / noiref).rename(folder / "powerup_noiref.raw")


@pytest.mark.parametrize("iref, noiref", [("vce_a.raw", "vce_b.raw"), ("vce_b.raw", "vce_a.raw")])
def test_powerup_highest_over_both_cases(folder, iref, noiref):
    powerup_files(folder, iref, noiref)
    lines = post.run("powerup", folder)
    assert figures(lines) == {"vce_max_ramp_v": pytest.approx(2.05, abs=1e-9),
                              "open_base_count": 0, "noiref_open_base_count": 0}
    source = "powerup_iref.raw" if iref == "vce_a.raw" else "powerup_noiref.raw"
    assert f"xq9, {source}" in lines[1]
    assert lines[6].startswith("group over 1.6 V")
    assert [line.split()[:3] for line in lines[7:]] == [["xq", "1", "2.0500"]]


def test_powerup_truncated_raw(folder):
    powerup_files(folder, "vce_a.raw", "vce_b.raw")
    text = (folder / "powerup_noiref.raw").read_text()
    (folder / "powerup_noiref.raw").write_text(text[:len(text) // 2])
    with pytest.raises(DataError, match="powerup_noiref.raw"):
        post.run("powerup", folder)


def test_powerup_needs_both_cases(folder):
    (folder / "vce_a.raw").rename(folder / "powerup_iref.raw")
    with pytest.raises(DataError, match="powerup_noiref.raw: file not found"):
        post.run("powerup", folder)


# -----------------------------------------------------------------------------
# headroom
# -----------------------------------------------------------------------------

def table(lines):
    assert lines[-1].startswith("ratio:")
    return {line.split()[0]: line.split()[1:] for line in lines[2:-1]}


def group_table(folder):
    return post.headroom_table(*post.headroom_operating_point(folder))


def test_headroom_groups(folder):
    lines = group_table(folder)
    assert all(" = " not in line for line in lines)
    rows = table(lines)
    assert sorted(rows) == ["xdut.x1.xqa", "xdut.x1.xqtail", "xq"]
    assert rows["xdut.x1.xqa"][:5] == ["2", "20", "1.100", "1.400", "0.775"]
    assert rows["xdut.x1.xqtail"][:5] == ["2", "10", "0.900", "0.900", "0.860"]
    assert rows["xq"][:5] == ["1", "2", "2.050", "2.050", "0.750"]
    data = read_raw(CASES / "headroom.raw")
    pair = sum(data[f"i(@q.xdut.x1.xqa{index}.qnpn13g2[ic])"][0] for index in (1, 2))
    assert float(rows["xdut.x1.xqa"][5]) == pytest.approx(pair * 1e3, abs=1e-3)
    assert float(rows["xq"][5]) == pytest.approx(data["i(@q.xq9.qnpn13g2[ic])"][0] * 1e3, abs=1e-3)


def test_headroom_mirror_ratio(folder):
    rows = table(group_table(folder))
    data = read_raw(CASES / "headroom.raw")
    tail = sum(data[f"i(@q.xdut.x1.xqtail{index}.qnpn13g2[ic])"][0] for index in (1, 2))
    assert float(rows["xdut.x1.xqtail"][6]) == pytest.approx(tail / 10 / 0.5e-3, abs=1e-3)
    assert rows["xdut.x1.xqa"][6] == "-"
    assert rows["xq"][6] == "-"


def test_headroom_own_density(folder, monkeypatch):
    monkeypatch.setitem(post.SOURCE_DENSITY, "xqtail", 0.25e-3)
    rows = table(group_table(folder))
    data = read_raw(CASES / "headroom.raw")
    tail = sum(data[f"i(@q.xdut.x1.xqtail{index}.qnpn13g2[ic])"][0] for index in (1, 2))
    assert float(rows["xdut.x1.xqtail"][6]) == pytest.approx(tail / 10 / 0.25e-3, abs=1e-3)


def test_headroom_without_currents(folder):
    (folder / "headroom_v.raw").replace(folder / "headroom.raw")
    rows = table(group_table(folder))
    assert {row[5] for row in rows.values()} == {"n/a"}
    assert rows["xdut.x1.xqa"][2:4] == ["1.100", "1.400"]


def test_headroom_missing_file(folder):
    (folder / "headroom.raw").unlink()
    with pytest.raises(DataError, match="headroom.raw: file not found"):
        post.run("headroom", folder)
