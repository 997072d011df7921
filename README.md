# KRIVT

KRIVT is the read-data receiver of a DDR4-style DRAM controller PHY in IHP SG13G2 1.2 V CMOS. It
takes one DQ bit and its strobe at 1.6 Gb/s NRZ with half-rate clocking and delivers 16-bit words
at 100 MHz. The slicers work in the time domain: each samples the pad and VREF onto MIM capacitors
by bottom-plate sampling, turns the voltage difference into a time difference with a top-plate
ramp, and a time comparator decides which edge came first. A one-tap loop-unrolled DFE picks
between two speculative slicers per phase, and the same trim delay that carries plus or minus h1
cancels each slicer's offset.

```
 dq ──┬── rx_term (60 ohm to VDDQ)
      ├── even slicer+ ─┐                     even: samples on the delayed strobe's rising edge
      ├── even slicer− ─┴─ dfe_mux ─┐         odd:  samples on its falling edge
      ├── odd  slicer+ ─┐           ├── deserializer 1:16 ── word[15:0], word_clk
      └── odd  slicer− ─┴─ dfe_mux ─┘
 dqs_t/c ── strobe_pads (60 ohm each, once per byte)
         └─ dqs_amp ── dqs_delay (5-bit) ── phase_gen ×2 ── slicer, mux and deserializer clocks
 vddq ── vref_gen (0.70 VDDQ)          bias ── ramp, trim_delay, dqs_delay, dqs_amp
```

## Results

The slicer core is drawn (layout/slicer_core.tcl) and every bench simulates its extracted
netlist; the other blocks are schematics. The figures are from `signoff run` on every
configuration in a clean-clone CI run on commit a3b0330. At every corner the lane bench
characterises the blocks, builds the model, trains the byte-lane RTL on the model in Icarus and
runs the transistor lane with the codes the logic found. Eye height and width are model
estimates at 1e-12 with 2 mV rms noise and 5 ps rms DQ-to-DQS jitter. A lane run of about 175
bits shows that the lane carries PRBS7, not an error rate.

| figure | limit | typical | slow | fast | run, view |
|---|---|---|---|---|---|
| PRBS7 bits received wrong at 1.6 Gb/s | 0 | 0 | 0 | 0 | lane bench, extracted core |
| bits compared (bits simulated) | at least 127 | 144 (173) | 144 (175) | 144 (172) | lane bench |
| energy per bit, clock buffers in, termination out | at most 8 pJ/bit at typical | 7.27 pJ/bit | 6.29 pJ/bit | 8.60 pJ/bit | lane bench, extracted core |
| model eye against the transistors' on the same bits | at most 20% | 10.87% | 10.94% | 6.88% | lane bench, extracted core and model |
| eye height at 1e-12 after h1, lowest of the byte's 8 lanes by 2 phases | at least 60 mV | 126.4 mV | 86.8 mV | 101.5 mV | model bench, model estimate |
| eye width at 1e-12 after h1, narrowest of the 16 | at least 0.35 UI | 0.598 UI | 0.556 UI | 0.548 UI | model bench, model estimate |
| slicer core decision time | at most 600 ps | 477.9 ps | 588.7 ps | 407.6 ps | core bench, extracted |
| slicer core DRC errors, LVS | 0, match | 0, match |  |  | signoff/slicer_core.toml, layout |
| offset after the trim search, worst of 10 samples | at most 10 mV | 3.1 mV | 4.4 mV | 5.6 mV | offset bench, extracted core |
| slicer memory, trim codes 0 and +-63 | at most 3 mV | 2.5 mV | 2.5 mV | 1.25 mV | memory bench, extracted core |
| trim reach, smaller side | at least 40 mV | 172.6 mV | 173.1 mV | 171.5 mV | trim bench, extracted core |
| h1 reach | at least 120 mV | 215.3 mV | 212.4 mV | 164.4 mV | h1 bench, extracted core |
| largest h1 step up to 120 mV | at most 8 mV | 5.56 mV | 6.94 mV | 4.06 mV | h1 bench, extracted core |
| largest h1 step up to 120 mV from trim code 0, both slicers | at most 8 mV | 5.56 mV | 6.94 mV | 5.08 mV | h1 bench, extracted core |
| DR1 case, decision ahead of retime | at least 80 ps | 200.4 ps | 99.7 ps | 260.9 ps | h1 bench, extracted core |
| applied h1 against the trained levels (DR7), pad at 200 and 120 mV | at most 1 code | 0.18 | 0.34 | 0.67 | h1 bench, extracted core |
| the same at the channel's (1, 1) and (1, 0) levels | at most 1 code | 0.42 | 0.58 | 3.93 | h1 bench, extracted core |
| logic bench failures (cases) | 0 (at least 4) | 0 (13) |  |  | logic bench, RTL in Icarus on the typical model |
| unknown output bits after reset (checked) | 0 (at least 100) | 0 (4852) |  |  | reset bench, RTL in Icarus |
| AMI model's eye height against the model's | at most 5% | 0.000% | 0.065% | 1.018% | model bench, model estimate |
| router violations, setup and hold slack at slow and fast | 0, at least 0 ns | not measured |  |  | flow bench (stopped at 15 minutes) |
| PRBS7 bits received wrong at 2 Gb/s (compared) | stretch | 0 (144) | not measured | 0 (144) | lane_2g bench, extracted core |

