import pytest

from krivt import waves


def test_reads_singlescale_table(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(xrx.b)\n 0 0.1 1.2\n 1e-12 0.2 1.1\n 2e-12 0.3 1.0\n")
    table = waves.read_table(path)
    assert table["time"] == [0.0, 1e-12, 2e-12]
    assert table["a"] == [0.1, 0.2, 0.3]
    assert table["xrx.b"][2] == 1.0


def test_missing_short_or_garbled_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.txt")
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)\n 0 0.1\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
    path.write_text(" time v(a)\n 0 0.1\n 1 0.2 0.3\n 2 0.1\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
    path.write_text(" time v(a)\n 0 0.1\n 1 nanx\n 2 0.1\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
    path.write_text(" t v(a)\n 0 0.1\n 1 0.2\n 2 0.1\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
