Design review
=============

The plan was reviewed before any design work, against the specification and its locked limits.
Each finding below was shown with a concrete failing case, the plan was changed, and the last
column names the run or test that carries it. Where that part is not built yet, the row says so
and the item stands in signoff/pending.

A second reading of the plan and the specification added three cases (R1 to R3). Nothing was
simulated for them before the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At the slow corner with 0.95 mV/ps and a 7-bit trim sitting at mid code, a threshold of
       VREF + 160 mV resolved 730 to 780 ps after sampling, past the retime edge, and the
       cycle overran the 1250 ps strobe period.
     - serious
     - Sign and magnitude trim over two 6-bit cells with no fixed latency, converter gain 1.3 to
       2.2 mV/ps, detector trip 30 to 50 mV below VREF - 160 mV, gain 2 only for high levels,
       and a window budget of 600 ps at slow counted term by term.
     - Converter bench, window slack and the VREF + 160 mV edge time. Not met yet: at typical the
       edge comes 578 ps after sampling and the slack is -78 ps (see the design notes). The h1
       bench runs DR1's case (h1 at 120 mV on a +40 mV trim, pad 5 mV above) on the extracted
       core, row dr1_decision_slack: the decision comes 188.4 ps (typical) and 266.6 ps (fast)
       ahead of the retime edge (clean-clone CI run on commit 441d8e4). At slow the case cannot be set up, because the comparator does
       not clear before the next conversion, and the row is pending.
   * - DR2
     - Words reach the sequencer five to seven words after a code write, so a search judged a
       code on words made with the previous code and ended 75 mV off.
     - serious
     - Discard 12 words after every code write, step the LMS once per counted block on summed
       signs, and average the last 16 codes.
     - Logic bench: the case with the discard doubled gives the same codes within one step, and
       the case with the 32 slicers' offsets drawn at 15 mV sigma lands every trim within one
       code at both gains (13 cases, no failure, typical model).
   * - DR3
     - All zeros is a fixed point of x^7 + x^6 + 1, so a self-synchronising checker passes a
       dead lane.
     - serious
     - Lock only on a non-zero state with 60 to 68 ones per 127 bits, and flag a sweep whose
       error-free run spans all codes.
     - Logic bench: a lane stuck at 0, one stuck at 1, DQ held at either rail and all-zero data
       each end with a training failure flag. The lane bench aligns the received bits with the
       sequence sent.
   * - DR4
     - After the sweep the checker stayed locked one bit ahead, the LMS tracked wrong levels and
       h1 saturated near 160 mV.
     - serious
     - Relock at the chosen code with h1 at zero, gain 1 and no forced select, require 16
       error-free words, and reject an h1 result outside 0 < L10 < L11, h1 < L10.
     - Logic bench: with the last passing code in the next eye, the sweep keeps the eye centred
       at code 14 and the relocked reference trains h1 normally.
   * - DR5
     - At gain 2 and the slow corner a bottom plate holding a zero fell to -0.58 V, where off
       switches and junctions conduct and disturb the pad.
     - moderate
     - A ramp floor, the gain bounded at 2.2 mV/ps and the gain-2 span limited.
     - Converter bench, lowest bottom-plate voltage at both gains: -0.172 V and -0.194 V at
       typical. The other corners come with the corner closure.
   * - DR6
     - With 700 ps of reach at the fast corner the widest error-free run could be clipped by
       code 0 or 31, 67 to 106 ps from the eye centre.
     - moderate
     - Strobe line reach at least 1000 ps at fast with steps up to 60 ps at slow.
     - Strobe line bench at three corners (reach 1054 ps at fast, largest step 53 ps at slow), and
       the logic bench case with the eye centre near code 0, which takes the next whole eye.
   * - DR7
     - h1 measured 33 to 48 codes above zero but applied within 15 codes of it, where the trim
       step differed, so 40 mV of h1 came out as 60 mV.
     - moderate
     - Trim step 2.6 to 3.2 mV with any 16-code average within 5% of the mid-range step, both
       levels measured by one slicer, level codes averaged.
     - Trim delay bench (worst 16-code step ratio, typical). The h1 bench prints the threshold
       moved by the same code count around the +40 mV trim code and 30 codes above it, where
       the gain-2 levels sit: 39.49 against 35.76 mV over 10 codes at typical, 39.06 against
       22.51 mV over 8 codes at slow and 38.54 against 32.69 mV over 12 codes at fast (extracted
       core, clean-clone CI run on commit 441d8e4). The slow figures show DR7's effect still there. The applied h1 is not yet
       compared with the level difference that training measures.
   * - DR8
     - The deserializer clock port was named like the undelayed strobe, words were captured on
       it, and between two strobe codes the serial order became b2 b1 b4 b3.
     - moderate
     - Each stream is captured on its own phase's decide clock (decide_e, decide_o).
     - Deserializer bench (word order with the two decide clocks), and the lane run at dqs codes
       0 and 31 in the datasheet.
   * - DR9
     - About half the codes at the fast corner sit in the crossing where the checker never
       locks, and a per-code time-out aborted training.
     - moderate
     - A code that does not lock within 8 words counts as failing, and the time-out covers the
       whole sweep.
     - Logic bench: with an eye half a UI wide the sweep counts the crossing codes as failing
       and training completes.
   * - DR10
     - At 2 Gb/s the 1150 ps cycle exceeded the 1000 ps period, and the stretch runs added 27
       CPU minutes.
     - moderate
     - A 600 ps window with 300 ps of track at 2 Gb/s, and a CPU table with stretch runs and
       faults.
     - The lane_2g bench trains and runs the transistor lane at 2 Gb/s: 0 of 144 compared bits
       wrong at typical, 0 of 144 at fast, and no figure at slow, where the strobe line loses
       the 1 GHz strobe from about code 22 up (clean-clone CI run on commit 37b9237). The CI wall time is printed by
       .ci/run.
   * - R1
     - With one floating top plate shared by both converters, a pad slewing at 2 mV/ps moves
       the shared node during the 30 ps between the top switch and the input switch opening,
       so the sample becomes pad(t0 + 30 ps) with the input switch's charge in it.
     - moderate
     - Each converter has its own top plate and reset switch, and joins the ramp node through
       its own switch only while ramp_en is high, after the input switches have opened.
     - Converter bench, sample error for rising and falling 2 mV/ps slews. The slicer core's
       redesign for decision time put both top plates on the shared ramp node again, and the two
       slews now differ by 55.6, 37.7 and 15.4 mV (slow, typical, fast). This is open.
   * - R2
     - The only configuration is of kind models, so the extracted-lane rows pass on schematics
       and no drawn block is planned.
     - serious
     - A slicer_core cell (two converters and the time comparator) with its own configuration
       of kind analog, and the lane using its extracted netlist.
     - signoff/slicer_core.toml: the drawn core has no DRC error, matches its schematic, and
       decides in 459.8, 582.9 and 383.4 ps on its extracted netlist (typical, slow, fast). The
       layout key in signoff/krivt.toml puts the extracted core into every bench, and the lane
       bench on it receives 0, 30 and 0 of 144 compared bits wrong (clean-clone CI run on commit
       441d8e4). The slow corner stays open under prbs_errors.
   * - R3
     - The strobe pads had no termination in the plan's diagram; a bench resistor would hide
       open strobe pads, and resistors inside each lane would load the byte's strobe with 7.5
       ohm.
     - moderate
     - A strobe_pads level with one rx_term on each strobe pad, placed once per byte, and used
       by the lane bench.
     - Lane bench (the strobe is terminated only by strobe_pads).

