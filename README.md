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

All figures below come from the schematic (no layout is drawn yet) at the typical corner
(tt, 1.2 V, 27 C). The lane figures are from the lane bench, run by `signoff run
signoff/krivt.toml` (bench lane at typical) and by `make lane`; the bench sets its codes from its
own block runs at the same corner, because the training logic is not built yet. Eye height and
width from the statistical model, the other corners and the extracted slicer core are not
measured yet.

| figure | limit | result | run, view |
|---|---|---|---|
| PRBS7 bits received wrong at 1.6 Gb/s | 0 | 0 | lane bench, typical, schematic |
| bits compared (bits simulated) | at least 127 | 144 (184) | lane bench, typical, schematic |
| energy per bit, clock buffers in, termination out | at most 8 pJ/bit | 3.74 pJ/bit | lane bench, typical, schematic |
| word bit order at dqs codes 0 and 31 | no error | 0 errors in 144 of 184 bits at each | `make word-order` runs, typical, schematic; their waveforms read again after the bench's word sampling instant was corrected |
| channel loss at 800 MHz | 9 dB | 9.000 dB | `make channel`, model |
| converter gain at gain 1 | 1.3 to 2.2 mV/ps | 1.63 mV/ps | lane bench's slicer run, typical, schematic |
| trim step, input-referred | 2.6 to 3.2 mV | 2.81 mV | lane bench's slicer run, typical, schematic |
| conversion window slack (VREF + 160 mV) | at least 0 ps (slow) | -78 ps at typical, unmet | `make bench-vtc`, typical, schematic |

The same bench also runs at the slow and fast corners, where nothing is signed off yet. At fast it
receives 144 bits with no error (4.49 pJ/bit). At slow every bit comes out 0 (67 errors in 144
bits), because the conversion still outlasts the retime edge there; prbs_errors stays pending for
this and for the extracted slicer core. prbs_bits (at least 127 bits compared) is met at all three
corners on the schematic lane, so it no longer stands in `signoff/pending`; its requirement of
extracted slicer cores is held open by the `slicer_core` row.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Using it

Two commands do everything on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make lane` | sets up the Python environment, runs the PRBS7 lane at the typical corner (`CORNER=slow` or `fast` for the others), prints the PRBS result and writes the pad eye to `build/lane/eye_typical.png` |
| `make test` | sets up the environment, runs the unit tests and `signoff run signoff/krivt.toml` |

`make bench-CELL` runs one leaf's bench at `CORNER` (default typical), and `make channel`
regenerates the channel netlist and its loss plot.

## Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt` (installed into `.venv` by the make targets), and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per leaf, and the levels slicer, krivt_rx and strobe_pads |
| benches/ | one ngspice bench per leaf, and the generated channel netlist |
| krivt/ | the channel model, the lane bench and its measurements |
| tests/ | unit tests of the measurements and the channel |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
