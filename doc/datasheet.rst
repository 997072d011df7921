KRIVT datasheet
===============

KRIVT receives one DQ bit and its strobe from a DDR4-style DRAM at 1.6 Gb/s and delivers 16-bit
words at 100 MHz. It is built in IHP SG13G2 at 1.2 V. This release has the data path in
transistors at the typical, slow and fast corners, with the slicer core drawn in Magic and
simulated from its extracted netlist in every lane bench, the offset, trim and h1 benches on one
slicer, the byte-lane training logic in SystemVerilog with a script that takes it through the
kit's stock OpenROAD flow (stopped by its bench before detailed routing), the statistical
model that the logic trains on, and an IBIS-AMI model for board teams. Every row of the
specification is listed with its figures in section Specification rows.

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
which edge came first. A positive code delays the reference edge and raises the threshold, a
negative one delays the signal edge and lowers it. Below VREF the converter gives fewer ps per
mV, so the signal side's delay has a step about 20% shorter (1.35 um MIM units against 1.5 um),
which keeps the millivolt steps of both signs close. The two converters and the comparator form the drawn cell slicer_core
(section Drawn slicer core).

The plus slicer of a phase has its threshold at VREF + h1 and the minus slicer at VREF - h1. The
dfe_mux of a phase retimes both decisions about 100 ps after the other phase's sampling edge
and selects by the other phase's last decision, which removes the first post-cursor without a feedback path inside one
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
the lane runs four extracted slicer cores among schematic blocks. Every figure in this datasheet
without another run named is from ``signoff run`` on every configuration in the clean-clone CI
run on commit 688cc59. A run of about 175 bits proves no low error rate. It shows that the
lane carries PRBS7, not a bit error ratio. Eye height and width are model estimates at 1e-12 with
2 mV rms noise and 5 ps rms DQ-to-DQS jitter, from the model bench, which takes the eye for every
lane and phase of the byte at the codes that training gave it and reports the lowest height and
the narrowest width.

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
     - 0
     - 0
     - lane bench, extracted core
   * - bits compared (simulated)
     - at least 127
     - 144 (173)
     - 144 (174)
     - 144 (172)
     - lane bench
   * - energy per bit, termination excluded
     - at most 8 pJ/bit at typical
     - 7.28 pJ/bit
     - 6.27 pJ/bit
     - 8.62 pJ/bit
     - lane bench, extracted core
   * - eye at the selected comparators, transistors
     -
     - 274.7 mV
     - 248.2 mV
     - 240.7 mV
     - lane bench, extracted core
   * - the same eye from the model
     -
     - 247.1 mV
     - 221.5 mV
     - 229.3 mV
     - lane bench, model
   * - model against transistors
     - at most 20%
     - 10.03%
     - 10.76%
     - 4.73%
     - lane bench, extracted core and model
   * - eye height at 1e-12, lowest of 8 lanes by 2 phases
     - at least 60 mV
     - 126.4 mV
     - 86.8 mV
     - 101.5 mV
     - model bench, model estimate from the extracted core
   * - eye width at 1e-12, narrowest of the 16
     - at least 0.35 UI
     - 0.598 UI
     - 0.556 UI
     - 0.548 UI
     - model bench, model estimate from the extracted core
   * - slicer core decision time
     - at most 600 ps
     - 480.3 ps
     - 593.0 ps
     - 409.3 ps
     - core bench of signoff/slicer_core.toml, extracted

The corners are tt at 1.2 V and 27 C, ss at 1.14 V and 100 C with the passives at their slow
extreme, and ff at 1.26 V and 0 C with the passives at their fast extreme, with VDDQ equal to
VDD. The transistor eye is the opening at the selected comparators over the 128 conversions
behind the compared words, input-referred through that corner's large-signal converter curve.
The model gives the same quantity on the same bits, strobe code and trim codes without noise.
The model samples where the lane does, through the loaded strobe path (8 to 12 ps apart in the
lane bench), and holds the converter's curve from VREF - 300 to VREF + 300 mV at both gains, the
sampling lag of rising and falling pads and the memory of the last sample, all from its own
block runs at the corner. The term that moved each corner's figure most is the sampling lag:
without it the model's eye would read 239.7, 218.6 and 227.0 mV (typical, slow, fast), and
without the memory 270.5, 253.4 and 253.2 mV.

