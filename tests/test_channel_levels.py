"""The channel's (1, 1) and (1, 0) levels at the eye centre and their include file."""

import re
import subprocess

import numpy as np
import pytest

from krivt import channel, channel_levels, model, spice

UI = 625e-12


def fixed_termination(ohms):
    return lambda corner: ohms


# levels

def test_levels_known_answer():
    # 60 ohm at 1.2 V: main cursor 199.5 mV, h1 37.0 mV and a mid level 3.6 mV above VREF
    level11, level10 = channel_levels.eye_levels(1.2, 60.0)
    assert level11 == pytest.approx(0.2401, abs=0.5e-3)
    assert level10 == pytest.approx(0.1661, abs=0.5e-3)


def test_levels_are_the_channel_cursors():
    main, h1 = channel.cursors(UI, channel.best_sample_offset(UI), post=1)
    mid = 1.2 * (1 - 60 / (channel.DRIVER_OHMS + channel.TRACE_DC_OHMS + 60) / 2)
    level11, level10 = channel_levels.eye_levels(1.2, channel.TERMINATION_OHMS)
    assert level11 - level10 == pytest.approx(2 * h1, abs=1e-6)
    assert (level11 + level10) / 2 == pytest.approx(mid - 0.84 + main, abs=1e-6)


def test_levels_scale_with_vddq():
    low = np.array(channel_levels.eye_levels(1.14, 60.0))
    high = np.array(channel_levels.eye_levels(1.26, 60.0))
    assert high == pytest.approx(low * 1.26 / 1.14, rel=1e-9)


@pytest.mark.parametrize("lower, higher", [(54.0, 66.0), (60.0, 61.0)])
def test_termination_lowers_the_mid_level(lower, higher):
    middles = []
    for ohms in (lower, higher):
        line = channel_levels.Line(1.2, ohms)
        k, cursor, _ = model.taps(line, model.eye_timing(UI))
        level11, level10 = channel_levels.eye_levels(1.2, ohms)
        middles.append((level11 + level10) / 2 - cursor[k == 0][0])
    # A larger termination takes more of the driver's swing, so the low level and the mid fall.
    assert middles[1] < middles[0]
    assert middles[0] == pytest.approx(1.2 * (0.3 - lower / (2 * (41 + lower))), abs=1e-9)


def test_bad_values_fail():
    with pytest.raises(channel_levels.LevelError):
        channel_levels.eye_levels(1.2, 0.0)
    with pytest.raises(channel_levels.LevelError):
        channel_levels.eye_levels(-1.2, 60.0)


# corners

def test_corners_by_name():
    found = channel_levels.corner_levels(["slow", "fast"], fixed_termination(60.0))
    assert [entry.corner for entry in found] == ["slow", "fast"]
    assert [entry.vddq for entry in found] == [1.14, 1.26]
    assert found[1].level11 == pytest.approx(channel_levels.eye_levels(1.26, 60.0)[0])


def test_bad_corner_name_fails():
    with pytest.raises(channel_levels.LevelError, match="unknown corners"):
        channel_levels.corner_levels(["typical", "nocorner"], fixed_termination(60.0))
    with pytest.raises(channel_levels.LevelError):
        channel_levels.corner_levels([], fixed_termination(60.0))


def test_shared_vddq_fails(tmp_path):
    text = (spice.LIMITS.read_text().split("[[spec]]")[0]
            + '[[corner]]\nname = "twin"\nprocess = "tt"\nvdd = 1.2\ntemp = 100\nparams = {vddq = 1.2}\n')
    corners = tmp_path / "corners.toml"
    corners.write_text(text)
    with pytest.raises(channel_levels.LevelError, match="share VDDQ"):
        channel_levels.corner_levels(["typical", "twin"], fixed_termination(60.0), corners)


def test_termination_from_the_cell(tmp_path):
    table = spice.corners()
    ohms = {name: channel_levels.termination_ohm(table[name], tmp_path) for name in ("slow", "typical", "fast")}
    assert ohms["typical"] == pytest.approx(60.0, abs=1.0)
    assert ohms["slow"] > ohms["typical"] + 2 > ohms["fast"] + 4


def test_unreadable_termination_fails(tmp_path, monkeypatch):
    corner = spice.corners()["typical"]
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {})
    with pytest.raises(channel_levels.LevelError, match="no usable term_ohm"):
        channel_levels.termination_ohm(corner, tmp_path)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"term_ohm": float("nan")})
    with pytest.raises(channel_levels.LevelError, match="no usable term_ohm"):
        channel_levels.termination_ohm(corner, tmp_path)


# include file

def deck_values(tmp_path, include, vddq):
    deck = "\n".join(["* include probe", f".param vddq={vddq:g}", f".include {include}",
                      "Vone one 0 1", "Rone one 0 1k", ".control", "op",
                      'echo "level11 = $&channel_level11_mv"', 'echo "level10 = $&channel_level10_mv"',
                      'echo "vddq = $&channel_vddq"', ".endc", ".end", ""])
    (tmp_path / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return spice.figures_in(done.stdout, "probe")


def test_include_selects_by_vddq(tmp_path):
    levels = channel_levels.corner_levels(termination=fixed_termination(60.0))
    include = tmp_path / "channel_levels.sp"
    include.write_text(channel_levels.include_text(levels))
    for entry in levels:
        found = deck_values(tmp_path, include, entry.vddq)
        assert found["level11"] == pytest.approx(1e3 * entry.level11, abs=0.006)
        assert found["level10"] == pytest.approx(1e3 * entry.level10, abs=0.006)
        assert found["vddq"] == pytest.approx(entry.vddq)
    other = deck_values(tmp_path, include, 1.3)
    assert other["level11"] == 0 and other["level10"] == 0


def test_committed_include_is_current():
    text = channel_levels.INCLUDE.read_text()
    assert text.splitlines()[0] == ("* Generated by krivt/channel_levels.py, do not edit: regenerate with "
                                    + channel_levels.REGENERATE)
    rows = re.findall(r"^\* (\w+) +VDDQ (\S+) V, termination (\S+) ohm, \(1, 1\) (\S+) mV, \(1, 0\) (\S+) mV$",
                      text, re.MULTILINE)
    assert [row[0] for row in rows] == list(channel_levels.CORNERS)
    for name, vddq, ohms, level11, level10 in rows:
        expected = channel_levels.eye_levels(float(vddq), float(ohms))
        assert [float(level11), float(level10)] == pytest.approx([1e3 * value for value in expected], abs=0.011)
        for field, value in (("level11", level11), ("level10", level10)):
            line = next(line for line in text.splitlines() if line.startswith(f".param channel_{field}_mv"))
            assert f"abs(vddq - {vddq}) < 0.005 ? {value} :" in line
