import math
from pathlib import Path

import pytest

from venla import noise

CASES = Path(__file__).parent / "cases"


def test_groups_add_to_the_total():
    # 3, 4 and 12 nV/sqrt(Hz) at the output add to 13; a gain of 13 carries
    # the source's 4 k T0 R to the output
    values = noise.read_summary(CASES / "noise_summary.txt")
    shares, total, nf_db = noise.contributions(values, noise.core_groups(CASES / "noise_cells.spice"))
    source = 4 * noise.BOLTZMANN * noise.T0 * 50 * 13.0 ** 2
    assert shares["mt"] == pytest.approx(9e-18 / source)
    assert shares["st"] == pytest.approx(16e-18 / source)
    assert shares["lg"] == pytest.approx(144e-18 / source)
    assert total == pytest.approx(169e-18 / source)
    assert nf_db == pytest.approx(10 * math.log10(1 + 169e-18 / source))


def test_generators_are_not_counted_twice():
    values = noise.read_summary(CASES / "noise_summary.txt")
    totals = noise.device_totals(values)
    assert "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_idid" not in totals
    assert "onoise_n.xdut.xrm.nr1_body thermal noise" not in totals
    assert len(totals) == 4


def test_a_summary_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "noise_summary.txt").read_text().replace("onoise_spectrum = 1.300000e-08",
                                                              "onoise_spectrum = 1.400000e-08")
    (tmp_path / "summary.txt").write_text(text)
    values = noise.read_summary(tmp_path / "summary.txt")
    with pytest.raises(noise.ContributionError):
        noise.contributions(values, noise.core_groups(CASES / "noise_cells.spice"))


def test_an_unparsed_line_fails(tmp_path):
    (tmp_path / "summary.txt").write_text((CASES / "noise_summary.txt").read_text() + "garbled\n")
    with pytest.raises(noise.ContributionError):
        noise.read_summary(tmp_path / "summary.txt")


def test_nothing_is_printed_away_from_tt(capsys):
    assert noise.main([str(CASES / "noise_summary.txt"), str(CASES / "noise_cells.spice"), "--corner", "ss_hot"]) == 0
    assert capsys.readouterr().out == ""
    assert noise.main([str(CASES / "noise_summary.txt"), str(CASES / "noise_cells.spice"), "--corner", "tt"]) == 0
    assert "noise_mt_db = " in capsys.readouterr().out
