import pytest

from bench import crossings


def test_figures_read_in_order():
    text = "dco_fmin_mhz = 612.5\n* bench blocks took 1.0 s\ndco_fmax_mhz = 1.25e3\n"
    assert crossings.figures(text) == {"dco_fmin_mhz": 612.5, "dco_fmax_mhz": 1250.0}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.figures("dco_fmin_mhz = fast\n")
    with pytest.raises(ValueError):
        crossings.figures("DCO fmin = 612\n")


def test_table_marks_a_failed_run():
    results = {"ss_cold": {"dco": ({"dco_fmax_mhz": 811.0}, None)},
               "ff_hot": {"dco": ({}, "bench failed: band 0 fine 0: 1 rising edges")}}
    text = crossings.table(results, ["dco"], "0123abc")
    assert "| dco_fmax_mhz | 811 |  |" in text
    assert "At ff_hot the bench failed: bench failed: band 0" in text
    assert "on commit 0123abc;" in text