Training on the model found these codes, which the transistor lane with the extracted cores then
used. The slicer codes are the trim codes at gain 1, offset and h1 together, and the h1 codes
are the sixteen phases' values over the eight lanes of the logic.

.. list-table::
   :header-rows: 1

   * - corner
     - dqs code
     - plus slicers
     - minus slicers
     - h1 codes learnt
     - trim step
   * - typical
     - 17
     - 10 (even), 10 (odd)
     - -8 (even), -8 (odd)
     - 8 to 10
     - 1.79 ps
   * - slow
     - 9
     - 8 (even), 8 (odd)
     - -6 (even), -6 (odd)
     - 6 to 8
     - 2.20 ps
   * - fast
     - 20
     - 17 (even), 17 (odd)
     - -15 (even), -15 (odd)
     - 13 to 17
     - 1.29 ps

The trim step is the lane bench's trim run (112.9, 138.5 and 81.1 ps at code 63) over 63 codes.
The slicer codes are lane 0's; the other lanes' differ from them by at most one code, and the
model bench takes the eye at 1e-12 for every lane and phase at its own codes and reports the
lowest. Gain 2 gives 1.41 to 1.58 times the gain-1 conversion over VREF + 100 to + 300 mV
(converter_gain2_ratio). With the signal side's shorter trim step the h1 that the logic derives
from its gain-2 levels is within 0.7 codes at the h1 bench's static levels (row dr7_h1_error) and
within 0.6 codes at the channel's (1, 1) and (1, 0) levels at typical and slow, but 3.9 codes off
at fast (row dr7_h1_error_channel, clean-clone CI run on commit a3b0330). The lane receives
every bit at every corner, with 241 to 275 mV of eye at the comparators.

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
corners against the plan's budgets, held as rows of signoff/krivt.toml. The converter bench runs
two slicer cores from the extracted layout with their ramps and trim delays, and the other
leaves run their schematics. The extracted core's own decision time is in section Drawn slicer
core. The strobe line bench drives the line from the terminated pads through the strobe
amplifier, three periods at 800 MHz and then 1 GHz, and counts the codes whose first three 1 GHz
output rises are one period apart and high for half of it.

