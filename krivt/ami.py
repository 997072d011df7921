"""IBIS-AMI receiver model (ami/, built by `make ami`) run through pyibis-ami on the model's channel."""

import ctypes
import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from . import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
IBIS_FILE = ROOT / "build" / "ami" / "krivt_rx.ibs"
OUTPUTS = ("eye_height", "eye_width", "h1_applied", "sampling_time")


class AmiError(RuntimeError):
    pass


@dataclass
class AmiEye:
    height: float           # V, at the target rate about the threshold
    width_ui: float
    h1_applied: float       # V
    sampling_time: float    # s, on the impulse response's axis
    impulse_out: np.ndarray
    message: str


@dataclass
class Files:
    library: pathlib.Path
    parameters: pathlib.Path
    root_name: str
    reserved: dict
    model_specific: dict


def load(ibis_file=IBIS_FILE):
    """The receiver's library and .ami file as the .ibs file names them, both checked."""
    from pyibisami.ami.parser import parse_ami_file_contents
    from pyibisami.ibis.file import IBISModel
    from pyibisami.ibis.model import RX_MODEL_TYPES

    ibis_file = pathlib.Path(ibis_file)
    if not ibis_file.is_file():
        raise AmiError(f"no IBIS file {ibis_file} (run make ami)")
    try:
        ibis = IBISModel(str(ibis_file), model_types=RX_MODEL_TYPES)
    except Exception as error:
        raise AmiError(f"{ibis_file}: {error}") from error
    if not ibis.dll_file or not ibis.ami_file:
        raise AmiError(f"{ibis_file}: the receiver model {ibis.mod} names no executable for this platform")
    library, parameters = ibis.dll_path, ibis.ami_path
    for path in (library, parameters):
        if not path.is_file():
            raise AmiError(f"{path} named by {ibis_file} is missing (run make ami)")

    try:
        errors, _, root_name, _, reserved, model_specific = parse_ami_file_contents(parameters.read_text())
    except RuntimeError as error:
        raise AmiError(f"{parameters}: {error}") from error
    if errors:
        raise AmiError(f"{parameters}: {'; '.join(errors)}")
    return Files(library, parameters, str(root_name), reserved, model_specific)


def impulse_response(params):
    """Channel impulse response at the pad on the pulse response's 1 ps grid, for AMI's convention
    of a +/-0.5 input per bit: a unit input step gives the pad's full swing. The step is the sum of
    the model's pulses one UI apart, so the library's UI-wide integral gives the pulse back."""
    t, v, _ = model.pulse(params.ui, params.vddq, params.term_ohm)
    interval = t[1] - t[0]
    samples_per_bit = params.ui / interval
    if abs(samples_per_bit - round(samples_per_bit)) > 1e-6:
        raise AmiError(f"UI {params.ui} s is not a whole number of {interval} s samples")
    samples_per_bit = int(round(samples_per_bit))

    step = np.array(v, dtype=float)
    for start in range(samples_per_bit, step.size, samples_per_bit):
        step[start:] += v[:step.size - start]
    impulse = 2 * np.diff(step, prepend=0.0) / interval
    return impulse, interval


def parameters(params, codes, odd=False):
    """AMI parameter values of the statistical model at its corner for one phase at the trained
    codes: h1 as the trim codes apply it, the threshold's distance from the pad's middle level,
    the strobe code's sampling offset and the converter's sampling lags and memory."""
    threshold, applied = model.phase_thresholds(params, codes, odd)
    _, _, where = model.place(params, model.phase_instant(params, codes.dqs, odd))
    return {
        "h1_trained": False,
        "h1": applied,
        "h1_step": params.step,
        "vref_offset": params.vref - model.mid_level(params),
        "slicer_offset": threshold,
        "noise": params.noise,
        "jitter": params.jitter,
        "ber": model.BER,
        "sampling_offset": where * params.ui,
        "lag_rise": params.lag_rise,
        "lag_fall": params.lag_fall,
        "memory": params.level_memory,
    }


def parse_outputs(text, root_name):
    """Figures of an AMI_parameters_out string. Each of OUTPUTS must be there once, as a finite number."""
    match = re.fullmatch(rf"\s*\(\s*{re.escape(root_name)}\s*((?:\(\s*\w+\s+[^()\s]+\s*\)\s*)*)\)\s*", text or "")
    if not match:
        raise AmiError(f"garbled AMI_parameters_out: {text!r}")
    found = {}
    for name, value in re.findall(r"\(\s*(\w+)\s+([^()\s]+)\s*\)", match.group(1)):
        if name in found:
            raise AmiError(f"AMI_parameters_out gives {name} twice: {text!r}")
        try:
            found[name] = float(value)
        except ValueError:
            raise AmiError(f"AMI_parameters_out: {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise AmiError(f"AMI_parameters_out: {name} is not finite: {value!r}")
    missing = [name for name in OUTPUTS if name not in found]
    if missing:
        raise AmiError(f"AMI_parameters_out lacks {', '.join(missing)}: {text!r}")
    return found


def run(impulse, interval, ui, values, ibis_file=IBIS_FILE):
    """AMI_Init on one impulse response with the given Model_Specific values."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    files = load(ibis_file)
    unknown = set(values) - set(files.model_specific)
    if unknown:
        raise AmiError(f"{files.parameters} has no parameters {sorted(unknown)}")
    impulse = np.ascontiguousarray(impulse, dtype=float)
    initializer = AMIModelInitializer(
        {"root_name": files.root_name, **values}, info_params=files.reserved,
        channel_response=(ctypes.c_double * impulse.size).from_buffer_copy(impulse),
        row_size=impulse.size, sample_interval=ctypes.c_double(interval), bit_time=ctypes.c_double(ui))
    try:
        library = AMIModel(str(files.library))
    except OSError as error:
        raise AmiError(f"cannot load {files.library}: {error}") from error
    library.initialize(initializer)
    message = (library.msg or b"").decode(errors="replace")
    if message.startswith("krivt_rx:"):
        raise AmiError(f"AMI_Init failed: {message}")
    outputs = parse_outputs(library.ami_params_out, files.root_name)
    return AmiEye(height=outputs["eye_height"], width_ui=outputs["eye_width"],
                  h1_applied=outputs["h1_applied"], sampling_time=outputs["sampling_time"],
                  impulse_out=np.array(library.initOut), message=message)


def eye(params, codes, odd=False, ibis_file=IBIS_FILE):
    """The AMI model's eye on the model's channel and parameters at the params' corner, for one
    phase at the trained codes."""
    impulse, interval = impulse_response(params)
    return run(impulse, interval, params.ui, parameters(params, codes, odd), ibis_file)
