import ctypes
import pathlib
import shutil
import subprocess

import numpy as np
import pytest
from scipy.signal import fftconvolve
from scipy.stats import norm

from krivt import ami, model, model_bench, training
from test_model import codes, make_params, memory

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
UI = 625e-12
STEP = 1e-12
PER_BIT = 625
MAIN = 0.1
POST = 0.03
NOISE = 2e-3
TAIL = norm.isf(1e-12)
HALF_TAIL = norm.isf(2e-12)         # the worst level comes with half of the patterns
QUARTER_TAIL = norm.isf(4e-12)

QUIET = {"h1_trained": False, "h1": 0.0, "vref_offset": 0.0, "slicer_offset": 0.0, "noise": NOISE,
         "jitter": 0.0, "ber": 1e-12, "sampling_offset": 0.0}


@pytest.fixture(scope="module", autouse=True)
def library():
    build = subprocess.run(["make", "-C", str(ROOT / "ami")], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert ami.IBIS_FILE.is_file()


def ramp_impulse(cursors, lead_bits=4, total_bits=40):
    """Impulse whose step climbs 2 * cursor[i] during bit lead_bits + i, so that the pulse response
    is a row of triangles one UI apart with exactly these cursors at their peaks."""
    impulse = np.zeros(total_bits * PER_BIT)
    for index, cursor in enumerate(cursors):
        start = (lead_bits + index) * PER_BIT
        impulse[start:start + PER_BIT] = 2 * cursor / UI
    return impulse


def run(cursors, **changes):
    return ami.run(ramp_impulse(cursors), STEP, UI, {**QUIET, **changes})


def pulse_of(impulse):
    step = np.cumsum(impulse) * STEP
    return (step - np.concatenate([np.zeros(PER_BIT), step[:-PER_BIT]])) / 2


# known answers

def test_single_cursor_eye_is_the_noise_tail():
    eye = run([MAIN])
    assert eye.height == pytest.approx(2 * (MAIN - TAIL * NOISE), abs=0.5e-3)
    assert eye.width_ui == pytest.approx(1 - TAIL * NOISE / MAIN, abs=0.005)
    assert eye.h1_applied == 0.0


def test_sampling_instant_is_the_pulse_peak():
    eye = run([MAIN])
    peak = (4 + 1) * PER_BIT * STEP
    assert eye.sampling_time == pytest.approx(peak, abs=2 * STEP)


def test_dfe_cancels_h1():
    cancelled = run([MAIN, POST], h1=POST)
    assert cancelled.height == pytest.approx(2 * (MAIN - TAIL * NOISE), abs=0.5e-3)
    assert cancelled.h1_applied == pytest.approx(POST)


def test_h1_factor_two_and_sign():
    without = run([MAIN, POST], h1=0.0)
    doubled = run([MAIN, POST], h1=2 * POST)
    reversed_sign = run([MAIN, POST], h1=-POST)
    assert without.height == pytest.approx(2 * (MAIN - POST - HALF_TAIL * NOISE), abs=0.5e-3)
    assert doubled.height == pytest.approx(without.height, abs=0.5e-3)
    assert reversed_sign.height == pytest.approx(2 * (MAIN - 2 * POST - HALF_TAIL * NOISE), abs=0.5e-3)


def test_trained_h1_rounds_to_the_step():
    eye = run([MAIN, POST], h1_trained=True, h1_step=0.007)
    assert eye.h1_applied == pytest.approx(0.028)
    assert eye.height == pytest.approx(2 * (MAIN - 0.002 - HALF_TAIL * NOISE), abs=0.5e-3)


def test_threshold_is_vref_and_slicer_offset():
    base = run([MAIN]).height
    assert run([MAIN], vref_offset=0.01).height == pytest.approx(base - 0.02, abs=0.5e-3)
    assert run([MAIN], slicer_offset=-0.01).height == pytest.approx(base - 0.02, abs=0.5e-3)
    assert run([MAIN], vref_offset=0.01, slicer_offset=-0.01).height == pytest.approx(base, abs=1e-9)


def test_sampling_offset_direction():
    # without the DFE, h1 falls after the peak and rises before it
    late = run([MAIN, POST], sampling_offset=0.1 * UI)
    early = run([MAIN, POST], sampling_offset=-0.1 * UI)
    assert late.height == pytest.approx(2 * (0.8 * (MAIN - POST) - QUARTER_TAIL * NOISE), abs=0.5e-3)
    assert early.height == pytest.approx(2 * (0.8 * MAIN - POST - QUARTER_TAIL * NOISE), abs=0.5e-3)


def test_returned_impulse_has_h1_taken_out():
    eye = run([MAIN, POST], h1=POST)
    pulse = pulse_of(eye.impulse_out)
    instant = int(round(eye.sampling_time / STEP))
    assert pulse[instant] == pytest.approx(MAIN, abs=0.5e-3)
    assert pulse[instant + PER_BIT] == pytest.approx(0.0, abs=0.5e-3)
    assert pulse[instant + 2 * PER_BIT] == pytest.approx(0.0, abs=1e-9)


def test_defaults_match_the_ami_file():
    files = ami.load()
    values = {name: parameter.pvalue for name, parameter in files.model_specific.items()
              if parameter.pusage == "In"}
    impulse = ramp_impulse([MAIN, POST])
    from_file = ami.run(impulse, STEP, UI, values)
    from_library = ami.run(impulse, STEP, UI, {})
    assert from_library.height == from_file.height
    assert from_library.h1_applied == from_file.h1_applied


# against the statistical model

synthetic_params = make_params


@pytest.fixture
def synthetic_channel(monkeypatch):
    t = np.arange(0, 20e-9, STEP)
    v = np.zeros_like(t)
    for level, middle in ((MAIN, 2e-9), (POST, 2e-9 + UI)):
        v += level * np.clip(1 - np.abs(t - middle) / UI, 0, None)
    monkeypatch.setattr(model, "pulse", lambda ui, vddq, term: (t, v, np.gradient(v, STEP)))
    monkeypatch.setattr(model, "eye_timing", lambda ui: 2e-9)


CODES = codes(dqs=0, trim=2, h1=17)


@pytest.mark.parametrize("jitter", [5e-12, 10e-12])
def test_matches_the_model_with_jitter(synthetic_channel, jitter):
    params = synthetic_params(jitter=jitter, vref=0.85)
    reference, _ = model.statistical_eye(params, CODES)
    eye = ami.eye(params, CODES, reference.odd)
    assert eye.height == pytest.approx(reference.height, abs=0.5e-3)
    assert eye.width_ui == pytest.approx(reference.width_ui, abs=0.005)
    assert eye.h1_applied == pytest.approx(reference.h1_applied, abs=1e-9)


@pytest.mark.parametrize("lags", [(-8e-12, 20e-12), (20e-12, -8e-12)])
def test_matches_the_model_with_memory_and_lags(synthetic_channel, lags):
    late = [405e-12 + 0.1 * UI] * 32
    params = synthetic_params(vref=0.85, lag_rise=lags[0], lag_fall=lags[1], memory=memory(0.1),
                              strobe_curve=late, odd_curve=late)
    reference, _ = model.statistical_eye(params, CODES)
    plain, _ = model.statistical_eye(synthetic_params(vref=0.85, strobe_curve=params.strobe_curve,
                                                      odd_curve=params.odd_curve), CODES)
    eye = ami.eye(params, CODES, reference.odd)
    assert abs(reference.height - plain.height) > 5e-3
    assert eye.height == pytest.approx(reference.height, abs=0.5e-3)
    assert eye.width_ui == pytest.approx(reference.width_ui, abs=0.005)


def test_jitter_moves_the_eye(synthetic_channel):
    narrow = ami.eye(synthetic_params(jitter=5e-12), CODES)
    wide = ami.eye(synthetic_params(jitter=10e-12), CODES)
    assert narrow.height - wide.height > 2e-3


def test_memory_and_common_lag_known_answers():
    # a tenth of each cursor moves to the bit two later; the DFE takes 0.9 h1 and leaves two taps
    held = run([MAIN, POST], h1=0.9 * POST, memory=0.1)
    assert held.height == pytest.approx(2 * (0.8 * MAIN - 0.1 * POST - QUARTER_TAIL * NOISE), abs=0.5e-3)
    # where every cursor is on a straight part of its triangle, a common lag samples earlier
    late = run([MAIN, POST], h1=POST, sampling_offset=0.1 * UI, lag_rise=20e-12, lag_fall=20e-12)
    early = run([MAIN, POST], h1=POST, sampling_offset=0.1 * UI - 20e-12)
    assert late.height == pytest.approx(early.height, abs=0.5e-3)


def test_impulse_gives_the_model_pulse_back():
    params = model.Params.load(CASE)
    impulse, interval = ami.impulse_response(params)
    _, v, _ = model.pulse(params.ui, params.vddq, params.term_ohm)
    assert interval == pytest.approx(STEP)
    assert np.abs(pulse_of(impulse) - v).max() < 1e-9 * np.abs(v).max() + 1e-12


def case_codes(params):
    """Codes at the strobe code nearest the eye centre, with the channel's h1 there."""
    dqs = int(np.argmin([abs(model.place(params, instant)[2]) for instant in params.strobe_curve]))
    _, instant, _ = model.place(params, params.strobe_curve[dqs])
    k, cursor, _ = model.taps(params, instant)
    return codes(dqs=dqs, h1=round(float(cursor[k == 1][0]) / params.step))


def test_parameters_follow_the_model():
    params = model.Params.load(CASE)
    trained = case_codes(params)
    for odd in (False, True):
        values = ami.parameters(params, trained, odd)
        plus, minus = (params.threshold(trained.ref[name]) for name in (("op", "om") if odd else ("ep", "em")))
        threshold = (plus + minus) / 2 - model.mid_level(params)
        assert values["vref_offset"] + values["slicer_offset"] == pytest.approx(threshold, abs=1e-12)
        assert values["h1"] == pytest.approx((plus - minus) / 2)
        where = model.place(params, model.phase_instant(params, trained.dqs, odd))[2]
        assert values["sampling_offset"] == pytest.approx(where * params.ui)
    assert values["noise"] == params.noise and values["jitter"] == params.jitter
    assert (values["lag_rise"], values["lag_fall"]) == (params.lag_rise, params.lag_fall)
    assert values["memory"] == pytest.approx(params.level_memory)


def test_project_channel_at_typical():
    params = model.Params.load(CASE)
    trained = case_codes(params)
    reference, _ = model.statistical_eye(params, trained)
    eye = ami.eye(params, trained, reference.odd)
    assert eye.height == pytest.approx(reference.height, abs=0.5e-3)
    assert eye.width_ui == pytest.approx(reference.width_ui, abs=0.005)
    assert model_bench.ami_error_pct(eye.height, reference.height) < 0.5


# bit by bit

def getwave(cursors, bits, **changes):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    files = ami.load()
    impulse = ramp_impulse(cursors)
    initializer = AMIModelInitializer(
        {"root_name": files.root_name, **QUIET, **changes}, info_params=files.reserved,
        channel_response=(ctypes.c_double * impulse.size)(*impulse), row_size=impulse.size,
        sample_interval=ctypes.c_double(STEP), bit_time=ctypes.c_double(UI))
    library = AMIModel(str(files.library))
    library.initialize(initializer)
    symbols = np.repeat(np.asarray(bits, float) - 0.5, PER_BIT)
    wave = fftconvolve(symbols, impulse * STEP)[:symbols.size]
    # one call, so that the clock times end at the library's own -1
    out, clocks, _ = library.getWave(wave, bits_per_call=len(bits))
    clocks = clocks[:np.argmax(clocks < 0)]
    return out, clocks + UI / 2, ami.parse_outputs(library.ami_params_out, files.root_name)


def test_getwave_slices_with_the_dfe():
    bits = np.random.default_rng(3).integers(0, 2, 64)
    out, instants, outputs = getwave([MAIN, POST], bits, h1=POST)
    assert np.diff(instants) == pytest.approx(UI, abs=1e-15)
    assert instants[0] == pytest.approx(outputs["sampling_time"], abs=1e-15)
    samples = np.round(instants / STEP).astype(int)
    levels = out[samples[samples < out.size]]
    expected = MAIN * (2 * bits[:levels.size] - 1)
    assert np.abs(levels[2:] - expected[2:]).max() < 1e-3


def test_getwave_jitter_spread():
    bits = np.random.default_rng(4).integers(0, 2, 200)
    _, instants, outputs = getwave([MAIN], bits, jitter=5e-12, seed=11)
    drift = instants - (outputs["sampling_time"] + UI * np.arange(instants.size))
    assert 3.5e-12 < drift.std() < 7e-12


# failures

def test_garbled_parameter_fails():
    with pytest.raises(ami.AmiError, match="not a number"):
        run([MAIN], noise="abc")
    with pytest.raises(ami.AmiError, match="must be"):
        run([MAIN], noise=-1e-3)
    with pytest.raises(ami.AmiError, match="has no parameters"):
        run([MAIN], gain=2)
    with pytest.raises(ami.AmiError, match="must be"):
        run([MAIN], lag_rise=200e-12)
    with pytest.raises(ami.AmiError, match="must be"):
        run([MAIN], memory=0.5)


def test_missing_library_fails(tmp_path):
    shutil.copy(ami.IBIS_FILE, tmp_path)
    shutil.copy(ami.IBIS_FILE.with_suffix(".ami"), tmp_path)
    with pytest.raises(ami.AmiError, match="missing"):
        ami.load(tmp_path / "krivt_rx.ibs")
    with pytest.raises(ami.AmiError, match="no IBIS file"):
        ami.load(tmp_path / "absent.ibs")


def test_garbled_ami_file_fails(tmp_path):
    for name in ("krivt_rx.ibs", "krivt_rx.so"):
        shutil.copy(ami.IBIS_FILE.parent / name, tmp_path)
    text = (ROOT / "ami" / "krivt_rx.ami").read_text()
    (tmp_path / "krivt_rx.ami").write_text(text.replace("(GetWave_Exists", "(GetWave_Exist"))
    with pytest.raises(ami.AmiError, match="GetWave_Exists"):
        ami.load(tmp_path / "krivt_rx.ibs")
    (tmp_path / "krivt_rx.ami").write_text(text[:len(text) // 2])
    with pytest.raises(ami.AmiError):
        ami.load(tmp_path / "krivt_rx.ibs")


@pytest.mark.parametrize("text", [
    "",
    "(krivt_rx (eye_height 0.1)(eye_width 0.6)(h1_applied 0.03))",
    "(krivt_rx (eye_height nan)(eye_width 0.6)(h1_applied 0.03)(sampling_time 1e-9))",
    "(krivt_rx (eye_height 0.1x)(eye_width 0.6)(h1_applied 0.03)(sampling_time 1e-9))",
    "(krivt_rx (eye_height 0.1)(eye_height 0.2)(eye_width 0.6)(h1_applied 0.03)(sampling_time 1e-9))",
    "(other (eye_height 0.1)(eye_width 0.6)(h1_applied 0.03)(sampling_time 1e-9))",
    "(krivt_rx (eye_height 0.1)(eye_width 0.6)(h1_applied 0.03)(sampling_time 1e-9)",
])
def test_garbled_outputs_fail(text):
    with pytest.raises(ami.AmiError):
        ami.parse_outputs(text, "krivt_rx")


def test_outputs_read():
    found = ami.parse_outputs("(krivt_rx (eye_height 0.19)(eye_width 0.62)(h1_applied 0.038)"
                              "(sampling_time 1.25e-09))", "krivt_rx")
    assert found == {"eye_height": 0.19, "eye_width": 0.62, "h1_applied": 0.038, "sampling_time": 1.25e-9}


# error figure

def test_error_pct_both_orders():
    assert model_bench.ami_error_pct(0.19, 0.2) == pytest.approx(5.0)
    assert model_bench.ami_error_pct(0.21, 0.2) == pytest.approx(5.0)
    assert model_bench.ami_error_pct(0.2, 0.21) == pytest.approx(100 / 21)


@pytest.mark.parametrize("heights", [(float("nan"), 0.2), (0.2, 0.0), (0.2, -0.1), (0.2, float("inf"))])
def test_error_pct_refuses_garbage(heights):
    with pytest.raises(model.ModelError):
        model_bench.ami_error_pct(*heights)


# files

def test_ami_file_parses():
    from pyibisami.ami.parser import parse_ami_file_contents

    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(
        (ROOT / "ami" / "krivt_rx.ami").read_text())
    assert (errors, warnings, root) == ([], [], "krivt_rx")
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert set(ami.OUTPUTS) <= {name for name, item in specific.items() if item.pusage == "Out"}


def test_ibis_file_parses():
    from pyibisami.ibis.file import IBISModel
    from pyibisami.ibis.model import RX_MODEL_TYPES, TX_MODEL_TYPES

    receiver = IBISModel(str(ROOT / "ami" / "krivt_rx.ibs"), model_types=RX_MODEL_TYPES)
    assert receiver.ibis_parsing_errors == "Success!"
    assert (receiver.mod, receiver.dll_file, receiver.ami_file) == ("krivt_rx_dq", "krivt_rx.so", "krivt_rx.ami")
    assert receiver.model.zin == pytest.approx(60.03, abs=0.01)
    assert receiver.model.ccomp[0] == pytest.approx(218.4e-15)
    assert receiver.model.spec_warnings == []

    driver = IBISModel(str(ROOT / "ami" / "krivt_rx.ibs"), model_types=TX_MODEL_TYPES)
    assert driver.mod == "pod40_driver"
    assert driver.model.zout == pytest.approx(40.0)
    assert driver.model.spec_warnings == []


def test_build_is_incremental():
    assert subprocess.run(["make", "-q", "-C", str(ROOT / "ami")], capture_output=True).returncode == 0


def test_garbled_ibis_file_fails(tmp_path):
    for name in ("krivt_rx.ami", "krivt_rx.so"):
        shutil.copy(ami.IBIS_FILE.parent / name, tmp_path)
    text = ami.IBIS_FILE.read_text()
    start, end = text.index("[Algorithmic Model]"), text.index("[End Algorithmic Model]")
    (tmp_path / "krivt_rx.ibs").write_text(text[:start] + text[end + len("[End Algorithmic Model]"):])
    with pytest.raises(ami.AmiError, match="no executable"):
        ami.load(tmp_path / "krivt_rx.ibs")
    (tmp_path / "krivt_rx.ibs").write_text(text.replace("[Component]     krivt_rx\n", ""))
    with pytest.raises(ami.AmiError, match="No component"):
        ami.load(tmp_path / "krivt_rx.ibs")


# model bench

# strobe code 8 samples the synthetic channel 0.016 UI from its eye centre
BYTE = [codes(dqs=8, trim=2, h1=17)] * training.LANES


def bench(monkeypatch, tmp_path, capsys, ibis_file, lanes=BYTE, compared=None, **changes):
    real_eye = ami.eye

    def ami_eye(params, trained, odd):
        if compared is not None:
            compared.append((trained, odd))
        return real_eye(params, trained, odd, ibis_file)

    monkeypatch.setattr(model, "characterise", lambda *args, **kwargs: synthetic_params(**changes))
    monkeypatch.setattr(training, "train", lambda params, run_dir, seed: (list(lanes), {"status": 2}))
    monkeypatch.setattr(ami, "eye", ami_eye)
    status = model_bench.main(["--corner", "typical", "--run-dir", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def with_odd_h1(h1):
    """Codes of the byte's other lanes with the odd phase's h1 code changed."""
    changed = codes(dqs=8, trim=2, h1=17)
    changed.ref.update(op=2 + h1, om=2 - h1)
    return changed


def test_bench_prints_the_error(synthetic_channel, monkeypatch, tmp_path, capsys):
    status, figures, log = bench(monkeypatch, tmp_path, capsys, ami.IBIS_FILE)
    assert status == 0
    assert list(figures) == ["eye_height_mv", "eye_width_ui", "ami_error_pct"]
    assert float(figures["ami_error_pct"]) < 0.5
    assert log.count("model: lane ") == 16


def test_bench_takes_the_lowest_lane_and_compares_at_its_codes(synthetic_channel, monkeypatch, tmp_path, capsys):
    # an h1 code of 26 in place of 17 over-corrects the channel's 31 mV h1 by 42 mV
    lanes = list(BYTE)
    lanes[5] = with_odd_h1(26)
    compared = []
    status, figures, log = bench(monkeypatch, tmp_path, capsys, ami.IBIS_FILE, lanes, compared)
    assert status == 0
    assert compared == [(lanes[5], True)]
    assert float(figures["ami_error_pct"]) < 0.5
    line = next(line for line in log.splitlines() if line.startswith("model: lane 5 odd phase"))
    assert f": {figures['eye_height_mv']} mV by" in line
    assert "op +28 om -24" in line
    assert f"lowest eye {figures['eye_height_mv']} mV at lane 5 odd phase" in log
    assert float(figures["eye_height_mv"]) == pytest.approx(80.3, abs=1.0)


def test_bench_fails_without_the_library(synthetic_channel, monkeypatch, tmp_path, capsys):
    status, figures, _ = bench(monkeypatch, tmp_path, capsys, tmp_path / "absent.ibs")
    assert status == 1
    assert list(figures) == ["eye_height_mv", "eye_width_ui"]


def test_bench_with_a_closed_eye_leaves_the_error_unprinted(synthetic_channel, monkeypatch, tmp_path, capsys):
    status, figures, _ = bench(monkeypatch, tmp_path, capsys, ami.IBIS_FILE, vref=0.6)
    assert status == 0
    assert list(figures) == ["eye_height_mv", "eye_width_ui"]
    assert float(figures["eye_height_mv"]) < 0


def test_bench_with_one_lane_closed_leaves_the_error_unprinted(synthetic_channel, monkeypatch, tmp_path, capsys):
    lanes = list(BYTE)
    lanes[3] = with_odd_h1(46)
    compared = []
    status, figures, log = bench(monkeypatch, tmp_path, capsys, ami.IBIS_FILE, lanes, compared)
    assert status == 0
    assert list(figures) == ["eye_height_mv", "eye_width_ui"]
    assert float(figures["eye_height_mv"]) < 0 and float(figures["eye_width_ui"]) == 0
    assert compared == []
    assert "eye at lane 3 odd phase is closed" in log


# strict parameter reader

def init_raw(text, cursors=(MAIN, POST)):
    """AMI_Init called straight, with a parameter string that pyibis-ami would not write."""
    library = ctypes.CDLL(str(ami.IBIS_FILE.with_suffix(".so")))
    library.AMI_Init.restype = ctypes.c_long
    impulse = ramp_impulse(list(cursors))
    outputs, message, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    status = library.AMI_Init((ctypes.c_double * impulse.size)(*impulse), ctypes.c_long(impulse.size),
                              ctypes.c_long(0), ctypes.c_double(STEP), ctypes.c_double(UI),
                              ctypes.c_char_p(text.encode()), ctypes.byref(outputs), ctypes.byref(handle),
                              ctypes.byref(message))
    text = (message.value or b"").decode()
    if status == 1:
        library.AMI_Close(handle)
    return status, text


def test_well_formed_string_is_taken():
    assert init_raw("(krivt_rx (h1 0.03) (noise 0.002))")[0] == 1


@pytest.mark.parametrize("text, words", [
    ("(krivt_rx (h1 0.03)", "unbalanced"),
    ("(krivt_rx (h1 0.03)))", "unbalanced"),
    ("(krivt_rx (h1 0.03) (h1 0.02))", "given twice"),
    ("(krivt_tx (h1 0.03))", "root name 'krivt_tx'"),
    ("(krivt_rx (gain 2))", "unknown parameter"),
])
def test_malformed_string_fails_with_a_message(text, words):
    status, message = init_raw(text)
    assert status == 0
    assert message.startswith("krivt_rx:") and words in message


def ami_ranges():
    files = ami.load()
    ranges = {}
    for name, parameter in files.model_specific.items():
        if parameter.pusage == "In" and parameter.pformat == "Range":
            ranges[name] = (float(parameter.pmin), float(parameter.pmax))
    return ranges


def test_every_range_of_the_ami_file_is_held_at_both_ends():
    ranges = ami_ranges()
    assert {"h1", "slicer_offset", "noise", "jitter", "ber", "sampling_offset", "memory", "seed"} <= set(ranges)
    for name, (low, high) in ranges.items():
        for value in (low, high):
            text = f"{int(value)}" if name == "seed" else f"{value!r}"
            status, message = init_raw(f"(krivt_rx ({name} {text}))")
            assert status == 1, f"{name} {text}: {message}"
        width = high - low
        for value in (low - 0.01 * width, high + 0.01 * width):
            text = f"{int(round(value)) - (1 if value < low else -1)}" if name == "seed" else f"{value!r}"
            status, message = init_raw(f"(krivt_rx ({name} {text}))")
            assert status == 0 and "must be" in message, f"{name} {text} taken"


def test_eye_holds_at_the_lowest_rate_and_noise():
    # the eye at the range's lowest rate and noise is a known answer of the noise tail
    status, message = init_raw("(krivt_rx (h1_trained False) (h1 0.0) (vref_offset 0) (ber 1e-14) (noise 0.001)"
                               " (jitter 0))", cursors=(MAIN,))
    assert status == 1, message
    height = float(message.split("eye ")[1].split(" mV")[0]) * 1e-3
    assert height == pytest.approx(2 * (MAIN - norm.isf(1e-14) * 1e-3), abs=0.5e-3)
    # below the range the rate is refused, never turned into a negative eye
    assert init_raw("(krivt_rx (ber 1e-16))")[0] == 0
    assert init_raw("(krivt_rx (noise 0.0002))")[0] == 0


def test_other_channel_h1_is_the_channel_own_cursor():
    """A single-pole line (time constant 400 ps) typed in here, not the project's channel, through
    pyibis-ami: the trained h1 is the pulse response one UI after the sampling instant."""
    tau = 400e-12
    t = np.arange(0, 30 * UI, STEP)
    start = 2 * UI
    impulse = np.where(t >= start, np.exp(-(t - start) / tau) / tau, 0.0)

    def pulse(time):
        def step(x):
            return np.where(x >= start, 1 - np.exp(-(x - start) / tau), 0.0)
        return float((step(time) - step(time - UI)) / 2)

    eye = ami.run(impulse, STEP, UI, {**QUIET, "h1_trained": True, "h1_step": 0.0})
    expected = pulse(eye.sampling_time + UI)
    assert expected > 0.05
    assert eye.h1_applied == pytest.approx(expected, rel=0.01)
    # a doubled time constant gives a larger h1
    slow = np.where(t >= start, np.exp(-(t - start) / (2 * tau)) / (2 * tau), 0.0)
    assert ami.run(slow, STEP, UI, {**QUIET, "h1_trained": True, "h1_step": 0.0}).h1_applied > eye.h1_applied
