"""Hot-switching rating search"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import hot_rating  # noqa: E402

LOG = """notes line that is not a figure
hot_input_dbm = 15
hot_excess_change_v = 0.012
hot_excess_other_v = 0.0
hot_excess_disabled_v = 0.004
hot_excess_v = 0.012
steady_excess_v = 0
hot_recover_ns = 3.5
body_forward_steady_v = 0.37
hot_body_forward_v = 0.49
"""


DECK = """* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param mode=1
.param vneg=-1.2
"""


def run_folder(tmp_path, log):
    """A signoff sim folder holding one stress_hot run with the given log."""
    case = tmp_path / "spec" / "stress_hot" / "tt_mode_1_vneg_-1.2"
    case.mkdir(parents=True)
    (case / "run.sp").write_text(DECK)
    (case / "post.log").write_text(log)
    return str(tmp_path)


def test_figures_of_a_run(tmp_path):
    figures = hot_rating.read_run(run_folder(tmp_path, LOG))
    assert figures["hot_excess_v"] == pytest.approx(0.012)
    assert figures["hot_recover_ns"] == pytest.approx(3.5)
    assert figures["hot_excess_disabled_v"] == pytest.approx(0.004)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(hot_rating.SearchError):
        hot_rating.read_run(run_folder(tmp_path, LOG.replace("= 0.012\nhot_excess_other", "= 0.0x2\nhot_excess_other")))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(hot_rating.SearchError, match="hot_recover_ns"):
        hot_rating.read_run(run_folder(tmp_path, LOG.replace("hot_recover_ns = 3.5\n", "")))


def test_nan_figure_fails(tmp_path):
    with pytest.raises(hot_rating.SearchError):
        hot_rating.read_run(run_folder(tmp_path, LOG.replace("hot_excess_v = 0.012", "hot_excess_v = nan")))


def test_missing_run_fails(tmp_path):
    with pytest.raises(hot_rating.SearchError):
        hot_rating.read_run(str(tmp_path))


@pytest.mark.parametrize("levels", [[17, 16, 15, 14], [14, 15, 16, 17]])
def test_rating_is_the_first_level_that_holds(levels):
    excess = {17: 0.05, 16: 0.02, 15: 0.0, 14: 0.0}
    assert hot_rating.rating({level: excess[level] for level in levels}) == 15


def test_rating_ignores_a_hold_above_a_failure():
    assert hot_rating.rating({18: 0.0, 17: 0.01, 16: 0.0}) == 16


def test_no_rating_when_every_level_fails():
    assert hot_rating.rating({12: 0.01, 11: 0.002}) is None


def test_a_missed_row_is_not_a_failed_run():
    assert not hot_rating.run_failed(1, "stress_hot tt hot_dbm=16.0: hot_excess_v=0.03\\nNot a sign-off.")
    assert not hot_rating.run_failed(0, "stress_hot tt hot_dbm=14.0: hot_excess_v=0\\n")


def test_a_crashed_run_fails():
    assert hot_rating.run_failed(1, "stress_hot tt: ngspice: ERROR: fatal error in ngspice, exit(1)")
    assert hot_rating.run_failed(2, "")


def test_levels_from_the_first_down_to_the_floor():
    assert hot_rating.levels(18.0, 14.0, 1.0) == [18.0, 17.0, 16.0, 15.0, 14.0]
    assert hot_rating.levels(12.0, 4.0, 2.0) == [12.0, 10.0, 8.0, 6.0, 4.0]
    assert hot_rating.levels(12.0, 5.0, 2.0) == [12.0, 10.0, 8.0, 6.0]
    assert hot_rating.levels(12.0, 14.0, 1.0) == []


def test_a_step_that_is_not_positive_fails():
    with pytest.raises(hot_rating.SearchError):
        hot_rating.levels(18.0, 14.0, 0.0)