The drawn core is 4081 um2. All four planted faults are built, two in circuits (one of them,
VREF tapped one unit low, moves the model's eye height), one in the logic and one in the layout,
and each is caught. The lane now carries PRBS7 at every corner. The slicer keeps at most 2.5 mV of
its last decision at the trim extremes, and the model's eye lies within 11% of the transistors'
at every corner. Gain 2 gives 1.41 to 1.58 times the gain-1 conversion over the levels it serves,
against 2; the h1 that the logic derives from its gain-2 levels is within 0.7 codes at the h1
bench's static levels and within 0.6 codes at the channel's own levels at typical and slow, but
3.9 codes off at fast, against one. The model's eye at 1e-12 is at least 86.8 mV high and 0.548 UI
wide on every lane and phase. The strobe line's stages do not settle between edges at slow (148.6 ps
of duty error, 3.04 ns at code 0, 17 of 32 codes carrying a 1 GHz strobe), and a line of
rising-edge stages that settles far better was not kept, because it took the lane's energy to
8.26 pJ/bit. The phase generators take 2.4 mW each at typical, and the logic's OpenROAD flow
stops at its bench's 15 minutes before detailed routing, so its three rows are not measured. At
2 Gb/s the lane makes no error at typical and fast. `make crossed` runs the block benches and
the lane at crossed corners: the lane receives every bit with VDD and VDDQ at opposite ends of
their ranges, and at slow and 0 C it stops, because the strobe line loses edges there. Rows not
met are listed in `signoff/pending` with their figures, and CI prints that list with its wall
and CPU time (3021 s and 285.0 CPU minutes in the run above, against about 200). The datasheet has every row of the specification at each corner, the
drawn core, the slicer benches, the block figures, the training codes and trace, the register
map, the AMI model, the flow, power by block and the CPU cost of each bench.

## Using it

| command | what it does |
|---|---|
| `make lane` | sets up the Python environment, runs the trained PRBS7 lane at the typical corner (`CORNER=slow` or `fast` for the others), prints the result and writes the pad eye to `build/lane/eye_typical.png` |
| `make test` | sets up the environment, runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make model` | the model bench at `CORNER`: block runs and the statistical eye |
| `make logic`, `make reset` | the byte-lane logic's self-checking bench and its reset test in Icarus |
| `make crossed` | every block bench at the crossed corners and the lane at the two supply crossings and at slow and 0 C, written to doc/crossed_corners.rst (outside CI; `NETLIST=` takes the leaf cells from a netlist that signoff wrote, with the drawn core's extraction) |
| `make layout` | draws the slicer core with Magic into build/layout/slicer_core.gds (`make layout-png` renders doc/slicer_core_layout.png) |
| `make ami` | builds the IBIS-AMI model into build/ami/ |
| `make flow` | runs krivt_byte through the stock OpenROAD flow into build/flow and prints its router violations and slacks |

The 2 Gb/s lane runs at one corner as `.venv/bin/python -m krivt.lane --rate-gbps 2.0 --corner
slow`. `make rows RUN=...` regenerates the datasheet's table of every
row from the last sign-off run. `make bench-CELL` runs one leaf's bench at `CORNER` (default typical), `make channel` regenerates
the channel netlist and its loss plot, `make model-params` regenerates the typical model
parameters that the logic bench uses, and `make training-trace` the training plot.

## Tools

The project needs ngspice, Magic (which draws the slicer core and, with KLayout and netgen, serves signoff's layout checks), the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (`iverilog` and
`vvp`), Python 3.11 with the packages of `requirements.txt` (installed into `.venv` by the make
targets, cocotb among them), and `signoff`, the project's sign-off tool. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## IBIS-AMI model for board teams

`make ami` builds the receiver's IBIS-AMI model with g++ into `build/ami/`, where the three files
that ship sit together: `krivt_rx.ibs` (IBIS 5.0, the receiver pin `krivt_rx_dq` with 60 ohm to
VDDQ and 218 fF of pad capacitance, its `[Algorithmic Model]`, and the 40 ohm pseudo-open-drain
driver `pod40_driver` that the project's channel model uses), `krivt_rx.ami` (the parameters)
and `krivt_rx.so` (the library for Linux on x86-64). The model takes the channel's impulse
response at the DQ pad and works as the statistical model does: it places the sampling instant
where the pulse opens most, takes h1 out with the one-tap DFE, and finds the eye at the BER target
about the decision threshold with Gaussian noise on every decision and Gaussian DQ-to-DQS jitter
on every sampling instant. `AMI_Init` returns the equalised impulse response and the eye height
and width in `AMI_parameters_out`, and `AMI_GetWave` runs the slicer and the DFE bit by bit on a
waveform. The eye is a model estimate that holds the noise and jitter set by the parameters and
nothing else of the transistors.

The impulse response is in V/s for a 1 V input step. pyibis-ami 10.0 loads the model like this,
with `impulse` a NumPy array sampled every `dt` seconds:

```python
import ctypes

