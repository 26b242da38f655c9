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
    text = crossings.table(crossings.rows_of(results, "0123abc"))
    assert "| dco_fmax_mhz | 811 |  |" in text
    assert "At ff_hot the bench failed: bench failed: band 0" in text
    assert "Run on commit 0123abc." in text


def test_new_block_runs_replace_only_their_block():
    old = crossings.rows_of({"ss_cold": {"dco": ({"dco_fmin_mhz": 505.7}, None),
                                         "dtc": ({}, "bench failed: step")}}, "aaaa111")
    new = crossings.rows_of({"ss_cold": {"dtc": ({"dtc_range_ps": 2192.0}, None)}}, "bbbb222")
    rows = crossings.merged(old, new)
    text = crossings.table(rows)
    assert "| dco_fmin_mhz | 505.7 |" in text and "Run on commit aaaa111." in text
    assert "| dtc_range_ps | 2192 |" in text and "Run on commit bbbb222." in text
    assert "bench failed: step" not in text


def test_results_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text("block,corner,value\ndco,ss_cold,1\n")
    with pytest.raises(ValueError):
        crossings.read_rows(path)


def test_the_run_names_its_commit():
    assert crossings.commit().split()[0].isalnum()
