# ==============================================================
# test_segments.py  Stage-count estimate of the stacked shifter
# ==============================================================

import pytest

from uglift import cells, cli, segments
from uglift.layout import LayoutError
from uglift.segments import SegmentError


def test_estimate_by_hand():
    # (3.3 V + 2 x 0.5 V) / 3 segments
    assert segments.estimate(3.3, 2) == pytest.approx(4.3 / 3, rel=1e-12)
    assert segments.estimate(3.0, 2) == pytest.approx(4.0 / 3, rel=1e-12)


def test_least_stage_count():
    assert segments.least_pairs(3.3) == 3
    assert segments.least_pairs(1.2) == 1


@pytest.mark.parametrize("vddh, warned", [(3.3, True), (2.61, True), (2.59, False)])
def test_warning_just_past_the_rating(vddh, warned):
    # N = 2 reaches 1.2 V at VDDH = 3 x 1.2 - 2 x 0.5 = 2.6 V
    line = segments.warning(vddh, 2)
    assert (line is not None) == warned
    if warned:
        assert "N = 3 is the least that holds" in line and "above the 1.2 V rating" in line


@pytest.mark.parametrize("pairs", [0, -1, 2.0, "2"])
def test_stage_count_refused(pairs):
    with pytest.raises(SegmentError, match="whole number of at least 1"):
        segments.check(3.3, pairs)


@pytest.mark.parametrize("vddh, fails", [(1.80, False), (1.79, True)])
def test_segment_just_under_the_latch(vddh, fails):
    # N = 2 gives segments of vddh / 3 against 0.6 V
    if fails:
        with pytest.raises(SegmentError, match="under the 0.6 V that the latch needs"):
            segments.check(vddh, 2)
    else:
        segments.check(vddh, 2)


def test_negative_supply_refused():
    with pytest.raises(SegmentError, match="VDDH must be positive"):
        segments.estimate(-3.3, 2)


# --------------------------------------------------------------
# the generator's message
# --------------------------------------------------------------

def test_generator_prints_the_estimate(capsys):
    cli.stack_warning("lsstk_n2")
    assert "lsstk_n2: N = 2 at VDDH = 3.3 V" in capsys.readouterr().out
    cli.stack_warning("lsup_x1")
    cli.stack_warning("lsstk_bias_n2")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("pairs", [0, -2])
def test_generator_refuses_a_stage_count(monkeypatch, pairs):
    monkeypatch.setitem(cells.TOPOLOGIES["lsstk_n2"], "pairs", pairs)
    with pytest.raises(LayoutError, match="whole number of at least 1"):
        cli.stack_warning("lsstk_n2")
