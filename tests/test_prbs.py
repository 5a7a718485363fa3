# -----------------------------------------------------------------------------
# test_prbs.py : post step of the transistor PRBS13Q record
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from blodrive import post
from blodrive.pam4 import prbs13q
from blodrive.readers import DataError

PERIOD  = 35.714e-12
SETTLE  = 16
LATENCY = 50e-12
EDGE    = 8e-12
EVEN    = np.array([-0.3, -0.1, 0.1, 0.3])


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def sent_symbols(count):
    cycle = prbs13q()
    return cycle[-SETTLE:] + cycle[:count] + cycle[count:count + 8]


def write_record(folder, levels, isi=0.0, count=512):
    """Record as the bench writes it: each symbol plus isi times the one before."""
    sent = sent_symbols(count)
    values = [levels[now] + isi * levels[before] for before, now in zip(sent[:1] + sent[:-1], sent)]
    corners_t, corners_v = [0.0], [values[0]]
    for index in range(1, len(sent)):
        corners_t += [LATENCY + index * PERIOD, LATENCY + index * PERIOD + EDGE]
        corners_v += [values[index - 1], values[index]]
    time = np.arange(0, (len(sent) + 2) * PERIOD, 1e-12)
    vout = np.interp(time, corners_t, corners_v)
    lines = [f" {'time':<16}{'vout':<16}"] + [f" {t: .8e}  {v: .8e} " for t, v in zip(time, vout)]
    (folder / "prbs.dat").write_text("\n".join(lines) + "\n")
    (folder / "prbs.txt").write_text(f"period = {PERIOD}\nstart = {SETTLE * PERIOD}\n"
                                     f"symbols = {' '.join(str(symbol) for symbol in sent[SETTLE:SETTLE + count])}\n")
    (folder / "prbs_drive.txt").write_text("gain_db = 13.0854\ndrive_v = 0.177345\n")


def flat_eye(levels, isi, count=512):
    """Eye ratio and level means of write_record, sampled on the flat tops."""
    sent = sent_symbols(count)
    samples = np.array([levels[now] + isi * levels[before] for before, now in zip(sent[:1] + sent[:-1], sent)])
    counted, symbols = samples[SETTLE:SETTLE + count], np.array(sent[SETTLE:SETTLE + count])
    groups = [counted[symbols == level] for level in range(4)]
    heights = [groups[level + 1].min() - groups[level].max() for level in range(3)]
    means = [group.mean() for group in groups]
    return min(heights) / ((means[3] - means[0]) / 3), means


# -----------------------------------------------------------------------------
# figures
# -----------------------------------------------------------------------------

def test_prbs_clean_levels(tmp_path):
    write_record(tmp_path, EVEN)
    lines = post.run("prbs", tmp_path)
    assert figures(lines) == {"rlm": pytest.approx(1.0, abs=1e-6), "eye_ratio": pytest.approx(1.0, abs=1e-6)}
    notes = [line for line in lines if " = " not in line]
    assert notes[0].startswith("512 symbols, levels -0.3000 -0.1000 0.1000 0.3000 V, outer span 0.6000 V")
    assert notes[1] == "drive 0.1773 Vpp of EMF on each side, from Sdd21 of 13.085 dB at 1 GHz"


def test_prbs_eye_with_isi(tmp_path):
    write_record(tmp_path, EVEN, isi=0.1)
    ratio, means = flat_eye(EVEN, 0.1)
    middle = (means[0] + means[3]) / 2
    es1 = (means[1] - middle) / (means[0] - middle)
    es2 = (means[2] - middle) / (means[3] - middle)
    values = figures(post.run("prbs", tmp_path))
    assert values["eye_ratio"] == pytest.approx(ratio, abs=1e-6)
    assert values["rlm"] == pytest.approx(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2), abs=1e-6)
    assert 0.65 < values["eye_ratio"] < 0.75


def test_prbs_level_mismatch(tmp_path):
    # ES1 = 0.4 and ES2 = 1/3, so RLM = 2 - 3 ES1 = 0.8; the smallest eye is 0.18 V of 0.2 V
    write_record(tmp_path, np.array([-0.3, -0.12, 0.1, 0.3]))
    values = figures(post.run("prbs", tmp_path))
    assert values["rlm"] == pytest.approx(0.8, abs=1e-6)
    assert values["eye_ratio"] == pytest.approx(0.9, abs=1e-6)


# -----------------------------------------------------------------------------
# missing and garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["prbs.dat", "prbs.txt", "prbs_drive.txt"])
def test_prbs_missing_file(tmp_path, name):
    write_record(tmp_path, EVEN)
    (tmp_path / name).unlink()
    with pytest.raises(DataError, match=f"{name}: file not found"):
        post.run("prbs", tmp_path)


def replace(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("name, old, new, message", [
    ("prbs.dat", "e-01", "e-O1", "is not a number"),
    ("prbs.dat", "vout", "vin", "'vout' is missing"),
    ("prbs.txt", "start", "begin", "expected the keys period, start, symbols"),
    ("prbs.txt", "symbols = 2", "symbols = x", "a value cannot be read"),
    ("prbs_drive.txt", "drive_v = 0.177345", "drive_v = nan", "not finite"),
    ("prbs_drive.txt", "drive_v = 0.177345", "drive_v = -0.1", "not positive"),
    ("prbs_drive.txt", "gain_db = 13.0854\n", "", "expected the keys drive_v, gain_db"),
])
def test_prbs_garbled_input(tmp_path, name, old, new, message):
    write_record(tmp_path, EVEN)
    replace(tmp_path / name, old, new)
    with pytest.raises(DataError, match=message):
        post.run("prbs", tmp_path)


def test_prbs_truncated_record(tmp_path):
    write_record(tmp_path, EVEN)
    text = (tmp_path / "prbs.dat").read_text()
    (tmp_path / "prbs.dat").write_text(text[:-20])
    with pytest.raises(DataError, match="cut short"):
        post.run("prbs", tmp_path)


def test_prbs_record_ends_early(tmp_path):
    write_record(tmp_path, EVEN)
    lines = (tmp_path / "prbs.dat").read_text().splitlines()
    (tmp_path / "prbs.dat").write_text("\n".join(lines[:-400]) + "\n")
    with pytest.raises(DataError, match="fall outside the data"):
        post.run("prbs", tmp_path)


def test_prbs_too_few_symbols(tmp_path):
    write_record(tmp_path, EVEN, count=511)
    with pytest.raises(DataError, match="511 symbols, the record needs at least 512"):
        post.run("prbs", tmp_path)


def test_prbs_command_line_fails(tmp_path, capsys):
    write_record(tmp_path, EVEN)
    (tmp_path / "prbs.dat").unlink()
    assert post.main(["prbs", str(tmp_path)]) == 1
    assert "blodrive.post prbs: error" in capsys.readouterr().err
