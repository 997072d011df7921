KRIVT datasheet
===============

KRIVT receives one DQ bit and its strobe from a DDR4-style DRAM at 1.6 Gb/s and delivers 16-bit
words at 100 MHz. It is built in IHP SG13G2 at 1.2 V. This release has the data path in
transistors at the typical, slow and fast corners, with the slicer core drawn in Magic and
simulated from its extracted netlist in every lane bench, the offset, trim and h1 benches on one
slicer, the byte-lane training logic in SystemVerilog with a script that takes it through the
kit's stock OpenROAD flow (whose detailed routing does not finish yet), the statistical model that the logic trains on, and an IBIS-AMI model for board
teams. Every row of the specification is listed with its figures in section Specification rows.

Operation
---------

The DRAM drives DQ and the strobe pair edge-aligned through a 40 ohm pseudo-open-drain driver
into 60 ohm to VDDQ, so a high is VDDQ and a low 0.4 VDDQ. The receiver compares DQ against
VREF = 0.70 VDDQ.

The strobe is amplified by dqs_amp and delayed by dqs_delay, whose 5-bit code sets the sampling
instant. The even phase samples on the delayed strobe's rising edge and the odd phase on its
falling edge. Each phase has two slicers. A slicer samples the pad and VREF onto MIM capacitors
with bottom-plate sampling. The ramp's current sink runs all the time, and at the sampling
instant ramp_en steers its current onto the top-plate node, so each bottom plate falls from its
sample and fires its crossing detector when it reaches the trip level. A higher input fires
later. Two 6-bit trim delays, one on each edge, move the threshold, and a time comparator decides
which edge came first. The two converters and the comparator form the drawn cell slicer_core
(section Drawn slicer core).

The plus slicer of a phase has its threshold at VREF + h1 and the minus slicer at VREF - h1. The
dfe_mux of a phase retimes both decisions after the opposite strobe edge and selects by the other
phase's last decision, which removes the first post-cursor without a feedback path inside one
UI. The deserializer shifts the two streams in on their own decide clocks and loads a 16-bit word
every eight strobe periods, with word0 the earliest bit.

The byte-lane logic (section Byte-lane logic) sets every code. It calibrates each slicer's offset
with cal set, sweeps the strobe code for the widest error-free run of PRBS7, learns h1 by
sign-sign LMS at gain 2 and loads the data-mode codes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - dq
     - in
     - data pad, terminated inside by rx_term (60 ohm to vddq)
   * - dqs_t, dqs_c
     - in
     - strobe pads, terminated by strobe_pads once per byte
   * - vdd, vddq, vss
     - supply
     - core supply, DRAM I/O supply (termination and VREF), ground
   * - dqs_code[4:0]
     - in, static
     - strobe delay code, 0 shortest
   * - ref_{e,o}{p,m}[6:0]
     - in, static
     - slicer codes, sign (bit 6) and magnitude; a positive code raises the threshold
   * - cal
     - in, static
     - both converters of every slicer sample VREF (offset calibration)
   * - gain2
     - in, static
     - doubles the ramp current, so the converter gain and the input-referred trim step grow by
       the gain-2 ratio
   * - force[1:0]
     - in, static
     - 01 forces the plus slicers, 10 the minus slicers, 00 and 11 select by the other phase
   * - rst_b
     - in
     - asynchronous reset of the deserializer, active low
   * - word[15:0], word_clk
     - out
     - received word and its clock (strobe divided by eight); sample the word on word_clk's
       rising edge

Static inputs come from the byte lane's registers and are tied to the rails in the transistor
benches.

Performance
-----------

