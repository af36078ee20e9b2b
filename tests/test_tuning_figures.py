import pytest

from kohtune.tuning_figures import TuningError, band_figures, main, read_edges

LOG = """\
Circuit: Kohtune tuning
f_low_min_ghz = 9.10
f_low_max_ghz = 10.20
f_high_min_ghz = 9.60
f_high_max_ghz = 10.90
"""


def test_figures_of_a_known_plan():
    values = band_figures(**{name[:-4]: value for name, value in read_edges(LOG).items()})
    assert values["f_min_ghz"] == pytest.approx(9.10)
    assert values["f_max_ghz"] == pytest.approx(10.90)
    assert values["overlap_mhz"] == pytest.approx(600)
    # low band 1.10 GHz about 9.65, high band 1.30 GHz about 10.25
    assert values["tune_pct"] == pytest.approx(100 * 1.10 / 9.65)


def test_narrower_band_is_taken_in_either_order():
    narrow_low = band_figures(9.5, 10.0, 9.8, 10.9)
    narrow_high = band_figures(9.1, 10.2, 10.0, 10.5)
    assert narrow_low["tune_pct"] == pytest.approx(100 * 0.5 / 9.75)
    assert narrow_high["tune_pct"] == pytest.approx(100 * 0.5 / 10.25)


def test_coverage_edges_come_from_either_band():
    assert band_figures(9.3, 10.2, 9.2, 10.6)["f_min_ghz"] == pytest.approx(9.2)
    assert band_figures(9.2, 10.2, 9.3, 10.6)["f_min_ghz"] == pytest.approx(9.2)
    assert band_figures(9.2, 10.9, 9.6, 10.8)["f_max_ghz"] == pytest.approx(10.9)
    assert band_figures(9.2, 10.8, 9.6, 10.9)["f_max_ghz"] == pytest.approx(10.9)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    assert band_figures(9.1, 9.5, 9.7, 10.9)["overlap_mhz"] == pytest.approx(-200)


def test_bands_in_order_are_accepted():
    values = band_figures(9.2, 10.0, 9.8, 10.6)
    assert values["overlap_mhz"] == pytest.approx(200)


@pytest.mark.parametrize("edges", [
    (9.8, 10.6, 9.2, 10.0),  # band pin swapped
    (9.2, 10.0, 9.2, 10.0),  # band switch stuck
])
def test_high_band_not_above_the_low_band_fails(edges):
    with pytest.raises(TuningError, match="high band's centre"):
        band_figures(*edges)


def test_swapped_tuning_ends_fail():
    with pytest.raises(TuningError, match="does not rise"):
        band_figures(10.2, 9.1, 9.6, 10.9)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("f_high_max_ghz = 10.90\n", ""), "no value for f_high_max_ghz"),
    (LOG.replace("9.60", "nine"), "not a number"),
    (LOG + "f_low_min_ghz = 9.1\n", "more than once"),
    (LOG.replace("9.10", "0"), "not a frequency"),
    ("", "no value"),
])
def test_missing_or_garbled_input_fails(text, message):
    with pytest.raises(TuningError, match=message):
        read_edges(text)


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "overlap_mhz = 600" in printed
    assert "f_min_ghz = 9.1" in printed


def test_main_fails_without_a_log(tmp_path):
    assert main([str(tmp_path)]) == 1
