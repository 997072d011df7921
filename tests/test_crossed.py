import pytest

from krivt import crossed, spice


def row(low=None, high=None):
    return crossed.Row("gain", "vtc", "gain_mv_per_ps", low, high, "mV/ps")


def test_judge_both_bounds():
    band = row(1.6, 2.2)
    assert band.judge(1.9) == ""
    assert band.judge(1.5) == "miss"
    assert band.judge(2.3) == "miss"
    assert row(high=600).judge(601) == "miss"
    assert row(low=400).judge(399) == "miss"


def test_rows_keep_their_corners_and_skip_unknown_benches():
    specs = [
        {"name": "a", "figure": "vtc.gain_mv_per_ps", "min": 1.6, "max": 2.2},
        {"name": "b", "figure": "dqs_delay.reach_ps", "min": 1000, "corners": ["fast"]},
        {"name": "c", "figure": "lane.bit_errors", "max": 0},
    ]
    rows = crossed.rows_of(specs, {"vtc": None, "dqs_delay": None})
    assert [r.name for r in rows] == ["a", "b"]
    assert rows[0].binds("slow_cold") and rows[1].binds("fast") and not rows[1].binds("slow")


def test_corner_bound_row_is_not_judged_elsewhere(tmp_path):
    corners = spice.corners()
    reach = crossed.Row("reach", "dqs_delay", "reach_ps", 1000, None, "ps", ("fast",))
    results = {"dqs_delay": {name: {"reach_ps": 900.0} for name in corners}}
    misses, _ = crossed.write_report(results, corners, [reach], tmp_path / "r.rst", "Corners")
    assert misses == ["dqs_delay reach_ps = 900 at fast (limit at least 1000 ps)"]


def test_row_without_bound_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.rows_of([{"name": "a", "figure": "vtc.x"}], {"vtc": None})


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.load_config(tmp_path / "nothing.toml")


def test_report_lists_misses_and_failed_runs(tmp_path):
    corners = spice.corners(crossed.CORNER_FILE)
    names = list(corners)
    results = {"vtc": {name: {"gain_mv_per_ps": 1.9} for name in names}}
    results["vtc"][names[0]] = {"gain_mv_per_ps": 2.5}
    results["vtc"][names[1]] = "vtc: ngspice exit 1"
    misses, failures = crossed.write_report(results, corners, [row(1.6, 2.2)], tmp_path / "r.rst")
    assert misses == [f"vtc gain_mv_per_ps = 2.5 at {names[0]} (limit 1.6 to 2.2 mV/ps)"]
    assert failures == [f"vtc at {names[1]}: vtc: ngspice exit 1"]
    text = (tmp_path / "r.rst").read_text()
    assert "2.5 miss" in text and "run failed" in text
