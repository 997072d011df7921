import pytest

from krivt import deck, spice


class Setting:
    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.corner = spice.Corner("typical", "tt", 1.2, 27)

    def includes(self):
        return "* models and cells\n"


def test_root_includes_of_leaves_are_dropped(tmp_path):
    bench = tmp_path / "x_tb.sp"
    bench.write_text("* x bench\n.include $ROOT/circuits/ramp.sp\n.include $ROOT/circuits/extra.sp\n"
                     "Vdd vdd 0 1.2\n")
    text = deck.wrap(bench, Setting(tmp_path / "run"))
    copy = (tmp_path / "run" / "bench_x_tb.sp").read_text()
    assert "ramp.sp" not in copy
    assert f".include {spice.ROOT}/circuits/extra.sp" in copy
    assert "$ROOT" not in copy and "Vdd vdd 0 1.2" in copy
    assert text.startswith("* x_tb at typical\n") and text.rstrip().endswith(".end")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        deck.wrap(tmp_path / "none_tb.sp", Setting(tmp_path))
