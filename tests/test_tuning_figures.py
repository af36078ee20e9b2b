import pytest

from kohtune.tuning_figures import EDGES, TuningError, band_figures, main, read_edges

LOG = """\
Circuit: Kohtune tuning
f_b0_min_ghz = 9.10
f_b0_max_ghz = 9.90
f_b1_min_ghz = 9.60
f_b1_max_ghz = 10.50
f_b2_min_ghz = 10.20
f_b2_max_ghz = 11.00
"""


def test_figures_of_a_known_plan():
    edges = read_edges(LOG)
    values = band_figures(*(edges[name] for name in EDGES))
    assert values["f_min_ghz"] == pytest.approx(9.10)
    assert values["f_max_ghz"] == pytest.approx(11.00)
    # overlaps 300 MHz (0 to 1) and 300 MHz (1 to 2)
    assert values["overlap_mhz"] == pytest.approx(300)
    # band 0 0.80 GHz about 9.50, band 1 0.90 about 10.05, band 2 0.80 about 10.60
    assert values["tune_pct"] == pytest.approx(100 * 0.80 / 10.60)


def test_smallest_overlap_of_either_pair():
    assert band_figures(9.1, 9.9, 9.7, 10.5, 10.2, 11.0)["overlap_mhz"] == pytest.approx(200)
    assert band_figures(9.1, 9.9, 9.6, 10.5, 10.4, 11.0)["overlap_mhz"] == pytest.approx(100)


def test_narrowest_band_is_taken_wherever_it_lies():
    narrow_middle = band_figures(9.1, 9.9, 9.7, 10.1, 10.0, 11.0)
    assert narrow_middle["tune_pct"] == pytest.approx(100 * 0.4 / 9.9)
    narrow_low = band_figures(9.5, 9.8, 9.6, 10.5, 10.2, 11.0)
    assert narrow_low["tune_pct"] == pytest.approx(100 * 0.3 / 9.65)


def test_coverage_edges_come_from_any_band():
    assert band_figures(9.3, 10.0, 9.2, 10.4, 10.2, 11.0)["f_min_ghz"] == pytest.approx(9.2)
    assert band_figures(9.2, 10.0, 9.6, 11.1, 10.2, 11.0)["f_max_ghz"] == pytest.approx(11.1)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    assert band_figures(9.1, 9.5, 9.7, 10.3, 10.2, 10.9)["overlap_mhz"] == pytest.approx(-200)


def test_two_bands_are_still_read():
    values = band_figures(9.2, 10.0, 9.8, 10.6)
    assert values["overlap_mhz"] == pytest.approx(200)


@pytest.mark.parametrize("edges", [
    (9.6, 10.5, 9.1, 9.9, 10.2, 11.0),   # band pins swapped
    (9.1, 9.9, 9.1, 9.9, 10.2, 11.0),    # second cell stuck in
    (9.1, 9.9, 9.6, 10.5, 9.6, 10.5),    # first cell stuck out
])
def test_band_not_above_the_one_below_fails(edges):
    with pytest.raises(TuningError, match="is not above band"):
        band_figures(*edges)


def test_swapped_tuning_ends_fail():
    with pytest.raises(TuningError, match="does not rise"):
        band_figures(9.9, 9.1, 9.6, 10.5, 10.2, 11.0)


def test_odd_or_too_few_edges_fail():
    with pytest.raises(TuningError, match="pairs"):
        band_figures(9.1, 9.9, 9.6)
    with pytest.raises(TuningError, match="pairs"):
        band_figures(9.1, 9.9)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("f_b2_max_ghz = 11.00\n", ""), "no value for f_b2_max_ghz"),
    (LOG.replace("9.60", "nine"), "not a number"),
    (LOG + "f_b0_min_ghz = 9.1\n", "more than once"),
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
    assert "overlap_mhz = 300" in printed
    assert "f_min_ghz = 9.1" in printed


def test_main_fails_without_a_log(tmp_path):
    assert main([str(tmp_path)]) == 1