The lane figures come from the lane bench, which is what ``signoff run signoff/krivt.toml`` runs
as bench lane at each corner. At each corner it characterises the blocks, builds the model, trains
the RTL of krivt_byte on that model in Icarus, and runs the transistor lane with the codes the
logic found. Since the slicer core is drawn, signoff gives every bench its extracted netlist, so
the lane runs four extracted slicer cores among schematic blocks. The extracted figures below
are from ``signoff run`` on every configuration in a clean-clone CI run on commit 441d8e4 (the
clean-clone CI run on commit 37b9237, with the same circuits, gave the same figures), and
the schematic ones from the last lane runs before the core was drawn (commit 1261b49). A run of 184
bits proves no low error rate. It shows that the lane carries PRBS7, not a bit error ratio. Eye
height and width are model estimates at 1e-12 with 2 mV rms noise and 5 ps rms DQ-to-DQS jitter,
from the model bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - specification
     - typical
     - slow
     - fast
     - run, view
   * - PRBS7 bits received wrong
     - 0
     - 0
     - 30
     - 0
     - lane bench, extracted core, 441d8e4
   * - 
     -
     - 0
     - 12
     - 0
     - lane bench, schematic core, 1261b49
   * - bits compared (simulated)
     - at least 127
     - 144 (184)
     - 144 (184)
     - 144 (184)
     - lane bench, both runs
   * - energy per bit, termination excluded
     - at most 8 pJ/bit at typical
     - 4.83 pJ/bit
     - 4.07 pJ/bit
     - 5.79 pJ/bit
     - lane bench, extracted core, 441d8e4
   * - 
     -
     - 4.59 pJ/bit
     - 3.90 pJ/bit
     - 5.54 pJ/bit
     - lane bench, schematic core, 1261b49
   * - eye at the selected comparators, transistors
     -
     - 220.0 mV
     - 120.4 mV
     - 278.2 mV
     - lane bench, extracted core, 441d8e4
   * - the same eye from the model
     -
     - 265.4 mV
     - 273.9 mV
     - 263.0 mV
     - lane bench, model, 441d8e4
   * - model against transistors
     - at most 20%
     - 20.7%
     - 127.6%
     - 5.5%
     - lane bench, extracted core, 441d8e4
   * - 
     -
     - 9.9%
     - 63.1%
     - 6.2%
     - lane bench, schematic core, 1261b49
   * - eye height at 1e-12
     - at least 60 mV
     - 189.9 mV
     - 194.2 mV
     - 145.8 mV
     - model bench, model estimate from the extracted core, 441d8e4
   * - eye width at 1e-12
     - at least 0.35 UI
     - 0.619 UI
     - 0.613 UI
     - 0.519 UI
     - model bench, model estimate from the extracted core, 441d8e4
   * - slicer core decision time
     - at most 600 ps
     - 459.8 ps
     - 582.9 ps
     - 383.4 ps
     - core bench of signoff/slicer_core.toml, extracted, 441d8e4
   * - 
     -
     - 414.8 ps
     - 507.9 ps
     - 351.8 ps
     - the same bench, schematic without wire loads, 7162a3a

The corners are tt at 1.2 V and 27 C, ss at 1.14 V and 100 C with the passives at their slow
extreme, and ff at 1.26 V and 0 C with the passives at their fast extreme, with VDDQ equal to
VDD. The transistor eye is the opening at the selected comparators over the 128 conversions
behind the compared words, from the time between the signal edge and the delayed reference edge
and that corner's converter gain. The model gives the same quantity on the same bits and strobe
code without noise.

Training on the model found these codes, which the transistor lane with the extracted cores then
used (lane bench, clean-clone CI run on commit 441d8e4). The slicer figures are the lane bench's
own block runs on the extracted core at ramp gain 1, and the gain-2 ratio and offset are taken
at VREF + 100 and + 200 mV, the levels gain 2 serves.

.. list-table::
   :header-rows: 1

   * - corner
     - dqs code
     - plus slicers
     - minus slicers
     - slicer offset, converter gain, trim step
     - gain-2 ratio, offset at gain 2
   * - typical
     - 18
     - 11 (even), 11 (odd)
     - -11 (even), -11 (odd)
     - -0.36 mV, 1.912 mV/ps, 3.616 mV
     - 1.344, 35.71 mV
   * - slow
     - 10
     - 10 (even), 10 (odd)
     - -8 (even), -8 (odd)
     - -4.53 mV, 2.138 mV/ps, 5.569 mV
     - 0.947, 43.97 mV
   * - fast
     - 23
     - 8 (even), 8 (odd)
     - -10 (even), -10 (odd)
     - 1.54 mV, 2.198 mV/ps, 2.894 mV
     - 1.092, 38.93 mV

At gain 2 the extracted converter falls well short of twice the gain-1 figure (on the schematic
core the typical ratio was 1.65). Training measures the ratio and uses it for h1, so the lane at
typical and fast is not affected, but at slow a ratio under 1 compresses the two gain-2 levels,
and the h1 that training found there (9 codes) has not been checked against the channel's.

Specification rows
------------------

The table lists every row that signoff judges, the specification's own and the block budgets of
the plan, with the worst figure at each corner. The view says what was simulated: the
transistor benches that hold a slicer run the extracted core among schematic blocks, the block
benches run their schematic, and the model's rows are estimates from the model built on block
runs. A row that is missed stands in signoff/pending with its reason. Stretch rows gate nothing.
signoff keeps no figure of a row that one of its corners leaves unmeasured, so the two 2 Gb/s
rows read not measured here, and section 2 Gb/s stretch gives the figures that the bench printed
at typical and fast.

.. include:: rows.rst

Blocks at the three corners
---------------------------

Each leaf has its own bench (``make bench-CELL CORNER=...``), and signoff runs each at the three
corners against the plan's budgets, held as rows of signoff/krivt.toml. The figures are from
those benches on the schematic, run by ``python -m krivt.crossed`` at the locked corners. The
converter, ramp and comparator rows are from ``signoff sim signoff/krivt.toml BENCH`` on commit
7162a3a, where the converter and comparator schematics carry no wire loads (the drawn core's
extraction supplies them) and the ramp has 13 sink copies. The extracted core's own gain and
decision time are in section Drawn slicer core.

