"""Corner set-up and ngspice runs for the KRIVT decks."""

import os
import pathlib
import re
import subprocess
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "krivt.limits.toml"

LEAVES = [
    "rx_term", "vref_gen", "bias", "dqs_amp", "dqs_delay", "phase_gen",
    "vtc", "ramp", "trim_delay", "time_comparator", "dfe_mux", "deserializer", "slicer_core",
]
LEVELS = ["slicer", "krivt_rx", "strobe_pads"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MEASURE_ERROR = re.compile(r"error:\s+measure\s+(\w+)\s", re.IGNORECASE)
FATAL = re.compile(r"(^|\s)(error|fatal)\b|could not find|unknown subckt|singular matrix|"
                   r"timestep too small|no such|not found", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)

    @property
    def vddq(self):
        return float(self.params.get("vddq", self.vdd))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / KIT).is_dir():
        raise SpiceError(f"PDK_ROOT does not hold {KIT}: {root!r}")
    return pathlib.Path(root)


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
            temp=float(entry["temp"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
            hbt=entry.get("hbt", "typ"), params=dict(entry.get("params", {})))
    if not found:
        raise SpiceError(f"no corner in {path}")
    return found


def corner_from_env():
    """The corner signoff runs us at, or None outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return None
    params = {"vddq": float(os.environ.get("SIGNOFF_VDDQ", os.environ["SIGNOFF_VDD"]))}
    return Corner(name=name, process=os.environ["SIGNOFF_PROCESS"],
                  vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                  res=os.environ.get("SIGNOFF_RES", "typ"), cap=os.environ.get("SIGNOFF_CAP", "typ"),
                  hbt=os.environ.get("SIGNOFF_HBT", "typ"), params=params)


def header_text(corner):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{'tt' if corner.process == 'tt' else corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def stdcell_netlist():
    return pdk_root() / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def cells_text(names=LEAVES, strict=True):
    """The leaf cells as signoff's netlist holds them. Outside a full lane a missing leaf is left
    out, and ngspice then stops on the unknown subcircuit if a deck needs it."""
    parts = []
    for name in names:
        path = ROOT / "circuits" / f"{name}.sp"
        if path.is_file():
            parts.append(path.read_text())
        elif strict:
            raise SpiceError(f"missing cell {path}")
    return "\n".join(parts)


@dataclass
class Setting:
    """Where a bench gets its models and cells: from signoff, or made here for one corner."""
    corner: Corner
    header: pathlib.Path
    netlist: pathlib.Path
    run_dir: pathlib.Path

    def includes(self, levels=LEVELS):
        lines = [f".include {self.header}", f".include {stdcell_netlist()}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'circuits' / (level + '.sp')}" for level in levels
                  if (ROOT / "circuits" / f"{level}.sp").is_file()]
        return "\n".join(lines) + "\n"


def setting(run_dir=None, corner_name="typical", strict=True, corner_file=LIMITS, netlist=None):
    """Models and cells for one corner. Outside signoff the leaf cells are the schematics, or
    the text of netlist, such as the one signoff writes with the drawn core's extraction."""
    env_corner = corner_from_env()
    if env_corner is not None:
        return Setting(env_corner, pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                       pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                       pathlib.Path(run_dir or os.environ["SIGNOFF_DIR"]))
    table = corners(corner_file)
    if corner_name not in table:
        raise SpiceError(f"unknown corner {corner_name!r}; known: {', '.join(table)}")
    run_dir = pathlib.Path(run_dir or ROOT / "build" / "run" / corner_name).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_text(table[corner_name]))
    if netlist is not None:
        netlist = pathlib.Path(netlist)
        if not netlist.is_file():
            raise SpiceError(f"no netlist {netlist}")
        cells = netlist.read_text()
        if ".subckt" not in cells.lower():
            raise SpiceError(f"{netlist} holds no subcircuit")
    else:
        cells = cells_text(strict=strict)
    cells_path = run_dir / "cells.spice"
    cells_path.write_text(cells)
    return Setting(table[corner_name], header, cells_path, run_dir)


def spiceinit_text():
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    text = source.read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(pdk_root() / KIT)).replace("$PDK_ROOT", str(pdk_root()))
    return text + "\nset num_threads=1\n"


def log_problems(log, may_fail=()):
    """Lines of an ngspice log that void its run. A measure that the bench's search expects to
    fail may print both its 'failed' line and its 'out of interval' error."""
    problems = []
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.lstrip().startswith("warning:") and "stepping failed" in lowered:
            # gmin or source stepping that gave way to the next method; a final failure
            # still ends in an error line
            continue
        expected = MEASURE_ERROR.search(line)
        if expected and expected.group(1) in may_fail:
            continue
        if "failed" in lowered and not any(word in line for word in may_fail):
            problems.append(line.strip())
        elif FATAL.search(line) and "warning" not in lowered:
            problems.append(line.strip())
    return problems


def run(deck, run_dir, name, may_fail=(), timeout=3600):
    """Run one deck in its own folder and return the figures it echoed as `name = number`."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    log_path.write_text(log)
    problems = log_problems(log, may_fail)
    if done.returncode != 0:
        problems.append(f"ngspice exit {done.returncode}")
    if problems:
        raise SpiceError(f"{name}: see {log_path}: " + "; ".join(problems[:5]))
    return figures_in(log, name)


def figures_in(text, name):
    """The figures a run printed as `name = number`; a figure that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SpiceError(f"{name}: unreadable figure {line.strip()!r}") from error
    return figures