Second round
------------

The first transistor lane carried PRBS7 at typical and fast and gave all zeros at slow. Its
block benches were run at slow and fast, the converter was read at slow, and the plan was read
again against those figures. The rows below keep that round's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV1
     - At slow the detector fired about 280 ps after its bottom plate passed the trip, the ramp
       started 150 ps late with a 120 to 150 mV kick, and a VREF + 160 mV decision came near
       1030 ps after sampling, so every bit was 0.
     - serious
     - A ramp sink that runs all the time and is steered onto the top plates, a ratioed detector
       enabled at the top-plate release, faster trim output and comparator, and a locked row on
       the slicer core (decision within 600 ps at every corner).
     - Core bench: 583.7, 483.8 and 414.9 ps (slow, typical, fast, schematic). The lane at slow:
       12 of 144 compared bits wrong, every one a 1 taken as a 0, so prbs_errors stays pending at slow.
   * - RV2
     - Retime came through a long chain from the sampling edge and fell after the next sample
       at slow.
     - serious
     - Retime and decide are starved edges of phase_gen's own clock crossings. They had to come
       about 80 ps later than the plan's 100 to 130 ps, because a slow decision for a one
       follows the reference edge, so tracking at slow is 332 ps.
     - phase_gen bench at three corners (retime 208.8, 244.4 and 166 ps after the clock falls,
       tracking 375.7, 331.9 and 428 ps), listed in signoff/pending, and the lane at slow.
   * - RV3
     - The lane bench took 26 CPU minutes a corner and CI 27 minutes for it alone.
     - serious
     - Short characterisation decks (strobe line without a channel run per code, four slicers,
       fixed-code trim cells), looser lane tolerances checked against the defaults, and the two
       configurations run side by side.
     - The lane bench took 16.8, 15.3 and 16.3 CPU minutes a corner (typical, slow, fast) on the
       schematic core and takes 22.2, 19.2 and 21.0 minutes with the extracted cores, over the 15
       aimed at. CI prints its wall time: 1670 s on a clean clone with the schematic core, and
       2145 s on commit b1396d4 with the extracted core and the offset, trim and h1 benches, on 8
       cores, over the 30 minutes aimed at. On commit 37b9237, with the 2 Gb/s lane, the AMI
       model and the flow bench (stopped at its 40-minute limit in detailed routing), it took
       5176 s, of which the first 29 minutes shared the machine with a release run of the same
       commit.
   * - RV4
     - The drawn core's row failed on the schematic, so it could not guard a layout.
     - serious
     - decision_time/schematic is met at every corner before the core is drawn.
     - signoff/slicer_core.toml, core bench: met on the extracted core at 459.8, 582.9 and 383.4 ps
       (typical, slow, fast; clean-clone CI run on commit 441d8e4).
   * - RV5
     - h1 learnt at gain 2 came out 15 to 24% off with a gain-2 ratio of 1.74 to 2.6.
     - moderate
     - The logic measures the ratio in training on one level that both gains reach, and the
       model takes it from the block runs.
     - Logic bench case with a gain-2 ratio of 1.74. The converter bench prints the ratio (1.96,
       2.26 and 2.03) and it stands in signoff/pending at typical.
   * - RV6
     - The sample-error figure mixed a fixed aperture delay with level-dependent error.
     - moderate
     - Rising and falling slews are measured apart, and their difference is the figure.
     - Converter bench: 55.6, 37.7 and 15.4 mV (slow, typical, fast). The shared top plate (R1)
       is open again, so this is not yet small.
   * - RV7
     - Block budgets were missed at one corner, and the phase_gen bench could not run at slow.
     - moderate
     - Every block bench runs at three corners with rows for the plan's budgets.
     - Every block bench runs at the three corners without a failed measure. 18 of its rows
       miss at one corner or more and stand in signoff/pending with their figures.