.. list-table::
   :header-rows: 1

   * - cell, figure
     - budget
     - typical
     - slow
     - fast
   * - converter gain (mV/ps)
     - 1.6 to 2.2
     - 2.618
     - 2.674
     - 2.874
   * - converter linearity (%)
     - at most 3
     - 4.034
     - 9.861
     - 2.191
   * - gain-2 ratio
     - 1.96 to 2.04
     - 2.263
     - 1.904
     - 2.137
   * - detector trip below VREF - 160 mV (mV)
     - 30 to 50
     - 58.54
     - 33.63
     - 101.5
   * - lowest bottom plate, gain 1 (V)
     - at least -0.2
     - -0.2286
     - -0.1812
     - -0.2062
   * - lowest bottom plate, gain 2 (V)
     - at least -0.2
     - -0.2571
     - -0.2014
     - -0.2391
   * - sample error, rising less falling slew (mV)
     - 
     - 36.95
     - 55.02
     - 15.03
   * - trim shortest delay (ps)
     - at most 100
     - 95.54
     - 133
     - 67.6
   * - trim 16-code step deviation (%)
     - at most 5
     - 2.68
     - 4.013
     - 6.807
   * - comparator, 1 ps resolved (ps)
     - at most 100
     - 73.39
     - 114.5
     - 47.31
   * - sampling instant after clk rises (ps)
     - 
     - 119
     - 161.9
     - 91.59
   * - retime after clk falls (ps)
     - 100 to 130
     - 208.8
     - 244.4
     - 166
   * - decide after clk rises (ps)
     - 100 to 130
     - 226.9
     - 262.7
     - 182.8
   * - tracking (ps)
     - at least 400
     - 375.7
     - 331.9
     - 428.1
   * - DFE mux errors
     - 0
     - 0
     - 0
     - 0
   * - DFE loop (ps)
     - at most 625
     - 449.6
     - 637.3
     - 334.1
   * - strobe line at code 0 (ps)
     - at most 1000 at slow
     - 2293
     - 3040
     - 1739
   * - strobe line reach (ps)
     - at least 1000 at fast
     - 1280
     - 1551
     - 1054
   * - strobe line largest step (ps)
     - at most 60 at slow
     - 46.12
     - 53.25
     - 39.14
   * - strobe line duty error (ps)
     - at most 20
     - 6.413
     - 164.5
     - 8.22
   * - strobe amplifier duty error (ps)
     - at most 20
     - 3.861
     - 1.186
     - 4.455

A figure outside its budget stands in signoff/pending with its value. ``make crossed`` runs the
same benches at the crossed corners (slow at 0 C, fast at 100 C with 1.14 V, and the passives
against the transistors) and records them in the crossed-corners report in doc/.

Drawn slicer core
-----------------

The two converters and the time comparator of a slicer are one drawn cell, slicer_core, placed
by a short Magic script (layout/slicer_core.tcl, ``make layout``) from the kit's transistor,
MIM and standard-cell generators. The converters are one cell placed twice, mirrored about the
vertical axis, each in its own guard ring with a well-tap strip. Their two 80 fF MIM capacitors
sit side by side on the axis with the shared top-plate node joined between them, so the ramp
reaches both alike, and no clock wire runs beside or over a bottom plate. The comparator sits
below on the axis with each side's gate tracks matched. The ramp and the two trim delays stay
outside the cell.

.. image:: slicer_core_layout.png

Layout of slicer_core, rendered by layout/render.py (``make layout-png``).

``signoff run signoff/slicer_core.toml`` checks the cell: zero DRC errors in the kit's KLayout
deck, the LVS match of Magic's extraction against the schematic, and the decision-time bench on
the extracted netlist with capacitance only. The cell is 51.1 um by 55.7 um (2844 um2) and its
wiring adds 234.6 fF. On the critical nets the extraction gives 9.52 fF on each bottom plate,
9.62 fF on the top-plate node, 4.23 fF on each detector node, 5.69 fF on each detector's
second stage, 3.47 fF on each edge output and 10.40 and 10.36 fF on the comparator's two sides.
The decision time below is that of the core bench of signoff/slicer_core.toml, and the converter
gain is the one the same bench prints, at ramp gain 1. The schematic column is the core's
schematic, which carries no wire loads since the cell is drawn. Runs on commit 7162a3a.

.. list-table::
   :header-rows: 1

   * - corner
     - decision time, schematic
     - decision time, extracted
     - converter gain, schematic
     - converter gain, extracted
   * - typical
     - 414.8 ps
     - 458.0 ps
     - 2.372 mV/ps
     - 2.045 mV/ps
   * - slow
     - 507.9 ps
     - 578.5 ps
     - 2.091 mV/ps
     - 1.817 mV/ps
   * - fast
     - 351.8 ps
     - 382.0 ps
     - 2.614 mV/ps
     - 2.289 mV/ps

The locked limit is 600 ps at every corner. With the trim delay's 1 um output pull-down (section
Known limits of this release) the extracted core decides in 459.8, 582.9 and 383.4 ps (clean-clone CI run on
commit 441d8e4). The wiring on the bottom plates takes 12 to 14% of
the converter gain, which the ramp's sink gives back with two more copies (13 instead of 11).
Every bench of signoff/krivt.toml that instantiates a slicer, the lane among them, simulates the
extracted core.

