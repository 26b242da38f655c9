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


BOUNDS = {"dco_fmax_mhz": (1000, None), "dco_fmin_mhz": (None, 800)}


def test_table_marks_a_failed_run():
    results = {"ss_cold": {"dco": ({"dco_kdco_mhz_per_lsb": 0.444}, None)},
               "ff_hot": {"dco": ({}, "bench failed: band 0 fine 0: 1 rising edges")}}
    text = crossings.table(crossings.rows_of(results, "0123abc"), BOUNDS)
    assert "| dco_kdco_mhz_per_lsb |  | 0.444 |  |" in text
    assert "At ff_hot the bench failed: bench failed: band 0" in text
    assert "Run on commit 0123abc." in text


def test_a_figure_is_judged_against_its_own_bound():
    for value, said in ((997.0, "under 1000"), (1000.0, ""), (1194.0, "")):
        assert crossings.verdict(value, BOUNDS["dco_fmax_mhz"]) == said
    for value, said in ((800.0, ""), (612.5, ""), (812.0, "over 800")):
        assert crossings.verdict(value, BOUNDS["dco_fmin_mhz"]) == said


def test_table_marks_a_missed_row_at_its_crossing():
    results = {"ss_cold": {"dco": ({"dco_fmin_mhz": 812.0, "dco_fmax_mhz": 1194.0}, None)},
               "ss_passives_low": {"dco": ({"dco_fmin_mhz": 480.0, "dco_fmax_mhz": 997.0}, None)}}
    text = crossings.table(crossings.rows_of(results, "0123abc"), BOUNDS)
    assert "| dco_fmax_mhz | at least 1000 | 1194 | 997 (missed, under 1000) |" in text
    assert "| dco_fmin_mhz | at most 800 | 812 (missed, over 800) | 480 |" in text
    assert "- dco_fmax_mhz at ss_passives_low: 997, under 1000 (dco bench)" in text
    assert "- dco_fmin_mhz at ss_cold: 812, over 800 (dco bench)" in text
    assert "meets it at every crossing" not in text
    passing = {"ss_cold": {"dco": ({"dco_fmin_mhz": 612.0, "dco_fmax_mhz": 1194.0}, None)}}
    assert "meets it at every crossing" in crossings.table(crossings.rows_of(passing, "0123abc"), BOUNDS)


def test_limits_are_the_binding_block_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dco_fmax"\nfigure = "blocks.dco_fmax_mhz"\nmin = 1000\n\n'
                    '[[spec]]\nname = "jitter"\nfigure = "blocks.jitter_rms_ps"\nmax = 20\ncorners = ["tt"]\n\n'
                    '[[spec]]\nname = "dtc_inl"\nfigure = "blocks.dtc_inl_lsb"\nmax = 1\nstretch = true\n\n'
                    '[[spec]]\nname = "dco_overlap_mismatch"\nfigure = "mismatch.dco_band_overlap"\nmin = 0.3\n')
    assert crossings.limits(path) == {"dco_fmax_mhz": (1000, None)}
    assert crossings.limits()["dco_fmin_mhz"] == (None, 800)


def test_unreadable_limits_fail(tmp_path):
    with pytest.raises(ValueError):
        crossings.limits(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError):
        crossings.limits(garbled)


def test_new_runs_replace_only_their_block_and_crossing():
    old = crossings.rows_of({"ss_cold": {"dco": ({"dco_fmin_mhz": 505.7}, None),
                                         "dtc": ({}, "bench failed: step")},
                             "ff_hot": {"dtc": ({"dtc_range_ps": 1566.0}, None)}}, "aaaa111")
    new = crossings.rows_of({"ss_cold": {"dtc": ({"dtc_range_ps": 2192.0}, None)}}, "bbbb222")
    rows = crossings.merged(old, new)
    text = crossings.table(rows, BOUNDS)
    assert "| dco_fmin_mhz | at most 800 | 505.7 |" in text and "Run on commit aaaa111." in text
    assert "| dtc_range_ps |  | 2192 | 1566 |" in text
    assert "Run on commit bbbb222 at ss_cold and aaaa111 at ff_hot." in text
    assert "bench failed: step" not in text


def test_results_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text("block,corner,value\ndco,ss_cold,1\n")
    with pytest.raises(ValueError):
        crossings.read_rows(path)


def test_the_run_names_its_commit():
    assert crossings.commit().split()[0].isalnum()


def test_a_failure_names_its_log_from_the_project_root():
    log = crossings.ROOT / "build" / "work" / "crossings" / "ff_hot" / "dco" / "deck.log"
    rows = crossings.rows_of({"ff_hot": {"dco": ({}, f"bench failed: see {log}")}}, "0123abc")
    assert rows[0]["failure"] == "bench failed: see build/work/crossings/ff_hot/dco/deck.log"
