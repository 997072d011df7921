import pytest

from krivt import measure, slicer_memory


def log(values, bracketed=(1, 1, 1)):
    lines = ["No. of Data Rows : 9021", "trim_code = 0", "residual_mv = 4.375"]
    for (tag, (one, zero)), flag in zip(values.items(), bracketed):
        lines += [f"memory_{tag}_after_one_mv = {one}", f"memory_{tag}_after_zero_mv = {zero}",
                  f"memory_{tag}_bracketed = {flag}"]
    return "\n".join(lines) + "\n"


KNOWN = {"code0": (-21.875, 13.125), "up63": (181.25, 182.5), "down63": (-171.25, -168.75)}


def test_known_log_gives_the_largest_magnitude(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(KNOWN))
    assert slicer_memory.read(path.read_text()) == {0: (-21.875, 13.125), 63: (181.25, 182.5),
                                                     -63: (-171.25, -168.75)}
    assert slicer_memory.main(["--log", str(path)]) == 0
    assert capsys.readouterr().out == "memory_mv = 35.0000\n"


def test_reads_the_log_in_the_run_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log({"code0": (0.625, 0.0), "up63": (180.0, 181.25),
                                           "down63": (-170.0, -170.0)}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slicer_memory.main([]) == 0
    assert capsys.readouterr().out == "memory_mv = 1.2500\n"


def test_unbracketed_threshold_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(KNOWN, bracketed=(1, 1, 0)))
    assert slicer_memory.main(["--log", str(path)]) == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "-63" in captured.err


@pytest.mark.parametrize("text", [
    "",
    log(KNOWN).replace("memory_up63_after_zero_mv = 182.5\n", ""),
    log(KNOWN).replace("182.5", "1.8e2.5"),
    log(KNOWN).replace("memory_down63_bracketed = 1", "memory_down63_bracketed = 0.5"),
    log(KNOWN) + "memory_code0_after_one_mv = 3.0\n",
])
def test_missing_or_garbled_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        slicer_memory.read(text)
    assert slicer_memory.main(["--log", str(path)]) == 1


def test_missing_log_fails(tmp_path):
    assert slicer_memory.main(["--log", str(tmp_path / "run.log")]) == 1
