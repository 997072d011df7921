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