Offset, trim and h1
-------------------

Three benches exercise one slicer with its real neighbours: the extracted core, the ramp, both
trim delays, a phase generator clocked by a strobe behind 50 ohm, the bias and VREF from
vref_gen. A threshold is the pad level, against VREF as sampled in the same cycle, at which the
slicer changes its decision (offset bench) or at which both edges reach the comparator together
(trim and h1 benches).

The offset bench draws 10 mismatch samples at fixed seeds at each corner. In each it runs the
logic's even-split search on the 7-bit code with cal set, then searches the data-mode threshold
once with every trial after a 1 and once after a 0, and prints the middle of the two as the
residual offset and half their distance as the comparator's hysteresis. The trim bench gives the
threshold at codes +63 and -63 with h1 at zero, and the h1 bench steps the plus and minus slicers
of a phase from the code nearest +40 mV through every h1 code and back, as the logic applies h1
around the trim code.

.. list-table::
   :header-rows: 1

   * - row
     - specification
     - typical
     - slow
     - fast
   * - offset left after the trim search, worst of 10 samples
     - at most 10 mV
     - 7.5 mV
     - 13.1 mV
     - 5.0 mV
   * - comparator hysteresis, half the after-1 to after-0 distance, range over the samples
     -
     - 3.1 to 4.4 mV
     - 15.0 to 20.0 mV
     - 0 to 1.3 mV
   * - trim reach, smaller side (upward side)
     - at least 40 mV
     - 171.8 mV (229.2 mV)
     - 171.3 mV (221.5 mV)
     - 172.3 mV (183.5 mV)
   * - h1 reach
     - at least 120 mV
     - 190.6 mV
     - 177.0 mV
     - 146.1 mV
   * - largest step between adjacent h1 codes up to 120 mV
     - at most 8 mV
     - 4.67 mV
     - 10.04 mV
     - 3.84 mV
   * - DR1 case, decision ahead of the retime edge
     - at least 80 ps (plan)
     - 188.4 ps
     - not set up
     - 266.6 ps

The figures are from the offset, trim and h1 benches of signoff/krivt.toml on the extracted core
in a clean-clone CI run on commit 441d8e4.

The trim bench holds the pad above VREF - 170 mV, where the slow converter stops following it,
so its downward reach is a lower bound. The h1 bench also prints the threshold moved by the same
code count around the trim code and 30 codes above it, where the gain-2 levels sit (review case
DR7): over 10 codes at typical 39.49 against 35.76 mV, over 8 codes at slow 39.06 against 22.51 mV,
and over 12 codes at fast 38.54 against 32.69 mV. At slow the trim steps 30 codes up are far
smaller than near the trim code, which is review case DR7 still showing there.

2 Gb/s stretch
--------------

The lane_2g bench is the lane bench at 2 Gb/s. The blocks are characterised with a 1 GHz strobe,
the model is built and the RTL trained on it at 500 ps per bit, and the transistor lane with the
extracted cores runs PRBS7 with the codes found. Its rows are stretch rows, printed and gating
nothing.

.. list-table::
   :header-rows: 1

   * - corner
     - bits received wrong
     - bits compared (simulated)
     - trained codes
     - energy per bit
     - run
   * - typical
     - 0
     - 144 (184)
     - dqs 14, h1 13 codes
     - 4.55 pJ/bit
     - lane_2g bench, clean-clone CI run on commit 37b9237
   * - slow
     - not measured
     -
     -
     -
     - the same run
   * - fast
     - 0
     - 144 (184)
     - dqs 6, h1 11 codes
     - 5.40 pJ/bit
     - the same run

At slow the strobe line passes a 1 GHz strobe only up to about code 20 and loses every edge from
about code 22 up, because its stages take about 280 ps to trip and the strobe is high for 500 ps.
The bench stops at its strobe-line run there and prints no figure. At typical the transistor
eye at the comparators is 146.7 mV against the model's 250.6 mV on the same bits, and at fast
217.7 against 225.3 mV. A run of 184 bits shows that the lane carries PRBS7 at 2 Gb/s, not an
error rate.

Power and CPU cost
------------------

At typical the lane with the extracted cores takes 7.66 mW from vdd and 7.17 mW from vddq, of
which 7.09 mW is the termination's, so 4.83 pJ/bit is counted (lane bench, clean-clone CI run on
commit 441d8e4). The blocks' own benches give the split below, each on its schematic at typical
with the loads its bench gives it (clean-clone CI run on commit 441d8e4). The trim delays' power
depends on the code, so their total is given for codes 0 and 32.