from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.model import RX_MODEL_TYPES

ibis = IBISModel("build/ami/krivt_rx.ibs", model_types=RX_MODEL_TYPES)
_, _, root, _, reserved, _ = parse_ami_file_contents(ibis.ami_path.read_text())
initializer = AMIModelInitializer(
    {"root_name": root, "noise": 2e-3, "jitter": 5e-12}, info_params=reserved,
    channel_response=(ctypes.c_double * impulse.size)(*impulse), row_size=impulse.size,
    sample_interval=ctypes.c_double(dt), bit_time=ctypes.c_double(625e-12))
receiver = AMIModel(str(ibis.dll_path))
receiver.initialize(initializer)
print(receiver.ami_params_out)      # eye_height, eye_width, h1_applied, sampling_time
equalised = receiver.initOut        # impulse response after the DFE
```

| parameter | usage | default | effect |
|---|---|---|---|
| `h1_trained` | In | True | takes h1 from the channel's post cursor at the sampling instant, rounded to `h1_step` as training finds it; False applies `h1` |
| `h1` | In | 0.038 V | DFE tap applied when `h1_trained` is False (-0.2 to 0.2 V) |
| `h1_step` | In | 6.18 mV | trim step that a trained h1 is rounded to (0 takes h1 exactly) |
| `vref_offset` | In | -3.5 mV | VREF less the middle of the pad's two DC levels |
| `slicer_offset` | In | 0 V | offset left after the trim (-0.2 to 0.2 V); the eye is taken about `vref_offset + slicer_offset` |
| `noise` | In | 2 mV rms | Gaussian noise at the pad, drawn for every decision (1 to 20 mV) |
| `jitter` | In | 5 ps rms | Gaussian DQ-to-DQS jitter, drawn for every sampling instant (0 to 50 ps) |
| `ber` | In | 1e-12 | error rate at which the eye is taken (1e-14 to 1e-3) |
| `sampling_offset` | In | 0 s | sampling instant after the eye centre that the receiver finds (-312.5 to 312.5 ps) |
| `lag_rise` | In | 0 s | the converter's sampling lag for a rising pad: the pad is held as it was this long before the sampling instant (-100 to 100 ps) |
| `lag_fall` | In | 0 s | the same for a falling pad (-100 to 100 ps) |
| `memory` | In | 0 | part of the converter's last sample, one strobe period before, that it holds in the next (-0.2 to 0.2) |
| `seed` | In | 7 | seed of the noise and jitter drawn in `AMI_GetWave` (0 to 1,000,000) |
| `ui` | Info | 625 ps | unit interval the receiver is built for; the model uses the simulator's bit time |
| `eye_height`, `eye_width` | Out | | eye height in V and open width in UI at `ber` |
| `h1_applied`, `sampling_time` | Out | | DFE tap in V, and the sampling instant after the first sample of the impulse response |

`h1_step` and `vref_offset` carry a value for each corner, and their defaults are the typical
corner's: at slow `h1_step` is 9.07 mV and `vref_offset` 11.7 mV, at fast 4.41 mV and -22.0 mV. The
model bench runs the library through pyibis-ami at every corner on the project's channel and
prints `ami_error_pct`, its eye height against the statistical model's. That agreement holds
with `lag_rise`, `lag_fall` and `memory` set as the model bench sets them, from the statistical
model's parameters at the corner; at their defaults of 0 the eye leaves out the converter's
sampling lags and memory. The waveform and clock-time conventions are given in more detail in the model's own notes
(IBIS-AMI model of the receiver, section Conventions).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per leaf, slicer_core among them, and the levels slicer, krivt_rx and strobe_pads |
| layout/ | the Magic script that draws slicer_core and the script that renders its plot |
| benches/ | one ngspice bench per leaf, the slicer core's decision-time bench, the crossed corners and the generated channel netlist |
| rtl/ | the byte-lane logic krivt_byte in SystemVerilog, with its word FIFO and PRBS7 checker |
| flow/ | the OpenROAD flow script, configuration and SDC of krivt_byte |
| ami/ | the IBIS-AMI model's C++ sources, its .ami and .ibs files and Makefile |
| krivt/ | the channel model, block characterisation, statistical model, training run, the lane, model, logic and reset benches and their measurements |
| tests/ | unit tests, the logic's cocotb bench (tests/logic), the typical model parameters (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossed-corner report and plots |