.. list-table::
   :header-rows: 1

   * - cell, figure
     - budget
     - typical
     - slow
     - fast
   * - converter gain (mV/ps)
     - 1.6 to 2.2
     - 2.639
     - 2.760
     - 2.636
   * - converter linearity (%)
     - at most 3
     - 3.710
     - 2.775
     - 6.487
   * - gain-2 ratio
     - 1.96 to 2.04
     - 1.582
     - 1.411
     - 1.439
   * - detector trip below VREF - 160 mV (mV)
     - 30 to 50
     - 55.36
     - 30.50
     - 97.19
   * - lowest bottom plate, gain 1 (V)
     - at least -0.2
     - -0.2857
     - -0.2823
     - -0.2474
   * - lowest bottom plate, gain 2 (V)
     - at least -0.2
     - -0.2912
     - -0.2899
     - -0.2615
   * - input switch Ron Cs (ps)
     - at most 30
     - 30.62
     - 58.87
     - 14.79
   * - trim shortest delay (ps)
     - at most 100
     - 106.1
     - 145.5
     - 75.5
   * - trim 16-code step deviation (%)
     - at most 5
     - 7.125
     - 2.659
     - 9.062
   * - comparator, 1 ps resolved (ps)
     - at most 100
     - 80.36
     - 120.02
     - 53.88
   * - retime after the other phase samples (ps)
     - 75 to 105 at slow
     - 72.38
     - 99.93
     - 54.17
   * - decide after retime (ps)
     - 610 to 640
     - 627.9
     - 628.4
     - 627.4
   * - tracking (ps)
     - at least 400
     - 434.0
     - 402.3
     - 470.3
   * - reset, retime to tracking (ps)
     - at least 100
     - 118.6
     - 122.8
     - 100.6
   * - DFE mux errors
     - 0
     - 0
     - 0
     - 0
   * - DFE loop (ps)
     - at most 625
     - 401.7
     - 510.0
     - 288.2
   * - deserializer word errors, decide shaped as at slow
     - 0
     - 0
     - 0
     - 0
   * - strobe line at code 0 (ps)
     - at most 1000 at slow
     - 2293
     - 3039
     - 1739
   * - strobe line reach (ps)
     - at least 1000 at fast
     - 1279
     - 1550
     - 1054
   * - strobe line largest step (ps)
     - at most 60 at slow
     - 46.65
     - 53.18
     - 39.04
   * - strobe line duty error (ps)
     - at most 20
     - 4.066
     - 148.6
     - 8.315
   * - strobe line codes that carry 1 GHz
     - 32 at slow
     - 32
     - 17
     - 32
   * - strobe amplifier and line duty error (ps)
     - at most 20
     - 6.874
     - 149.9
     - 13.04
   * - strobe amplifier duty error (ps)
     - at most 20
     - 3.861
     - 1.186
     - 4.455

A figure outside its budget stands in signoff/pending with its value.

``make crossed`` runs the same benches at the crossed corners (slow at 0 C, fast at 100 C with
1.14 V, the passives against the transistors, and VDD and VDDQ at opposite ends of their ranges
at typical) and the transistor lane at the two supply crossings and at slow and 0 C, and records
them in the crossed-corner report in doc/. The report of this release was made with the leaf
cells that ``signoff sim`` writes for the model bench at typical on commit d744c44, which hold
the drawn core's extraction and the same schematics as this release. The lane trains and
receives all 144 compared bits with VDD at 1.14 V and VDDQ at 1.26 V (strobe code 10, eye
212.6 mV at the comparators) and with VDD at 1.26 V and VDDQ at 1.14 V (strobe code 7). The
converter's detector trip follows VDD while VREF follows VDDQ, so its gain-2 ratio falls to 0.34
with VDDQ above VDD, and its trip, floors and linearity miss at most crossings. At slow and 0 C
the strobe line loses the strobe's edges and the lane stops in its strobe-line run, the core
decides in 635.9 ps, and the memory bench brackets no threshold. At fast, 100 C and 1.14 V one
converter level gives no edge in the converter bench's window. The report lists 54 misses and
4 failed runs.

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

Layout of slicer_core, rendered by layout/render.py (``make layout-png``) on commit fa99f31.

``signoff run signoff/slicer_core.toml`` checks the cell: zero DRC errors in the kit's KLayout
deck, the LVS match of Magic's extraction against the schematic, and the decision-time bench on
the extracted netlist with capacitance only. The cell is 4081 um2 and its extracted wiring totals
329.7 fF. The wider input switches with the PMOS in its own well, the NAND drives of the PMOS
switch gates, the detector and edge resets, the gain-2 detector load with its NAND gate and the
comparator's precharge, equaliser and tail hold are drawn. The core bench converts after a 1 and after a 0 and gives the decision time at
ramp gain 1.

.. list-table::
   :header-rows: 1

   * - corner
     - decision time, extracted
     - threshold after a 1 less after a 0
   * - typical
     - 480.3 ps
     - 0 mV
   * - slow
     - 593.0 ps
     - -2 mV
   * - fast
     - 409.3 ps
     - 0 mV