.. list-table::
   :header-rows: 1

   * - block
     - in the lane
     - each
     - total
   * - converter pair with its ramp (vtc bench, gain 1)
     - 4
     - 530.6 uW
     - 2.12 mW
   * - trim delay (trim_delay bench, code 0 and 32)
     - 8
     - 88.1 to 136.0 uW
     - 0.70 to 1.09 mW
   * - time comparator
     - 4
     - 88.4 uW
     - 0.35 mW
   * - phase generator with its clock buffers
     - 2
     - 1054.7 uW
     - 2.11 mW
   * - strobe amplifier
     - 1
     - 466.2 uW
     - 0.47 mW
   * - strobe line
     - 1
     - 406.0 uW
     - 0.41 mW
   * - deserializer at 1.6 Gb/s
     - 1
     - 678.9 uW
     - 0.68 mW
   * - VREF divider (from vddq)
     - 1
     - 72.2 uW
     - 0.07 mW

.. list-table::
   :header-rows: 1

   * - bench
     - CPU per corner
     - what it runs
   * - lane
     - 22.2 / 19.2 / 21.0 min (typical / slow / fast), wall time of one thread
     - block runs, training in Icarus, 184-bit transistor lane with the extracted cores (7.2 s per simulated bit at typical, all parts counted)
   * - lane_2g
     - 23 to 24 min wall at typical and fast in the CI run on commit 37b9237, beside the other benches; 6 min at slow, where it stops
     - the lane bench at 2 Gb/s (at slow it stops at the strobe-line run)
   * - model
     - about 2 min
     - block runs, the statistical eye and the AMI model through pyibis-ami (under a second)
   * - flow
     - 40 min wall on two threads, then stopped (no corner)
     - the stock OpenROAD flow up to the detailed router, which does not finish in that time
   * - logic
     - about 5.5 min (no corner)
     - thirteen training cases in Icarus
   * - reset
     - about 2 s (no corner)
     - reset test in Icarus
   * - core
     - 2.5 to 5 min
     - decision time with the threshold search, extracted core
   * - offset
     - about 100 s per mismatch sample, 10 samples a corner
     - the even-split trim search and the data-mode threshold after a 1 and after a 0
   * - trim
     - about 1.8 min
     - thresholds at codes 0 and +-63 on both slicers of a phase
   * - h1
     - 9 to 14 min
     - threshold at every h1 code up and back on both slicers, the DR7 spans and the DR1 case
   * - slicer_core layout
     - under 1 min
     - Magic script, DRC in the kit's KLayout deck, LVS and extraction
   * - block benches
     - 10 s to 3.5 min each
     - the leaves' own benches (the strobe line is the longest)

IBIS-AMI model
--------------

The IBIS-AMI model (``make ami``, C++ built with g++) uses the statistical model's pulse-response
method on the channel impulse response that the simulator gives it: the sampling instant, the
one-tap DFE with h1 as a parameter, the threshold left by VREF and the slicer offset, and the
eye at 1e-12 with Gaussian noise and DQ-to-DQS jitter. The IBIS file holds the receiver pin
(the termination to VDDQ as a clamp table, 60.03, 66.58 and 54.08 ohm at typical, slow and fast
from the termination bench, and 218 fF of pad capacitance) and the 40 ohm pseudo-open-drain
driver of the channel model. The README has its parameters and how to load it into pyibis-ami.

The model bench runs the built library through pyibis-ami on the project's channel with the
model's parameters at each corner and prints ami_error_pct, the AMI model's eye height against
the statistical model's.

.. list-table::
   :header-rows: 1

   * - corner
     - model eye height
     - AMI eye height
     - ami_error_pct (at most 5%)
   * - typical
     - 189.85 mV
     - 189.85 mV
     - 0.000
   * - slow
     - 194.15 mV
     - 194.15 mV
     - 0.000
   * - fast
     - 145.75 mV
     - 145.75 mV
     - 0.000

Both eyes are model estimates with 2 mV rms noise and 5 ps rms jitter (model bench, clean-clone CI run on commit 37b9237).
They agree to the printed digit, because the library takes the same grid of 0.2 mV bins and
3 ps offsets as the model. This checks the port to C++ and the AMI interface, not the model
against the transistors, which is row model_vs_transistors.

Known limits of this release
----------------------------

