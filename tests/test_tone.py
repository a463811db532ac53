import numpy as np
import pytest

from venla.iip3 import ExtractionError
from venla.tone import gain_db, main

F = 2.44e9


def record(amplitude, periods=20, points=64, offset=0.0):
    t = np.arange(periods * points + 1) / (F * points)
    return t, offset + amplitude * np.sin(2 * np.pi * F * t + 0.3)


def test_known_gain():
    # 0.1 V peak into 50 ohm is 0.1 mW, -10 dBm
    t, v = record(0.1, offset=0.4)
    assert gain_db(t, v, F, pin_dbm=-35, periods=10) == pytest.approx(25.0, abs=0.01)


def test_factor_two_in_amplitude_is_six_db():
    t, v = record(0.1)
    t, v2 = record(0.2)
    assert gain_db(t, v2, F, -35, 10) - gain_db(t, v, F, -35, 10) == pytest.approx(6.0206, abs=0.01)


def test_wrong_frequency_is_refused():
    t, v = record(0.1)
    with pytest.raises(ExtractionError):
        gain_db(t, v, 2 * F, -35, 10)


def test_short_record_is_refused():
    t, v = record(0.1, periods=5)
    with pytest.raises(ExtractionError):
        gain_db(t, v, F, -35, 10)


def test_nan_and_length_mismatch_are_refused():
    t, v = record(0.1)
    v[100] = np.nan
    with pytest.raises(ExtractionError):
        gain_db(t, v, F, -35, 10)
    with pytest.raises(ExtractionError):
        gain_db(t[:-1], record(0.1)[1], F, -35, 10)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt"), "--freq", "2.44e9", "--pin", "-35", "--periods", "10"]) == 1