The locked limit is 600 ps at every corner. The core bench converts three cycles after the
operating point, before the trim bias has settled, and with 16 more cycles at its code the slow
decision time reads 594.5 ps (design notes, Trim bias after a code step). Every bench of
signoff/krivt.toml that instantiates a slicer, the lane among them, simulates the extracted core.

Offset, trim and h1
-------------------

Four benches exercise one slicer with its real neighbours: the extracted core, the ramp, both
trim delays, a phase generator clocked by a strobe behind 50 ohm with a twin on the other phase,
the bias and VREF from vref_gen. A threshold is the pad level, against VREF as sampled in the
same cycle, at which the slicer changes its decision (offset and memory benches) or at which
both edges reach the comparator together (trim and h1 benches).

The offset bench draws 10 mismatch samples at fixed seeds at each corner. In each it runs the
logic's even-split search on the 7-bit code with cal set, then searches the data-mode threshold
once with every trial after a 1 and once after a 0, and prints the middle of the two as the
residual offset. The memory bench runs without mismatch at trim codes -63, +63 and 0, so that
each trim cell runs long once. At each code it first runs 24 cycles of alternating bits, then
interleaves the searches after a 1 and after a 0, and prints the larger magnitude of their
difference. The thresholds at +-63 lie about 280 to 480 mV from VREF, beyond the pad's range,
so there the bench moves the slicer's VREF input by half of each trial's difference and the pad
by the other half. The trim bench gives the threshold at codes +63 and -63 with h1 at zero, and
the h1 bench steps the plus and minus slicers of a phase from the code nearest +40 mV through
every h1 code and back, as the logic applies h1 around the trim code. It also derives an h1 code
from two gain-2 levels as the logic does and applies it at gain 1 (review case DR7), once with
the pad at 200 and 120 mV above VREF and once at the (1, 1) and (1, 0) levels that the channel
gives at the eye centre (229 and 152 mV at slow, 240 and 166 mV at typical, 252 and 181 mV at
fast, from ``make channel-levels``), and sets up DR1's case.

.. list-table::
   :header-rows: 1

   * - row
     - specification
     - typical
     - slow
     - fast
   * - offset left after the trim search, worst of 10 samples
     - at most 10 mV
     - 3.1 mV
     - 4.4 mV
     - 5.6 mV
   * - slicer memory, trim codes 0, +63 and -63
     - at most 3 mV
     - 2.5 mV
     - 2.5 mV
     - 1.25 mV
   * - trim reach, smaller side
     - at least 40 mV
     - 172.6 mV
     - 173.1 mV
     - 171.5 mV
   * - h1 reach
     - at least 120 mV
     - 215.3 mV
     - 212.4 mV
     - 164.4 mV
   * - largest step between adjacent h1 codes up to 120 mV
     - at most 8 mV
     - 5.56 mV
     - 6.94 mV
     - 4.06 mV
   * - largest step from trim code 0 up to 120 mV, plus slicer up and minus slicer down
     - at most 8 mV
     - 5.56 mV
     - 6.94 mV
     - 5.08 mV
   * - DR1 case, decision ahead of the retime edge
     - at least 80 ps (plan)
     - 200.4 ps
     - 99.7 ps
     - 260.9 ps
   * - DR7 case, applied h1 against the trained level difference, pad at 200 and 120 mV
     - at most 1 code
     - 0.18 codes
     - 0.34 codes
     - 0.67 codes
   * - DR7 case at the channel's (1, 1) and (1, 0) levels
     - at most 1 code
     - 0.42 codes
     - 0.58 codes
     - 3.93 codes

The memory bench reads its thresholds in steps of 1.25 mV, and about half of the 1.25 mV comes
from moving the VREF input. The trim bench holds the pad above VREF - 170 mV, so its downward
reach is a lower bound. The figures of this table and the eye rows of section Performance are from the clean-clone CI run on commit a3b0330; the
other figures of this datasheet are from the run named with them. DR7 at the channel's levels
misses at fast, because gain 2 still gives more codes per mV at the upper levels than below them
there (section Known limits of this release).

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
   * - typical
     - 0
     - 144 (174)
     - dqs 13, slicers 12 and -10
     - 6.97 pJ/bit
   * - slow
     - not measured
     -
     -
     -
   * - fast
     - 0
     - 144 (173)
     - dqs 19, slicers 17 and -15
     - 8.21 pJ/bit