The plan's retime edge, 100 to 130 ps after the opposite strobe edge, came too early for a slow
decision: at slow a one is decided about 100 ps after the reference edge, which comes 425 to 450
ps after sampling. Retime and decide were moved about 80 ps later, which leaves 332 ps of
tracking at slow against the 400 ps planned (the input switch's time constant is 50 to 70 ps).
Even so, the schematic lane at slow received 12 of 144 compared bits wrong, every one a 1 taken
as a 0, because the latest decisions for ones still missed the retime flop's setup. With the
extracted cores the slow lane receives 30 of 144 wrong (51 ones received against about 72 sent),
and that run was not traced further. At slow the transistor eye at the comparators is 120.4 mV
against the model's 273.9 mV with the extracted cores (167 against 272 mV on the schematic), and
at typical 220.0 against 265.4 mV, 20.7% against the 20% allowed (9.9% on the schematic). The
converter is 9.9% nonlinear at slow and samples rising and falling slews 15 to 55 mV apart,
neither of which the model holds. prbs_errors stays pending for the slow corner and
model_vs_transistors for typical and slow.

At slow the time comparator does not clear fully between conversions. The reference edge falls
about 400 ps after the retime edge and the trim outputs follow it about 200 ps later, close to
the next rise of cmp_en, so a conversion can start with the comparator's inputs still high and
follow the last decision. The trim delay's output pull-down went from 0.4 um to 1 um for this,
at 4 ps of decision time, but the offset bench still finds the thresholds after a 1 and after a
0 30 to 40 mV apart at slow (0 to 9 mV at typical and fast). The offset left at slow reaches
13.1 mV in one of ten samples, and the DR1 case of the h1 bench cannot be set up there, because
the 0 that must come before it is never decided. offset_after_trim and dr1_decision_slack stay
pending for the slow corner, and the h1 bench's largest step there (10.04 mV, h1_step) with
them.

The strobe line takes 3.04 ns at code 0 at slow against 1 ns, and at slow its top codes shrink the
strobe's high time by up to 164 ps. The converter misses its gain, linearity, trip and floor
budgets at one corner or more, and its two top plates share the ramp node again, so rising and
falling slews are sampled 15 to 55 mV apart. The gain-2 ratio is measured in training. Every
such figure stands in signoff/pending with its value, and the design notes keep the attempts.

Plots
-----

.. image:: channel_loss.png

Channel insertion loss, model and the ngspice ladder, from ``make channel``.

.. image:: lane_eye.png

DQ at the receiver pad in the transistor lane at typical, folded on the strobe crossing, with the
eye centre that the bench aims at (dashed), from ``make lane``.

.. image:: model_eye.png

The model's eye at 1e-12 at typical, with the threshold that calibration leaves and the strobe
code nearest the eye centre, from ``make model-params``.

.. image:: training_trace.png

Slicer codes and the strobe code of lane 0 through a training on the typical model, from ``make
training-trace``.

Byte-lane logic
---------------

The logic top krivt_byte (rtl/) trains and serves the eight DQ lanes and the strobe of one byte.
It runs on the 100 MHz word clock (clk). Every receiver's words enter through its own
asynchronous FIFO of eight words with Gray pointers and two-flop synchronisers, written on that
receiver's word_clk, and the eight FIFOs are read together. A PRBS7 checker on every lane predicts
each bit from the seven before it (x^7 + x^6 + 1). It locks only on an error-free word with a
non-zero state and 60 to 68 ones in the last 127 bits, so a dead, stuck or all-zero lane never
locks. Once locked it can free-run and then gives the data reference for the h1 adaptation and
the final error count.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk, rst_n
     - in
     - word clock, asynchronous reset (active low, released synchronously in every write domain)
   * - reg_addr[7:0], reg_wdata[15:0], reg_we
     - in
     - register port, written on the rising edge of clk
   * - reg_rdata[15:0]
     - out
     - register read data, one clock after reg_addr
   * - word_clk[7:0], word[127:0]
     - in
     - each receiver's word clock and word (lane n at word[16n+15:16n], bit 0 earliest)
   * - dqs_code[4:0]
     - out
     - strobe delay code of the byte
   * - ref_ep, ref_em, ref_op, ref_om [55:0]
     - out
     - slicer codes, lane n at [7n+6:7n], sign (bit 6) and magnitude as at krivt_rx
   * - cal, gain2, force_select[1:0]
     - out
     - calibration, ramp gain 2 and forced select (01 plus, 10 minus) for every lane of the byte
   * - busy, done, fail
     - out
     - training running, finished, finished with a flag

The port force[1:0] of krivt_rx is named force_select here, because force is a Verilog keyword.

Training starts when 1 is written to CTRL and takes about 8,100 words (81 us) with the reset
values below. Every code write is followed by DISCARD words that are read and thrown away before
anything is counted, including every LMS step. Each step has its own time-out of TIMEOUT word-clock
cycles for the whole step, and a step that ends with a flag stops the training.

1. Offset calibration. With cal set, the sequencer finds every slicer's code by a 7-step
   successive approximation over -63 to +63. Each trial counts the ones of 64 decisions (eight
   words of one phase, with the select forced to the slicer under test). The search ends between
   the last code with more than 32 ones and the next one, both are counted once more, and the
   code whose count lies nearer 32 is kept. The plus slicers are calibrated first and then the
   minus slicers, at gain 1 and then at gain 2. A slicer whose search ends on a rail has a split
   that never changes sign, and is flagged in CAL_FLAGS.
2. Strobe sweep. With the gain-1 trims and h1 at zero, dqs_code steps from 0 to 31. A code is
   error-free when every lane locks within 8 words and then counts no error over 16 words, and a
   code that does not lock simply fails. The code set is start + (length - 1)/2 of the widest
   error-free run (the first of equal runs). A run shorter than 3 codes or one that spans all 32
   is flagged.
3. Reference lock. At the chosen code, with h1 at zero, gain 1 and no forced select, every
   checker must lock within 8 words and see 16 error-free words. The checkers then free-run.
4. h1. At gain 2 with the select forced to plus, the plus slicer of each phase tracks the level of
   (d[k], d[k-1]) = (1, 1) and then (1, 0). It steps its code once per block of four counted words
   by the sign of the summed votes (decision one counts +1, zero -1) over the bits with that
   pattern. A level is the mean of the last 16 of LMS_STEPS codes, taken above the slicer's own
   gain-2 trim. The (1, 0) level is then tracked again at gain 1, and the ratio of the two (1, 0)
   levels is the measured gain-2 ratio. h1 is half the difference of the two gain-2 levels times
   that ratio, rounded to gain-1 codes. Where the gain-1 level averages 62.5 codes or more it is
   out of reach, RATIO stands in and the phase is marked in RATIO_FALLBACK. A phase's result is
   rejected unless 0 < L10 < L11 and h1 < L10. Each lane applies the mean of its two phases' h1.
5. Data mode. The data-mode codes trim + h1 (plus slicers) and trim - h1 (minus slicers),
   saturated at +/-63, are loaded and the sweep is repeated. At its new code the checkers lock
   again and free-run over FINAL_WORDS words, and each lane's error count is kept in ERRORS.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - reset
     - contents
   * - 0x00
     - CTRL
     - W / R
     - 0
     - write bit 0 = 1 to start training; reads busy
   * - 0x01
     - STATUS
     - R
     - 0
     - bit 0 busy, 1 done, 2 fail, 3 time-out, 4 calibration flag, 5 sweep flag, 6 reference lock
       failed, 7 h1 rejected, 8 data-mode sweep or final count failed, 9 a ratio fell back to
       RATIO, bits 14:12 the step that failed
   * - 0x02
     - DISCARD
     - R/W
     - 12
     - words discarded after every code write
   * - 0x03
     - TIMEOUT
     - R/W
     - 16384
     - word-clock cycles allowed for each step
   * - 0x04
     - LMS_STEPS
     - R/W
     - 80
     - LMS steps per level (16 at least), enough to climb to a gain-2 level of 62 codes
   * - 0x05
     - RATIO
     - R/W
     - 128
     - gain-2 ratio used where the gain-1 level is out of reach, in 1/64
   * - 0x06
     - FINAL_WORDS
     - R/W
     - 128
     - words counted by the final PRBS check
   * - 0x07, 0x08
     - SWEEP, FINAL_SWEEP
     - R
     - 0
     - chosen code (bits 4:0) and run length (bits 13:8) of the first sweep and of the data-mode
       sweep
   * - 0x09
     - STEP
     - R
     - 0
     - current step (bits 10:8) and dqs_code (bits 4:0)
   * - 0x0A to 0x0D
     - CAL_FLAGS
     - R
     - 0
     - flagged slicers at gain 1 (0x0A, 0x0B) and gain 2 (0x0C, 0x0D), slicer 4n + (ep, em, op, om)
       of lane n
   * - 0x0E, 0x0F
     - H1_REJECTED, RATIO_FALLBACK
     - R
     - 0
     - one bit per lane and phase, bit 2n + phase
   * - 0x10 to 0x17
     - ERRORS
     - R
     - 0
     - final PRBS error count of each lane (saturating)
   * - 0x20 to 0x2F
     - H1_PHASE
     - R
     - 0
     - h1 of lane n and phase p at 0x20 + 2n + p, gain-1 codes
   * - 0x30 to 0x37
     - H1
     - R
     - 0
     - h1 that lane n applies
   * - 0x40 to 0x5F, 0x60 to 0x7F
     - TRIM1, TRIM2
     - R
     - 0
     - calibrated codes of slicer 4n + (ep, em, op, om) at gain 1 and at gain 2, two's complement
   * - 0x80 to 0xAF
     - LEVEL11, LEVEL10, LEVEL10_GAIN1
     - R
     - 0
     - sums of the last 16 LMS codes of lane n and phase p at base + 2n + p

.. image:: training_trace.png

Lane 0's slicer codes and the strobe code through one training on the typical model, from
``make training-trace``.

Logic verification
------------------

``make logic`` trains the RTL in Icarus through cocotb on eight model lanes built from
tests/cases/model_typical.json, each lane with its own noise seed, and closes every loop through
the model, so the codes that the logic drives decide the words that come back. The receivers'
word_clk runs at the word clock's frequency, 3.3 ns behind it. Each case checks its own outcome.
A failed check counts as a failure, and a bench that cannot run exits with an error.

.. list-table::
   :header-rows: 1

   * - case
     - set-up
     - checked
   * - nominal
     - typical model
     - training passes with no final error, every trim within one code of the code that cancels
       the slicer's offset at both gains, each lane's h1 within 2 codes of the channel's h1 at the
       code where it was learnt
   * - calibration_out_of_range
     - one slicer (lane 3, om) 40 mV beyond the gain-1 trim reach
     - calibration flags that slicer alone and stops the training at step 1, inside its time-out
   * - discard_doubled
     - DISCARD = 24
     - trims within one code, the strobe code within one line step of the nominal place in the
       eye, each lane's h1 within one LMS step (one gain-2 code) of the nominal h1
   * - stuck_at_0, stuck_at_1
     - words of lane 2 stuck at 0, of lane 5 at 1
     - calibration flags the four slicers of that lane at both gains
   * - dq_stuck_at_0, dq_stuck_at_1
     - pad of lane 4 held low, of lane 6 held high, outside calibration
     - no code locks and the sweep is flagged
   * - all_zero_data
     - lane 0 receives zeros
     - no code locks and the sweep is flagged
   * - last_pass_in_next_eye
     - 40 ps line steps, eye centred at code 14, the next eye passing from code 24 to 31
     - the sweep keeps the eye at code 14, and training passes with h1 as in nominal
   * - eye_centre_near_code_0
     - eye centred at code 0
     - the code set lies within one line step of the nominal place in the eye, not in the run cut
       by code 0
   * - half_ui_eye
     - decisions are coin tosses outside 0.5 UI about the eye centre
     - training passes, with the code set within 0.1 UI of the eye centre
   * - offsets_15mv
     - 32 slicer offsets drawn with 15 mV sigma (seed 5)
     - training passes, every trim within one code of its offset at both gains
   * - gain2_ratio_1p74
     - gain-2 ratio 1.74
     - training passes with h1 as in nominal, the ratio measured in training

All thirteen cases were met on the typical parameters, with Icarus 13.0 and with Icarus 12.0.
One training takes about 37 CPU seconds in the bench, most of it in the model lane and in cocotb,
and the thirteen cases take about 5.5 CPU minutes. The h1 levels of one phase wander by about one gain-2 code with the part of the PRBS7
pattern that their last 16 blocks happened to see, which is why each lane applies the mean of
its two phases.

``make reset`` asserts reset with the clocks running and counts unknown (x or z) bits on every
output (252 bits) just after reset is asserted, at the end of reset and after its release, then
on the read data of all 256 register addresses, 4,852 bits in all. None is unknown.

The logic fault of the sign-off (tests/faults/logic_h1_bit_order.patch) makes the h1 vote take
d[k-1] from the next bit of the word. The LMS then tracks the wrong levels, and the nominal case
and five others miss.

Logic layout
------------

flow/run.sh takes krivt_byte through the kit's stock OpenROAD flow (ORFS on the ihp-sg13g2
platform) at the 100 MHz word clock: Yosys with its built-in SystemVerilog reader, floorplan,
placement, clock tree, global and detailed routing. The design's config.mk and SDC stay in
flow/. The SDC holds clk and the eight word_clk clocks at 10 ns, the port budgets, the FIFO
crossings bounded at one period, and a 5% derate (-early 0.95, -late 1.05). The flow repairs
the slow and fast corners together, and its final stage writes the worst setup and hold slack
of each. The flow's own ``make lvs`` fails as installed and is left out. The flow bench runs
the script and reads the violation count from the router's log and the slacks from the final
report.

