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

Every figure here is from the schematic at the typical corner (tt, 1.2 V, 27 C). The lane
figures come from the lane bench as run by ``signoff run signoff/krivt.toml``. A run of 184 bits
proves no low error rate: it shows that the lane carries PRBS7, not a bit error ratio.

.. list-table::
   :header-rows: 1

   * - parameter
     - specification
     - result
     - run
   * - data rate
     - 1.6 Gb/s
     - 1.6 Gb/s
     - lane bench
   * - PRBS7 bits received wrong
     - 0 over at least 127 bits
     - 0 in 144 compared bits (184 simulated)
     - lane bench, typical
   * - energy per bit, termination excluded
     - at most 8 pJ/bit
     - 3.74 pJ/bit (5.92 mW from vdd, 0.07 mW from vddq besides the termination)
     - lane bench, typical
   * - word bit order, dqs codes 0 and 31
     - word0 earliest
     - 0 errors in 144 of 184 bits at each code
     - ``make word-order``; the waveforms were read again after the bench's word sampling
       instant was corrected
   * - VREF
     - 0.70 VDDQ
     - 0.700 (0.8440 V in the lane)
     - vref_gen bench, lane bench
   * - termination
     - 60 ohm
     - 60.03 ohm
     - rx_term bench, lane bench
   * - eye height and width at 1e-12
     - 60 mV, 0.35 UI
     - not measured, no model yet
     - pending
   * - slicer offset after trim, trim range, h1 range and step
     - 10 mV, 40 mV, 120 mV, 8 mV
     - not measured, no offset, trim or h1 bench yet
     - pending

The lane bench chooses its codes from its own runs at the same corner. The channel model puts
the eye centre 405 ps after the strobe's crossing at the pad (main cursor 199.5 mV, h1 37.0 mV,
half-swing terms). The strobe line at typical moves the sampling instant by 41 to 50 ps a code,
1293 ps from code 0 to 31, and the bench took code 4, 19 ps from the eye centre. The slicer run
gave an offset of 0.12 mV, a converter gain of 1.625 mV/ps and a trim step of 2.81 mV, so the
slicer codes are 0 for offset and 13 for h1 (plus slicers +13, minus slicers -13).

Blocks at the typical corner
----------------------------

Each leaf has its own bench (``make bench-CELL``). The figures below are from those benches on
the schematic at the typical corner; the ramp's own bench is ``make bench-ramp``.

.. list-table::
   :header-rows: 1

   * - cell
     - figures at typical
     - power
   * - rx_term
     - 60.03 ohm at the 0.48 V low level, 60.02 ohm at 1.1 V
     - (termination, not counted)
   * - vref_gen
     - 0.7000 of VDDQ, 7.5 pF of MIM decoupling
     - 72 uW
   * - bias
     - 20.0 uA in each output diode, starts from a 100 ns supply ramp
     - 98 uW
   * - dqs_amp
     - 159 ps delay, 4.0 ps duty error (1.5 ps at +/-200 mV)
     - 450 uW
   * - dqs_delay
     - 2272 ps at code 0, reach 1278 ps, steps 36.5 to 46.0 ps, monotonic
     - 382 uW at code 16
   * - phase_gen
     - retime 891 ps after sampling, track 310 ps (planned 400 ps), order otherwise held
     - 864 uW (even phase)
   * - vtc and ramp
     - gain 1.65 mV/ps, 2.1% linearity, gain-2 ratio 1.92 (planned 2 within 2%), lowest bottom
       plate -0.172 V and -0.194 V, VREF + 160 mV edge 578 ps after sampling
     - 375 uW per slicer
   * - trim_delay
     - step 1.69 ps, worst 16-code average 3.2% off mid-range, monotonic, 116 ps at code 0
     - 72 to 124 uW
   * - time_comparator
     - right decisions at +/-1 ps, resolves 1 ps in 93.5 ps
     - 81 uW
   * - dfe_mux
     - no error, loop slack 220 ps
     - not measured alone
   * - deserializer
     - no word error, word0 earliest
     - 679 uW

Known limits of this release
----------------------------

The conversion takes longer than the plan's 600 ps window, so the phase generator ends its window
about 190 ps later and the track time is 363 ps against 400 ps. The converter's crossing detector
lags its trip by about 190 ps and the ramp starts about 110 ps after sampling; both are the
next design steps. The trim delay's 16-code linearity (8.25%) and the comparator's 1 ps resolve
time (146 ps) miss at the slow corner, and the strobe line's duty error grows to 84 ps above code
22 at slow. None of the slow or fast corner figures is signed off in this release. The lane bench also runs
at those corners under ``signoff run``: at fast it received 144 bits with no error at 4.49
pJ/bit, and at slow every bit came out 0 (67 errors in 144), because the conversion outlasts the
retime edge.

Plots
-----

.. image:: channel_loss.png

Channel insertion loss, model and the ngspice ladder, from ``make channel``.

.. image:: lane_eye.png

DQ at the receiver pad in the transistor lane at typical, folded on the strobe crossing, with the
eye centre that the bench aims at (dashed). It is the eye that ``make lane`` writes to
build/lane/eye_typical.png.
