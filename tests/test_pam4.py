# -----------------------------------------------------------------------------
# test_pam4.py : PAM-4 patterns and PWL source
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from blodrive import pam4
from blodrive.pam4 import PRBS13_SEED, de_bruijn, main, prbs13, prbs13q


def test_de_bruijn_holds_every_triple_once():
    sequence = de_bruijn(4, 3)
    assert len(sequence) == 64
    triples = {tuple((sequence + sequence[:2])[index:index + 3]) for index in range(64)}
    assert len(triples) == 64
    assert sequence[:12] == [0, 0, 0, 1, 0, 0, 2, 0, 0, 3, 0, 1]
    assert sequence[-4:] == [2, 3, 3, 3]


def test_de_bruijn_small_case():
    assert de_bruijn(2, 3) == [0, 0, 0, 1, 0, 1, 1, 1]


def read_pwl(text):
    first, *rest = text.strip().splitlines()
    assert first == "VIN inp 0 PWL("
    assert rest[-1].endswith(" )")
    numbers = [float(word) for line in rest for word in line.lstrip("+").replace(")", "").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pwl_levels_at_mid_symbol(capsys):
    period, settle, delay = 35.714e-12, 5, 20e-12
    main(["pwl", "VIN", "inp", "0", "--period", str(period), "--low", "2.9", "--high", "3.2",
          "--edge", "8e-12", "--settle", str(settle), "--delay", str(delay)])
    time, volts = read_pwl(capsys.readouterr().out)
    assert np.all(np.diff(time) > 0)
    sent = de_bruijn()[-settle:] + de_bruijn()
    middles = delay + (np.arange(len(sent)) + 0.6) * period
    np.testing.assert_allclose(np.interp(middles, time, volts), 2.9 + 0.1 * np.array(sent), atol=1e-9)


def test_info_matches_the_source(capsys):
    main(["info", "--period", "40e-12", "--settle", "6", "--delay", "1e-10", "--repeat", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert float(lines[0].split("=")[1]) == pytest.approx(40e-12)
    assert float(lines[1].split("=")[1]) == pytest.approx(1e-10 + 6 * 40e-12)
    assert [int(word) for word in lines[2].split("=")[1].split()] == de_bruijn() * 2


def test_edge_must_fit_the_period():
    with pytest.raises(SystemExit):
        main(["pwl", "VIN", "inp", "0", "--period", "1e-11", "--low", "0", "--high", "1", "--edge", "2e-11"])


def test_prbs13_period_and_seed():
    bits = prbs13(2 * 8191 + 13)
    assert bits[:13] == [1] * 13
    assert bits[8191:8191 + 13] == bits[:13]
    assert sum(bits[:8191]) == 4096
    assert all(bits[index + 8191] == bits[index] for index in range(8191 + 13))


def test_prbs13_recurrence():
    bits = prbs13(100, seed=0x0001)
    assert bits[:13] == [0] * 12 + [1]
    for n in range(13, 100):
        assert bits[n] == bits[n - 1] ^ bits[n - 2] ^ bits[n - 12] ^ bits[n - 13]


def test_prbs13q_levels_and_gray_code():
    symbols = prbs13q()
    assert len(symbols) == 8191
    assert [symbols.count(level) for level in range(4)] == [2047, 2048, 2048, 2048]
    bits = prbs13(4)
    assert symbols[0] == {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}[(bits[0], bits[1])]


def test_prbs13_rejects_a_zero_seed():
    with pytest.raises(ValueError):
        prbs13(20, seed=0)
    assert PRBS13_SEED == 0x1FFF


def test_prbs_record_and_its_settling_head():
    cycle = pam4.prbs13q()
    head, counted = pam4.pattern(3, 1, prbs=512)
    assert counted == cycle[:512]
    assert head == cycle[-3:]
    with pytest.raises(ValueError):
        pam4.pattern(0, 1, prbs=8192)


def test_idle_pwl_starts_at_the_middle_level(capsys):
    assert pam4.main(["pwl", "VPAT", "pattern", "0", "--low", "-0.5", "--high", "0.5", "--edge", "10e-12",
                      "--idle", "--tran", "4", "--period", "35e-12", "--prbs", "8", "--delay", "35e-12"]) == 0
    text = capsys.readouterr().out
    assert "+ 0.000000e+00 0.000000e+00  3.500000e-11 0.000000e+00" in text
    assert text.rstrip().endswith(".tran 0.5p 4.550000e-10 0 1p")
