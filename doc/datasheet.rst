KRIVT datasheet
===============

KRIVT receives one DQ bit and its strobe from a DDR4-style DRAM at 1.6 Gb/s and delivers 16-bit
words at 100 MHz. It is built in IHP SG13G2 at 1.2 V. This first release covers the data path in
transistors at the typical corner, with its codes set by the lane bench from its own block runs.
The training logic, the statistical and IBIS-AMI models, the drawn slicer core and the slow and
fast corners are still open and stand in signoff/pending.

Operation
---------

The DRAM drives DQ and the strobe pair edge-aligned through a 40 ohm pseudo-open-drain driver
into 60 ohm to VDDQ, so a high is VDDQ and a low 0.4 VDDQ. The receiver compares DQ against
VREF = 0.70 VDDQ.

The strobe is amplified by dqs_amp and delayed by dqs_delay, whose 5-bit code sets the sampling
instant. The even phase samples on the delayed strobe's rising edge and the odd phase on its
falling edge. Each phase has two slicers. A slicer samples the pad and VREF onto MIM capacitors
with bottom-plate sampling, then a current sink pulls the joined top plates down, so each bottom
plate falls from its sample and fires its crossing detector when it reaches the trip level. A
higher input fires later. Two 6-bit trim delays, one on each edge, move the threshold, and a
time comparator decides which edge came first.

The plus slicer of a phase has its threshold at VREF + h1 and the minus slicer at VREF - h1. The
dfe_mux of a phase retimes both decisions and selects by the other phase's last decision, which
removes the first post-cursor without a feedback path inside one UI. The deserializer shifts the
two streams in on their own decide clocks and loads a 16-bit word every eight strobe periods,
with word0 the earliest bit.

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
     - doubles the ramp current (half the input-referred trim step)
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

PERFORMANCE_TABLE

Blocks at the typical corner
----------------------------

Each leaf has its own bench (`make bench-CELL`). The figures below are from those benches on the
schematic at the typical corner.

BLOCK_TABLE

Known limits of this release
----------------------------

The conversion takes longer than the plan's 600 ps window, so the phase generator ends its window
about 190 ps later and the track time is 363 ps against 400 ps. The converter's crossing detector
lags its trip by about 190 ps and the ramp starts about 110 ps after sampling; both are the
next design steps. The trim delay's 16-code linearity (8.25%) and the comparator's 1 ps resolve
time (146 ps) miss at the slow corner, and the strobe line's duty error grows to 84 ps above code
22 at slow. None of the slow or fast corner figures is signed off in this release.

Plots
-----

.. image:: channel_loss.png

Channel insertion loss, model and the ngspice ladder, from `make channel`.

.. image:: lane_eye.png

DQ at the receiver pad in the transistor lane at typical, folded on the strobe crossing, with the
chosen sampling instant (dashed) from `make lane`.
