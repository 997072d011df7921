import pathlib

import pytest

from krivt import rows

CASES = pathlib.Path(__file__).parent / "cases" / "rows"
MAXIMUM = {"name": "offset", "max": 10}
MINIMUM = {"name": "reach", "min": 40}
BAND = {"name": "gain", "min": 1.6, "max": 2.2}


def test_worst_follows_the_bound_in_either_order():
    assert rows.worst(MAXIMUM, [7.5, 13.1]) == 13.1
    assert rows.worst(MAXIMUM, [13.1, 7.5]) == 13.1
    assert rows.worst(MINIMUM, [171.8, 40.5]) == 40.5
    assert rows.worst(MINIMUM, [40.5, 171.8]) == 40.5
    assert rows.worst(BAND, [1.5, 2.4]) == 2.4
    assert rows.worst(BAND, [2.4, 1.5]) == 2.4
    assert rows.worst(BAND, [1.65, 2.0]) == 1.65
    with pytest.raises(rows.RowsError):
        rows.worst({"name": "loose"}, [1.0])


def test_table_from_a_run():
    lines = rows.table([(CASES / "signoff" / "config.toml", CASES / "values.csv")],
                       rows.pending_rows(CASES / "pending"))
    text = "\n".join(lines)
    assert "   * - offset\n     - at most 10 mV\n     - 9 (worst of 2)\n     - 13.1 (worst of 2), missed\n     - 5\n" in text
    assert "     - offset, transistors, extracted core\n     - pending" in text
    assert "   * - power\n     - at most 100 uW\n     - 70.1\n     - not a row here\n     - not a row here" in text
    assert "     - 2.674, missed\n     - 1.5, missed\n     - vtc, schematic\n     - pending" in text


def test_pending_keys_without_a_row_are_left_out():
    assert rows.pending_rows(CASES / "pending") == {"offset", "gain"}


def test_a_missed_row_not_pending_is_named_missed():
    values = {"typical": [12.0], "slow": [1.0], "fast": [1.0]}
    assert rows.status(MAXIMUM, values, set()) == "missed"
    assert rows.status(MAXIMUM, values, {"offset"}) == "pending"
    with pytest.raises(rows.RowsError):
        rows.status(MAXIMUM, {"typical": [1.0]}, set())


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\noffset,typical,seven\n")
    with pytest.raises(rows.RowsError):
        rows.read_values(garbled)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value\noffset,nominal,7\n")
    with pytest.raises(rows.RowsError):
        rows.read_values(unknown)
    headless = tmp_path / "headless.csv"
    headless.write_text("offset,typical,7\n")
    with pytest.raises(rows.RowsError):
        rows.read_values(headless)
    with pytest.raises(rows.RowsError):
        rows.view_of("nobench")
