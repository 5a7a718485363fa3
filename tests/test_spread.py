# -----------------------------------------------------------------------------
# test_spread.py : offset spread and margin over mismatch samples
# -----------------------------------------------------------------------------
import math

import pytest

from blodrive import spread
from blodrive.readers import DataError


def write_samples(folder, corner, ends):
    for number, (high, low) in enumerate(ends, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir()
        (run / "post.log").write_text(f"offset_max_v = {high:.6e}\noffset_min_v = {low:.6e}\n"
                                      f"gain_change_db = 1.0e-02\n")


def test_known_mean_sigma_and_margin(tmp_path):
    write_samples(tmp_path, "tt", [(0.20, -0.50), (0.10, -0.60), (0.15, -0.55)])
    result = spread.margins(spread.corner_logs(tmp_path, "tt"))
    high_mean, high_sigma, high_worst, high_margin = result["high"]
    low_mean, low_sigma, low_worst, low_margin = result["low"]
    assert result["samples"] == 3
    assert high_mean == pytest.approx(0.15)
    assert high_sigma == pytest.approx(0.05)
    assert high_worst == pytest.approx(0.10)
    assert high_margin == pytest.approx(2.0)
    assert low_mean == pytest.approx(-0.55)
    assert low_sigma == pytest.approx(0.05)
    assert low_worst == pytest.approx(-0.50)
    assert low_margin == pytest.approx(3.0)


def test_worst_picked_in_both_orders(tmp_path):
    forward = tmp_path / "forward"
    backward = tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    ends = [(0.30, -0.45), (0.12, -0.62), (0.21, -0.41)]
    write_samples(forward, "slow_hot", ends)
    write_samples(backward, "slow_hot", list(reversed(ends)))
    for folder in (forward, backward):
        result = spread.margins(spread.corner_logs(folder, "slow_hot"))
        assert result["high"][2] == pytest.approx(0.12)
        assert result["low"][2] == pytest.approx(-0.41)


def test_margin_sign_follows_the_limit(tmp_path):
    write_samples(tmp_path, "tt", [(0.00, -0.30), (0.04, -0.34)])
    result = spread.margins(spread.corner_logs(tmp_path, "tt"))
    assert result["high"][3] < 0
    assert result["low"][3] < 0
    assert math.isfinite(result["low"][3])


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, -0.5), (0.1, -0.6)])
    (tmp_path / "tt_sample_2" / "post.log").write_text("offset_max_v = 1.0e-01\n")
    with pytest.raises(DataError, match="offset_min_v is missing"):
        spread.margins(spread.corner_logs(tmp_path, "tt"))


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, -0.5), (0.1, -0.6)])
    (tmp_path / "tt_sample_1" / "post.log").write_text("offset_max_v = 1.0e-01\noffset_min_v = nan\n")
    with pytest.raises(DataError):
        spread.margins(spread.corner_logs(tmp_path, "tt"))


def test_no_samples_fails(tmp_path):
    with pytest.raises(DataError, match="no tt_sample_N"):
        spread.corner_logs(tmp_path, "tt")


def test_single_sample_or_no_mismatch_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.2, -0.5)])
    with pytest.raises(DataError, match="at least two"):
        spread.margins(spread.corner_logs(tmp_path, "tt"))
    other = tmp_path / "same"
    other.mkdir()
    write_samples(other, "tt", [(0.2, -0.5), (0.2, -0.5)])
    with pytest.raises(DataError, match="no mismatch"):
        spread.margins(spread.corner_logs(other, "tt"))


def test_command_line_fails_on_missing_corner(tmp_path, capsys):
    write_samples(tmp_path, "tt", [(0.2, -0.5), (0.1, -0.6)])
    assert spread.main([str(tmp_path), "tt"]) == 0
    assert "margin" in capsys.readouterr().out
    assert spread.main([str(tmp_path), "tt", "fast_cold"]) == 1


def test_sigma_ratio_interval_holds_the_ratio_and_narrows_with_samples():
    wide = [0.0, 0.2, 0.4, 0.2, 0.0, 0.4]
    narrow = [0.0, 0.1, 0.2, 0.1, 0.0, 0.2]
    ratio, low, high = spread.sigma_ratio(wide, narrow)
    assert ratio == pytest.approx(2.0)
    assert low < 2.0 < high
    ratio_more, low_more, high_more = spread.sigma_ratio(wide * 10, narrow * 10)
    assert ratio_more == pytest.approx(2.0, rel=0.01)
    assert high_more - low_more < high - low
    swapped, swapped_low, swapped_high = spread.sigma_ratio(narrow, wide)
    assert swapped == pytest.approx(0.5)
    assert swapped_low == pytest.approx(1 / high)
    assert swapped_high == pytest.approx(1 / low)


def test_compare_needs_both_views(tmp_path, capsys):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_samples(first, "tt", [(0.20, -0.50), (0.10, -0.60), (0.15, -0.55)])
    write_samples(second, "tt", [(0.16, -0.54), (0.14, -0.56), (0.15, -0.55)])
    assert spread.main([str(first), "tt", "--against", str(second)]) == 0
    assert "5.000" in capsys.readouterr().out
    assert spread.main([str(first), "tt", "--against", str(tmp_path / "none")]) == 1