The plan's energy budget, the DFE loop inside one UI with retimed decisions, the trim reach for
40 mV of offset plus 120 mV of h1, the 2 mV quantisation residual, the eye estimate and the kT/C
noise were rechecked by the same reviews and held.

Third round
-----------

With the extracted slicer core the lane received 30 of 144 bits wrong at slow, the model and the
transistors disagreed by 20.65% at typical and 127.6% at slow, the offset and h1 step rows missed
at slow, and the logic did not route. The offset bench was run at slow on the schematic and one
conversion was read after a 1 and after a 0, the strobe line was followed edge by edge at slow,
the logic was synthesised on the kit's slow Liberty, and the model, the AMI model and their
comparison were read. The AMI model was driven through pyibis-ami on two channels that the
project does not use. The rows below keep that round's cases. Figures in the last column come
from ``signoff sim`` of the bench named, on the extracted slicer core where a bench holds one,
at the commit given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV8
     - The time comparator's feet and tail float while en is low. At the next enable at slow
       they sit at 0.60 V against 0.75 V with the last winner's foot lower, and the cross devices
       couple this into the sides, 22 to 25 mV apart 30 ps after enable. The offset bench gave
       thresholds of -15.6 mV after a 1 and +10.6 mV after a 0.
     - serious
     - The tail is held at ground by en and the feet with it through the cross pair, whose gates
       the precharge holds high. The sides have 4 um precharge devices and a 2 um equaliser.
     - Row slicer_memory: 1.25 mV at slow, typical and fast (memory bench, clean-clone CI run
       on commit 89b5ad9). The core bench's thresholds after a 1 and after a 0 lie 1 mV apart at
       every corner (the same run).
   * - RV9
     - At slow the reset chain starts 150 ps after retime, the trim outputs return 76 to 83 ps
       before the next cmp_en, and the bottom plates track with a time constant of 130 to 145 ps
       against a Ron Cs budget of 30 ps, so a tenth of the last sample is left after 322 ps of
       tracking.
     - serious
     - Reset phases start at retime, faster detector and edge resets, wider input switches with
       the PMOS in its own well tied to the input and NAND gate drive, and 400 ps of tracking.
     - Phase generator rows tracking (402.3 ps at slow) and reset (123.3 ps at slow), and the
       memory row at trim codes 0, +63 and -63 (clean-clone CI run on commit 89b5ad9). Not met:
       switch_ron_cs is 58.9 ps at slow and 30.6 ps at typical against 30 ps (the same run), with
       a tracking time constant of 76.7 ps at slow, in signoff/pending.
   * - RV10
     - The comparator bench drops its inputs 45 ps after en falls, the core bench runs two
       identical cycles, and the phase generator bench lacks the detectors' load on top_rst_b,
       so no bench can see a slicer's memory.
     - serious
     - The comparator bench holds its inputs as the slicer does, the core bench converts after
       a 1 and after a 0, the phase generator bench carries two slicers' loads and a twin on the
       other phase, and the memory bench measures memory at three trim codes.
     - Those benches at three corners. The deserializer bench now also runs with decide clocks
       shaped as the phase generator gives them (see RV15).
   * - RV11
     - The model samples 68 to 99 ps earlier than the lane's input switches, input-refers the
       transistor skews by one gain taken at +/-50 mV while the pad swings about 290 mV each
       way, and takes its eye at its own nearest strobe code.
     - serious
     - Sampling instants through the loaded strobe path, large-signal converter curves from
       VREF - 300 to VREF + 300 mV at both gains, sampling lags for rising and falling slews and
       the remaining memory from the model's own block runs, and the eye at the trained codes.
     - Row model_vs_transistors: 5.70, 10.62 and 2.39% at typical, slow and fast (lane bench,
       clean-clone CI run on commit 89b5ad9). The model's instants lie 6 to 12 ps from the lane's.
   * - RV12
     - Each of the strobe line's 16 starved stages takes about 165 ps at slow and needs about as
       long to settle as the 625 ps between edges, so the high pulse shrinks stage by stage:
       164.5 ps of duty error, and the 1 GHz strobe is lost at the upper codes.
     - serious
     - Every node of the line settles before the next edge it carries at 1 GHz at slow, code 0 at
       most 1 ns at slow, and rise and fall kept from becoming duty error.
     - The strobe line bench now drives the line from the pads through the amplifier at
       800 MHz and then 1 GHz, with rows strobe_line_1ghz and strobe_path_duty_error. Not met:
       the line of 16 stages carries 1 GHz at 17 codes of 32 at slow, with 148.6 ps of duty
       error and 3039 ps at code 0 (clean-clone CI run on commit 027af84). Two handshaked
       rising-edge lines reached 1197.5 ps and 59.9 ps but drew 1.9 mW and took the lane to
       8.26 pJ/bit at typical, so they were not kept (design notes, Rising-edge lines, not
       kept). The rows stand in signoff/pending with their recorded attempts.
   * - RV13
     - krivt_byte synthesises to 31,089 cells with state held 16 and 32 times over, and the flow
       had been tuned away from the platform's settings. Detailed routing did not finish in 40
       minutes.
     - serious
     - One training engine that serves the lanes in turn from a small register file of codes,
       and the kit's stock flow settings.
     - Not built yet: the flow bench's rows and a cell count. The flow bench is stopped at 15
       minutes, and its three rows stand in signoff/pending.
   * - RV14
     - The AMI model accepted a missing closing parenthesis, duplicate names and a wrong root
       name, and gave eye heights of -0.8 to -1.6 V for a BER below about 1e-15 or noise below
       about 0.5 mV, both inside its own ranges.
     - moderate
     - A strict parameter reader, ranges that the method holds, and corner values generated from
       the model bench.
     - Not built yet: the AMI unit tests and a pyibis-ami run on a channel that is not the
       project's.
   * - RV15
     - With retime at the opposite strobe edge plus 130 ps, the late phase gets 375 ps of
       tracking against 400, and the early phase's decision, counted from its own input-switch
       edge, gets 636 to 667 ps against 680. No retime delay fits both phases once the duty
       error passes 35 ps.
     - serious
     - Retime from the other phase's input-switch edge through three gates (99.4 ps at slow),
       decide the same gates behind this phase's own edge, the reset phases starting at retime.
       The strobe path's duty error stays with the strobe line.
     - Phase generator rows retime_after_other, decide_after_retime, tracking and reset at
       slow, and the lane at three corners with no bit wrong (clean-clone CI run on commit
       89b5ad9). In the lane at slow the phases sample 594 and 656 ps apart at code 22, and the
       late phase tracks for 366 ps (design notes, Half-rate cycle counted for both phases).
       The change left decide low for only about 200 ps at slow, and the deserializer lost its
       even loads. A flop for the even enable and a faster decide return mend it, and the
       deserializer bench's row deserializer_errors carries it.
   * - RV16
     - A signed memory row passes the -26.2 mV of RV8's slicer, and trim code +63 never runs
       the signal cell long.
     - serious
     - The magnitude at trim codes 0, +63 and -63, with a measurement test that has a known
       answer of each sign.
     - Row slicer_memory and its unit test (tests/test_slicer_memory.py). Cut in a copy of the
       extracted core, an equaliser of 0.5 um reads 5.0 mV at +63 at slow.
   * - RV17
     - Calibration and one lane's h1 levels take about 0.4 ms, while DDR4 reads stop for refresh
       at least every 70 us, so every lane trained after the first stop adapts against a
       misaligned reference.
     - serious
     - A pause input that freezes the engine and its time-outs, a discard and a relock after
       each pause, and a fresh relock before each lane's h1 levels.
     - Not built yet: a logic bench case with pauses.
   * - RV18
     - At 7.2 CPU s per bit the 127 compared bits alone take 15.2 CPU minutes, and CI needs
       about 265 CPU minutes without the flow and 345 with it, against about 200.
     - serious
     - The lane's longest step, operating point and saved vectors, the memory searches in a
       nominal bench of their own, the flow bench stopped at 15 minutes, and the CPU table
       rebuilt from measured costs.
     - CI's printed wall and CPU time and the datasheet's CPU table. Not met: the clean-clone
       CI run on commit 89b5ad9 took 223.0 CPU minutes (2379 s wall on 8 cores), most of it in
       the offset bench (about 20 CPU minutes a corner), the h1 bench (about 9), the two lanes
       and the flow bench's 15 minutes on two threads.
   * - RV19
     - The model bench judged lane 0's codes alone; DR7 used levels below the channel's, hiding
       fast's excess h1.
     - serious
     - Eye rows over every lane and phase, DR7 at channel levels, a gain-2 detector load.
     - Model bench; dr7_h1_error_channel, pending.
   * - RV20
     - The h1 bench counted steps from +40 mV only, missing the minus slicer's 8.9 mV steps below
       VREF at slow.
     - serious
     - Steps counted from code 0 on both slicers; a 20% shorter signal-side trim step.
     - h1 bench, row h1_step_code0.
