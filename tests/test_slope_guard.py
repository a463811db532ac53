"""The trim's slope guard read from eight-code records with known errors."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "slope_guard"
sys.path.insert(0, str(ROOT / "sizing"))
import slope_guard  # noqa: E402


def test_csv_takes_the_two_tone_worse_product():
    errors = slope_guard.errors(CASES / "sweep.csv")
    # code 0: the lower product is worse, two-tone 3.00 3.10 2.90 against 3.00 each
    assert errors[0] == (0.0, 0.1, -0.1)
    # code 7: the upper, two-tone 3.05 3.00 3.10 against 3.07 each
    assert errors[7] == (-0.02, -0.07, 0.03)
    assert slope_guard.guard([CASES / "sweep.csv"]) == (-0.1, 0.1)


def test_table_takes_the_starred_product_in_either_row():
    errors = slope_guard.errors(CASES / "sweep_table.txt")
    assert errors[3] == (-0.1, -0.2, 0.0)    # the lower product, starred at code 3
    assert errors[4] == (0.2, 0.1, 0.3)      # the upper elsewhere
    assert slope_guard.guard([CASES / "sweep_table.txt"]) == (-0.2, 0.3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        slope_guard.errors(tmp_path / "none.csv")


def test_record_missing_a_code_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(line for line in (CASES / "sweep_table.txt").read_text().splitlines()
                              if not line.startswith("#    5")))
    with pytest.raises(ValueError, match=r"codes \[0, 1, 2, 3, 4, 6, 7\]"):
        slope_guard.errors(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    text = (CASES / "sweep_table.txt").read_text().replace("3.20  3.10  3.30", "3.20  three  3.30", 1)
    path.write_text(text)
    with pytest.raises(ValueError, match="garbled.txt:4: unparsed row"):
        slope_guard.errors(path)


def test_model_record_two_tone_minus_model():
    errors = slope_guard.errors(CASES / "model_record.txt")
    assert errors[3] == (0.021, 0.017, 0.025)
    assert errors[6] == (-0.015, -0.012, -0.017)
    assert slope_guard.guard([CASES / "model_record.txt"]) == (-0.017, 0.025)