At slow the strobe line carries a 1 GHz strobe at only 17 of its 32 codes (dqs_delay bench),
because its stages take about 280 ps to trip and the strobe is high for 500 ps. The lane_2g
bench stops at its strobe-line run there ("the strobe line reaches further than 1.9 times its
code-0 delay") and prints no figure. At typical the transistor
eye at the comparators is 221.1 mV against the model's 235.3 mV on the same bits, and at fast
235.4 against 215.5 mV. A run of about 175 bits shows that the lane carries PRBS7 at 2 Gb/s, not
an error rate.

Power and CPU cost
------------------

At typical the lane with the extracted cores takes 11.57 mW from vdd and 7.16 mW from vddq, of
which 7.09 mW is the termination's, so 7.28 pJ/bit is counted (lane bench). The blocks' own
benches give the split below, each at typical with the loads its bench gives it. The trim
delays' power depends on the code, so their total is given for codes 0 and 32.

.. list-table::
   :header-rows: 1

   * - block
     - in the lane
     - each
     - total
   * - converter pair with its ramp (vtc bench, gain 1)
     - 4
     - 721.6 uW
     - 2.89 mW
   * - trim delay, reference side (trim_delay bench, code 0 and 32)
     - 8
     - 94.8 to 148.3 uW
     - 0.76 to 1.19 mW
   * - time comparator
     - 4
     - 324.3 uW
     - 1.30 mW
   * - phase generator with its clock buffers, driving two slicers
     - 2
     - 2408.2 uW
     - 4.82 mW
   * - strobe amplifier
     - 1
     - 466.2 uW
     - 0.47 mW
   * - strobe line (code 16)
     - 1
     - 309.0 uW
     - 0.31 mW
   * - deserializer at 1.6 Gb/s
     - 1
     - 685.0 uW
     - 0.69 mW
   * - VREF divider (from vddq)
     - 1
     - 72.2 uW
     - 0.07 mW

The phase generators now drive the slicers' wider input switches and their NAND gate drives,
which is most of their 2.4 mW (phase_gen_power, pending).

The clean-clone CI run on commit a3b0330 took 3021 s of wall time and 285.0 CPU minutes on this
eight-core machine, against the about 200 that a two-core machine can give it within its 120
minutes, so it is 85.0 minutes over (the run on commit 688cc59 took 2921 s and 282.4 CPU
minutes). The table gives each bench's share in the run on commit 688cc59, as the
time from each run's deck to its last output summed over its runs, one ngspice thread a run
(the flow runs two threads). KLU in the offset, h1 and memory benches took about 6, 6 and 3
minutes off the run on commit 89b5ad9, and the strobe line bench's 1 GHz periods and its
amplifier added 3. What holds the run above 200 is the offset bench (eleven runs a corner of 33
conversions each, two phase generators and a slicer with its loads), the h1 bench with its
second DR7 case, the two lanes and the flow bench's 15 minutes on two threads. The two
configurations and their benches run side by side on the eight cores, so each share includes
the time its runs waited for a core.

.. list-table::
   :header-rows: 1

   * - bench
     - three corners
     - what it runs
   * - offset
     - 79.5 min (30 mismatch runs)
     - the even-split trim search and the thresholds after a 1 and after a 0, nominal and 10 mismatch samples
   * - lane
     - 45.2 min
     - block runs, training in Icarus, about 175-bit transistor lane with the extracted cores
   * - h1
     - 38.5 min
     - threshold at every h1 code up and back on both slicers, the DR7 levels and the DR1 case
   * - lane_2g
     - 28.4 min
     - the lane bench at 2 Gb/s (at slow it stops at the strobe-line run)
   * - memory
     - 25.9 min
     - thresholds after a 1 and after a 0 at trim codes 0, +63 and -63
   * - flow
     - 15.0 min wall on two threads, then stopped (no corner)
     - the stock OpenROAD flow, stopped before detailed routing
   * - dqs_delay
     - 10.3 min
     - the strobe line from the pads through the amplifier at every code, 800 MHz and 1 GHz
   * - model
     - 9.3 min
     - block runs, training, the statistical eye and the AMI model through pyibis-ami
   * - vtc
     - 7.8 min
     - converter curves at both gains on two extracted cores, Ron Cs
   * - trim, logic, trim_delay, deserializer, dfe_mux
     - 3.4 to 7.2 min each (logic has no corner)
     - the leaves' own benches and thirteen training cases in Icarus
   * - phase_gen, time_comparator, dqs_amp, vref_gen
     - 1.7 min or less each
     - the leaves' own benches
   * - core (signoff/slicer_core.toml)
     - 14.8 min, and under a minute for the Magic script, DRC, LVS and extraction
     - decision time with the threshold search after a 1 and after a 0, extracted core
   * - faults
     - about 3 min wall for the three of signoff/krivt.toml
     - the trim, model and logic rows rerun on the patched copies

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
model's parameters at each corner, at the trained codes of the lane and phase whose model eye is
lowest, and prints ami_error_pct, the AMI model's eye height against the statistical model's.

.. list-table::
   :header-rows: 1

   * - corner
     - model eye height
     - AMI eye height
     - ami_error_pct (at most 5%)
   * - typical
     - 132.28 mV
     - 132.28 mV
     - 0.002
   * - slow
     - 103.98 mV
     - 104.03 mV
     - 0.042
   * - fast
     - 92.86 mV
     - 92.46 mV
     - 0.431

Both eyes are model estimates with 2 mV rms noise and 5 ps rms jitter (model bench). They agree
within 0.5%, because the library takes the same grid of 0.2 mV bins and 3 ps offsets as the
model and holds the same sampling lags and memory. This checks the port to C++ and the AMI
interface, not the model against the transistors, which is row model_vs_transistors.

Known limits of this release
----------------------------

Gain 2 gives 1.41 to 1.58 times the gain-1 conversion over VREF + 100 to + 300 mV, against 2.
A second detector load, switched in at gain 2, lifts the gain-2 trip so that the detector fires
before the ramp reaches its floor, but the ramp still slows as the top plate falls below about
0.6 V, so gain 2 gives more codes per mV at the upper levels than below them. The logic derives
h1 from two levels at gain 2, and at the channel's own levels at fast the h1 it applies is 3.9
codes off (h1 bench, clean-clone CI run on commit a3b0330). The
DFE's h1 is therefore larger than the channel's at fast, but the model's eye at 1e-12 is still
at least 86.8 mV high and 0.548 UI wide on every lane and phase, and the lane receives every
bit. The rest of the fix lies in a detector that fires within about 50 ps of its trip at gain 1
too; the ramp designs tried are in the design notes (Gain 2 short of twice gain 1).

The converter also misses its gain, linearity at typical and fast, trip and floor budgets, the
input switches' Ron Cs is 58.9 ps at slow against 30 ps, the trim delay's shortest delay and
uniformity and the comparator's resolve time miss at one corner or more, and the converter pair
and phase generator take far more power than planned (722 and 2408 uW at typical against 200 and
800 uW). The lane's energy still meets 8 pJ/bit at typical.

The strobe line takes 3.04 ns at code 0 at slow against 1 ns, at slow its top codes shrink the
strobe's high time by up to 148.6 ps (149.9 ps with the amplifier), and only 17 of its 32 codes
carry a 1 GHz strobe there. At slow and 0 C it loses the 800 MHz strobe's edges, so the lane
stops there before it runs. In the lane at slow at the trained code 22 the two phases sample 594
and 656 ps apart, and the late phase tracks for 366 ps against 400. The lane receives every bit
at slow, but the half-rate cycle keeps no margin until the strobe line is redesigned. Two
handshaked rising-edge lines took code 0 to 1197.5 ps and the duty error to 59.9 ps at slow and
carried the strobe at slow and 0 C, but drew 1.9 mW at typical, and the lane's energy then rose
to 8.26 pJ/bit against 8, so they are not in this release (design notes, Rising-edge lines, not
kept).

VDD and VDDQ may sit at opposite ends of their ranges. The lane trains and receives every bit at
both supply crossings, but the converter's detector trip follows VDD while VREF follows VDDQ, so
with VDDQ 120 mV above VDD its gain-2 ratio falls to 0.34 and its trip lies 111.5 mV below
VREF - 160 mV (crossed-corner report).

Every such figure stands in signoff/pending with its value, and the design notes keep the
attempts.

Plots
-----

.. image:: channel_loss.png

Channel insertion loss, model and the ngspice ladder, from ``make channel``.

.. image:: lane_eye.png

DQ at the receiver pad in the transistor lane at typical, folded on the strobe crossing, with the
eye centre that the bench aims at (dashed), from ``make lane`` on commit 89b5ad9 (outside signoff
the slicer core is its schematic).

.. image:: model_eye.png

The model's eye at 1e-12 at typical for the lane and phase whose eye is lowest of the byte's
sixteen (lane 5, even phase), with the threshold that training leaves and the trained strobe code,
from ``make model-params`` on commit fa99f31 (block runs on the slicer core's schematic, 146.6 mV
against 132.3 mV from the extracted core in the CI run).

.. image:: training_trace.png

Slicer codes and the strobe code of lane 0 through a training on the typical model, from ``make
training-trace`` on commit fa99f31.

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

The trained strobe code holds for the supply and the temperature at which it was trained. The
strobe path's delay before the code follows both VDD and the die temperature, and nothing tracks
it while the code is held: from the pad's crossing to the even phase's sample at code 0 it takes
2.72 ns at typical, 3.58 ns at slow and 2.10 ns at fast (lane bench, clean-clone CI run on commit
688cc59), against a unit interval of 625 ps. Training must therefore be repeated after the supply
or the temperature has moved, within the specification's 1.14 to 1.26 V and 0 to 100 C.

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

All thirteen cases were met on the typical parameters regenerated from this release's slicer
(``make model-params``) with Icarus 13.0. The previous release's logic was also run on Icarus 12.0.
The thirteen cases take about 3.7 CPU minutes. The h1 levels of one phase wander by about one
gain-2 code with the part of the PRBS7 pattern that their last 16 blocks happened to see, which
is why each lane applies the mean of its two phases. With the parameters of the slicer before its
redesign three cases learnt h1 too large (design notes, Gain-2 curve and the learnt h1).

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
missed row may stand only with its ``out_of_reach`` records of three attempts. It was not run on
this release's commit, so that the clean-clone CI run had the machine to itself. Its last run,
on commit 37b9237, gave SIGNOFF PASS for signoff/slicer_core.toml and was stopped on
signoff/krivt.toml before it listed anything.

The items it would judge are the rows of signoff/pending. Of the plan's block-budget rows and the
project's own, those whose attempts are recorded in doc/attempts carry ``out_of_reach`` with
three or more of them: the strobe line's code-0 delay, duty error and 1 GHz codes, the strobe
path's duty error, the phase generator's power, the converter's linearity, the trim delay's
shortest delay and uniformity, the comparator's resolve time and the DR7 h1 error. The converter gain, gain-2 ratio, detector trip,
floor, Ron Cs and converter power rows have fewer than three recorded attempts and would fail a
release, as would the flow's three rows, which are not measured.