No run has finished detailed routing, so the three flow rows are not measured and stand in
signoff/pending. The logic places as about 40,600 cells and 4,600 flip-flops (665,000 um2 at
37% utilisation). The flow needs about 25 minutes to reach the router, and the router's first
iteration took 42 minutes on two threads and left 15,409 violations. The bench stops at its
40-minute limit. On the global-route database with the derate, the committed settings give
the slacks below (OpenSTA on the flow's global-route result, run r4 outside CI, not the flow's
final reports).

.. list-table::
   :header-rows: 1

   * - corner
     - worst setup slack
     - worst hold slack
   * - slow (1.08 V, 125 C)
     - -0.264 ns, word FIFO read through the PRBS lock logic
     - 0.257 ns
   * - fast (1.32 V, -40 C)
     - 4.805 ns
     - 0.103 ns

Release check
-------------

``signoff run --release`` applies the release bars, under which every open item fails and a
missed row may stand only with its ``out_of_reach`` records of three attempts. It was started on
both configurations on commit 37b9237. signoff/slicer_core.toml gave SIGNOFF PASS. The run of
signoff/krivt.toml was stopped after 29 minutes, before its first checks had finished, so that
the clean-clone CI run on the same commit had the machine to itself, and it listed nothing.

The items it would judge are the rows of signoff/pending. Of the plan's block-budget rows, those
whose attempts the design notes record carry ``out_of_reach`` with three or more of them: the
strobe line's code-0 delay and duty error, the retime and decide delays, the phase generator's
power, the converter's linearity, the trim delay's shortest delay and uniformity, and the
comparator's resolve time. The specification's own rows live in the locked limits, and signoff
refuses a second row of the same name in the project's file, so their attempts are recorded in
signoff/pending and in the design notes instead. The tracking, control order, DFE loop,
converter gain, gain-2 ratio, detector trip, floor and converter power rows have fewer than three
recorded attempts and would fail a release.
