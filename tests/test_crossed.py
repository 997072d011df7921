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


def test_supply_crossings_move_vddq_against_vdd():
    corners = spice.corners(crossed.CORNER_FILE)
    low, high = corners["vdd_low_vddq_high"], corners["vdd_high_vddq_low"]
    assert (low.vdd, low.vddq, low.process, low.temp) == (1.14, 1.26, "tt", 27)
    assert (high.vdd, high.vddq) == (1.26, 1.14)
    header = spice.header_text(low)
    assert ".param vdd=1.14" in header and ".param vddq=1.26" in header


def test_setting_takes_the_corner_from_the_corner_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    setting = spice.setting(tmp_path, "vdd_low_vddq_high", strict=False, corner_file=crossed.CORNER_FILE)
    assert setting.corner.vddq == 1.26 and setting.corner.vdd == 1.14
    assert ".param vddq=1.26" in setting.header.read_text()
    with pytest.raises(spice.SpiceError):
        spice.setting(tmp_path, "vdd_low_vddq_high", strict=False)


def test_setting_takes_its_cells_from_a_given_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt slicer_core a b\nR1 a b 1k\n.ends slicer_core\n")
    setting = spice.setting(tmp_path / "run", "slow_cold", corner_file=crossed.CORNER_FILE, netlist=drawn)
    assert setting.netlist.read_text() == drawn.read_text()
    schematic = spice.setting(tmp_path / "plain", "slow_cold", corner_file=crossed.CORNER_FILE)
    assert "R1 a b 1k" not in schematic.netlist.read_text()
    with pytest.raises(spice.SpiceError, match="no netlist"):
        spice.setting(tmp_path / "run", "slow_cold", corner_file=crossed.CORNER_FILE,
                      netlist=tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        spice.setting(tmp_path / "run", "slow_cold", corner_file=crossed.CORNER_FILE, netlist=empty)


def test_report_names_the_view(tmp_path):
    corners = spice.corners(crossed.CORNER_FILE)
    chosen = {"slow_cold": corners["slow_cold"]}
    report = tmp_path / "report.rst"
    crossed.write_report({"bias": {"slow_cold": {}}}, chosen, [], report,
                         view="with the leaf cells of build/cells.spice")
    assert "on the schematic" not in report.read_text()
    assert "with the leaf cells of build/cells.spice." in report.read_text()
    crossed.write_report({"bias": {"slow_cold": {}}}, chosen, [], report)
    assert "on the schematic." in report.read_text()


def test_pick_keeps_the_order_given_and_rejects_unknown_corners():
    corners = spice.corners(crossed.CORNER_FILE)
    assert crossed.pick(corners, None) is corners
    assert list(crossed.pick(corners, ["vdd_high_vddq_low", "slow_cold"])) == ["vdd_high_vddq_low", "slow_cold"]
    with pytest.raises(crossed.CrossedError):
        crossed.pick(corners, ["slow_cold", "nowhere"])


def test_bench_missing_at_a_corner_is_a_failed_run(tmp_path):
    corners = spice.corners(crossed.CORNER_FILE)
    names = list(corners)
    results = {"vtc": {name: {"gain_mv_per_ps": 1.9} for name in names[1:]}}
    misses, failures = crossed.write_report(results, corners, [row(1.6, 2.2)], tmp_path / "r.rst")
    assert misses == [] and failures == [f"vtc at {names[0]}: not run"]
    assert "not run" in (tmp_path / "r.rst").read_text()


# lane outcomes

STATUS_DONE = {"status": 0x182, "fail": False, "fail_step": 0,
               "flags": {"busy": False, "done": True, "fail": False, "final": True}}
STATUS_FAILED = {"status": 0x3006, "fail": True, "fail_step": 3,
                 "flags": {"busy": False, "done": True, "fail": True, "final": False}}
CODES = {"dqs": 17, "ref": {"ep": 40, "em": -38, "op": 41, "om": -5}, "cal": False, "gain2": False, "force": 0}


def summary(tmp_path, text):
    path = tmp_path / "summary.json"
    path.write_text(text)
    return path


def test_lane_outcome_passes_a_whole_summary(tmp_path):
    text = ('{"corner": "slow_cold", "training": {"fail": false}, "figures": '
            '{"bits_compared": 512, "bit_errors": 3}}')
    found = crossed.lane_outcome("slow_cold", summary(tmp_path, text), 0)
    assert found["figures"] == {"bits_compared": 512, "bit_errors": 3} and "error" not in found


def test_lane_outcome_without_summary_or_figures_is_an_error(tmp_path):
    missing = crossed.lane_outcome("slow_cold", tmp_path / "none.json", 1, "x\nTraceback: boom\n")
    assert missing["error"] == "no summary (exit 1): Traceback: boom"
    garbled = crossed.lane_outcome("slow_cold", summary(tmp_path, '{"figures": {"bits_comp'), 0)
    assert garbled["error"].startswith("unreadable summary")
    short = crossed.lane_outcome("slow_cold", summary(tmp_path, '{"figures": {"bits_compared": 512}}'), 0)
    assert short["error"] == "exit 0, figures missing: bit_errors"
    crashed = crossed.lane_outcome("slow_cold", summary(
        tmp_path, '{"figures": {"bits_compared": 512, "bit_errors": 0}}'), 1)
    assert crashed["error"] == "exit 1, figures missing: none"
    empty = crossed.lane_outcome("slow_cold", summary(
        tmp_path, '{"figures": {"bits_compared": 0, "bit_errors": 0}}'), 0)
    assert empty["error"] == "no bits compared"
    stopped = crossed.lane_outcome("slow_cold", summary(tmp_path, '{"error": "no converter edge"}'), 1)
    assert stopped["error"] == "no converter edge"


def test_report_lists_lane_errors_training_and_failed_lanes(tmp_path):
    corners = spice.corners(crossed.CORNER_FILE)
    results = {"vtc": {name: {"gain_mv_per_ps": 1.9} for name in corners}}
    lanes = {
        "vdd_low_vddq_high": {"training": STATUS_FAILED, "codes": CODES,
                              "error": "no converter edge within 1000 ps of a sample"},
        "vdd_high_vddq_low": {"training": STATUS_DONE, "codes": CODES,
                              "figures": {"bits_compared": 512, "bit_errors": 0}},
        "slow_cold": {"training": STATUS_DONE, "codes": CODES,
                      "figures": {"bits_compared": 508, "bit_errors": 2}},
    }
    misses, failures = crossed.write_report(results, corners, [row(1.6, 2.2)], tmp_path / "r.rst", lanes=lanes)
    assert misses == ["lane training at vdd_low_vddq_high: failed at step 3 (done, fail)",
                      "lane bit_errors = 2 at slow_cold (limit at most 0)"]
    assert failures == ["lane at vdd_low_vddq_high: no converter edge within 1000 ps of a sample"]
    text = (tmp_path / "r.rst").read_text()
    assert "   * - vdd_high_vddq_low\n     - 512\n     - 0\n     - finished (done, final)\n" in text
    assert "dqs 17, ep +40, em -38, op +41, om -5, gain2 0, cal 0" in text
    assert "     - 2 miss" in text


def test_lane_that_stopped_before_training_says_so(tmp_path):
    lines, misses, failures = crossed.lane_lines({"slow_cold": {"error": "strobe line lost its edges"}})
    assert "     - not reached" in lines and misses == []
    assert failures == ["lane at slow_cold: strobe line lost its edges"]


def test_memory_bench_keeps_its_post_command():
    assert crossed.post_commands() == {"memory": ".venv/bin/python -m krivt.slicer_memory"}


def test_post_figures_are_read_and_a_silent_post_fails(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("threshold = 1\n")
    script = tmp_path / "post.py"
    script.write_text("import os, pathlib\n"
                      "text = (pathlib.Path(os.environ['SIGNOFF_DIR']) / 'run.log').read_text()\n"
                      "print('echoed = ' + text.split('=')[1].strip())\n")
    assert crossed.run_post(f"python3 {script}", log, tmp_path) == {"echoed": 1.0}
    script.write_text("import sys\nprint('nothing to read', file=sys.stderr)\n")
    with pytest.raises(spice.SpiceError, match="0 figures"):
        crossed.run_post(f"python3 {script}", log, tmp_path)
    script.write_text("import sys\nsys.exit(3)\n")
    with pytest.raises(spice.SpiceError, match="exit 3"):
        crossed.run_post(f"python3 {script}", log, tmp_path)
    script.write_text("print('echoed = nan-ish')\n")
    with pytest.raises(spice.SpiceError, match="unreadable figure"):
        crossed.run_post(f"python3 {script}", log, tmp_path)


def test_make_crossed_runs_the_lane_at_corners_of_the_corner_file():
    makefile = (spice.ROOT / "Makefile").read_text()
    recipe = makefile.split("\ncrossed:", 1)[1].split("\n\n", 1)[0]
    lanes = recipe.split("--lane ")[1:]
    names = [lane.split()[0] for lane in lanes]
    assert names == ["vdd_low_vddq_high", "vdd_high_vddq_low", "slow_cold"]
    assert set(names) <= set(spice.corners(crossed.CORNER_FILE))


def test_deck_bench_keeps_its_expected_failures(tmp_path, monkeypatch):
    assert "fast1" in crossed.expected_failures()["dqs_delay"]
    seen = {}

    def fake_run(text, run_dir, name, may_fail=()):
        seen["may_fail"] = may_fail
        return {"delay0_ps": 900.0}

    monkeypatch.setattr(crossed.spice, "run", fake_run)
    monkeypatch.setattr(crossed.deck, "wrap", lambda path, setting: "* deck\n")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    figures = crossed.run_one("dqs_delay", tmp_path / "deck.sp", "slow_cold", tmp_path,
                              may_fail=("fast1",))
    assert figures == {"delay0_ps": 900.0} and seen["may_fail"] == ("fast1",)
    crossed.run_one("dqs_delay", tmp_path / "deck.sp", "slow_cold", tmp_path)
    assert seen["may_fail"] == ()


def test_expected_measure_failures_do_not_void_a_run():
    log = ("meas tran fast1 when v(delayed)=5.7e-01 rise=1 from=8.4e-09 failed!\n"
           "Error: measure  fast1  when(WHEN) : out of interval\n"
           "delay0_ps = 3039.3\n")
    assert spice.log_problems(log, ("fast1", "fast2")) == []
    assert len(spice.log_problems(log)) == 2
    lost = ("meas tran rise when v(delayed)=5.7e-01 rise=2 failed!\n"
            "Error: measure  rise  when(WHEN) : out of interval\n"
            "Error: &rise: no such variable.\n")
    assert len(spice.log_problems(lost, ("fast1",))) == 3
    assert spice.log_problems("Error: measure  fast10  when(WHEN) : out of interval\n", ("fast1",))
