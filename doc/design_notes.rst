Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the design. The
figures come from the named bench on the schematic at the typical corner unless a note says
otherwise.

Channel
-------

Lossless lines with loss sections between them
   Splitting the trace into three or four lossless lines with lumped loss sections was 8 to 13%
   off the S21 pulse response, because each section's loss (about 40 ohm at 1 GHz) is close to
   the 50 ohm line impedance. The ladder values are now fitted by least squares to the terminated
   transfer, and the ladder agrees with the FFT of S21 within 0.72% of the main cursor
   (tests/test_channel.py).

ngspice stalled on the T lines
   More than 100 s for 3 ns of simulation, spent on the lossless lines' breakpoints. Every T line
   now carries rel=10, and a run takes 0.1 s.

Free DC resistance
   A free fit put the ladder's DC resistance at 4 ohm instead of 1 ohm, which moved the low level
   by 16 mV. The DC resistance is now fixed at R_dc/N per section.

Edge crossing moved with the FFT window
   The single-edge 50% point moved by 7 ps with the window length, because the skin-loss tail is
   slow (a step reaches 85% at 10 ns and 98.5% at 100 ns). The edge is now integrated from the
   response to the edge's slope over a 131 ns window, 0.6 ps from a 262 ns window.

Strobe crossing is not the data edge
   A toggling strobe crosses mid-swing at the pad 253 ps before a lone data edge reaches its 50%
   point, so the best sampling instant is about 405 ps after the strobe crossing at 1.6 Gb/s and
   not a quarter period. The lane bench takes its target from the channel model's strobe
   crossing.

Pad, references and bias
------------------------

Bias operating point at zero supply
   The bias bench's operating point took the supply's PWL value at t = 0, which is 0 V, and gave
   all zeros. The supply now has a DC value as well, so the operating point runs at full supply
   while the transient still ramps from zero for the start-up check.

Termination checked with a current source
   A fixed 12 mA low-level current put the slow-corner pad low at 0.34 V, which no real driver
   gives. The termination bench now drives the pad through a 40 ohm driver, so the low level
   follows the resistor divider (0.428 V at slow, 0.536 V at fast).

VREF kick with free-running capacitors
   Eight 60 fF capacitors switched between VREF and 0.6 V every 625 ps draw about 92 uA on
   average, more than the 60 uA divider, and VREF sagged by 127 mV. The converters do not load
   VREF this way, because the top plate is reset before the input switch closes and each bottom
   plate returns to its own sample first. The bench's kick figure is kept as a worst case, and
   the lane's own VREF is printed by the lane bench.

Supplies apart
   VDD and VDDQ come from separate regulators, each within 1.2 V +-5%. At VDD 1.14 V and VDDQ
   1.26 V (typical process, 27 C) the pad and VREF sit 84 mV higher against the converter's
   detector trip (0.610 V), its top-plate start and its ramp floor, which all follow VDD. At gain
   2 the VREF + 300 mV plate then rests on the floor only 80 to 110 mV below the trip and fires
   57 ps late. The converter bench there gives a gain-2 ratio of 0.722, 5.40% linearity and a
   trip 111.5 mV below VREF - 160 mV, against 1.44, 2.57% and 55.4 mV at typical (schematic,
   commit 094fcea), and the ratio and linearity follow the trip's distance at every corner. The
   lane still trains and receives every bit there (crossed-corner report). A detector load
   widened from 1 to 1.6 um raised the trip to 0.661 V and the ratio to 1.08 at this crossing,
   but put the trip 19.6 mV above VREF - 160 mV at slow, so a fixed shift only trades one corner
   for another. The fix, a trip that follows VREF, stays open with the detector trip row.

Benches that took VREF from VDD
   The phase generator bench set its slicer loads' VREF to 0.7 VDD, and the converter bench took
   its trip margin against 0.7 VDD and ended its switch sweep at VDD. Both now use VDDQ, which
   changes nothing at the three corners, where VDDQ equals VDD.

Converters and ramp
-------------------

Slow crossing detector
   With the trip near 0.64 V on a 1.2 V supply, a CMOS detector runs near threshold, integrates
   the slow plate and fires 130 to 260 ps after its DC trip at slow (the plate was at 0.31 V by
   then, against a 0.635 V trip, and every bit came out 0 in the slow lane). A gated NOR gave 254
   to 264 ps, an inverter and NAND 194 to 232 ps, Schmitt feedback made it worse (160 to 194
   ps), and a differential latch detector never fired in transient. A ratioed stage (a wide NMOS
   on the plate against a 1 um PMOS load) followed by two skewed stages and a fast edge reset
   fires 163, 124 and 95 ps after the trip (slow, typical, fast, converter bench).

Detector started with the ramp
   Enabled together with the ramp, the detector's own start-up made levels near the trip fire
   late, and the converter was 17.3% nonlinear at slow and 7.1% at typical. The detectors are now
   enabled by top_rst_b, about 50 ps before the ramp starts (9.4% at slow and 2.2% at typical).

Detector trip moved on two fingers
   Splitting the detector's 6 um NMOS into two fingers made it weaker in the model, the DC trip
   rose by 17 mV at slow and its margin below VREF - 160 mV fell from 36.8 to 19.6 mV. It is now
   6.7 um on two fingers (33.6 mV at slow).

Source-switched sink pulled nbias down
   Switching the ramp sink in its source pulled the shared nbias down by 0.2 V. The sink is now
   switched at its drain behind a cascode, and each branch's mirror gate has its own rhigh and
   MIM filter.

Switch acting as cascode
   The enable switch at the top of the sink, used as the cascode, left only 0.55 V of linear
   swing on the ramp node. A separate cascode biased near 0.78 V replaced it.

Floor clamp overshoot
   A gate-sensed floor overshot by 150 mV or more, for the same reason as the detector.
   Source-follower clamps from a two-diode level near 1.1 V replaced it, with a second clamp
   switched in at gain 2.

Sink ahead of the join
   With ramp_en driving the sink directly, the ramp node fell 0.3 V before the top plates were
   joined and the conversion was 9% nonlinear. The precharge release and the sink start now come
   from one gated enable, with the join within two or three gate delays.

Input switch dead zone
   With the NMOS body effect and the PMOS near threshold, tracking after a 160 mV step stopped
   9 mV short near 0.68 V, about 4% nonlinearity. The PMOS was widened; it still limits Ron Cs
   (50 to 70 ps at 0.55 to 0.7 V, against the 30 ps budget).

Reset switch in the tracking path
   The 1.5 um top-plate reset PMOS is in series with the input switch while tracking, and added
   aperture lag. It is now 6 um.

Start-of-ramp kick
   Gate feedthrough of the join and sink enables lifted the ramp node and the top plates by 0.1
   to 0.2 V as the ramp started, and the ramp started about 150 ps after ramp_en at slow. The
   sink now runs all the time and ramp_en steers its current onto the top-plate node against a
   fixed 0.7 VDD level, with the join switches gone, so the ramp starts 17 to 19 ps after ramp_en
   at every corner. Driving the steering pair from ramp_en and its complement started the current
   50 to 60 ps late. The floor follower sits on the same 0.7 VDD level, because a diode stack at
   0.4 V clipped the ramp before the VREF + 160 mV converter fired.

Converter budgets at the corners, open
   The converter bench gives a gain of 2.27, 2.15 and 2.40 mV/ps (slow, typical, fast) against
   1.6 to 2.2, linearity of 9.4% at slow against 3%, a gain-2 ratio of 2.26 at typical against 2
   within 2%, a trip 58.5 and 101.5 mV below VREF - 160 mV at typical and fast against 30 to 50,
   and a lowest bottom plate of -0.214 V (gain 1) and -0.240 V (gain 2) at typical against
   -0.2 V. The detectors draw about 200 uW each at typical, so one converter pair with its ramp
   takes 516 uW. These stand in signoff/pending. The gain-2 ratio is measured in training.

Shared top plate again
   With the join switches gone, both converters' top plates sit on the shared ramp node, which
   undoes the fix for the review's shared-plate case. The converter bench now measures the sample
   error for rising and falling 2 mV/ps slews apart, and they differ by 55.6, 37.7 and 15.4 mV
   (slow, typical, fast). This is open.

Bottom plates that track too slowly, open
   At slow the bottom plates tracked with a time constant of about 130 to 145 ps, so about a
   tenth of the last sample was still on them after 322 ps of tracking. The input switches are
   wider, the PMOS sits in its own well tied to the input, and NAND gates drive the PMOS gates.
   With retime taken from the other phase (see the phase generator) tracking gets 402 ps at slow.
   The converter bench at slow (commit 08e5ce6) gives a switch resistance of 660.6 ohm against a
   89.1 fF plate, 58.9 ps of Ron Cs against the 30 ps budget, and a tracking time constant of
   76.7 ps. The memory bench finds 1.25 mV of memory at trim code 0 at slow, but the budget stays
   open.

Gain 2 short of twice gain 1, open
   Read node by node at slow, the crossing detector fires about 180 ps after its plate passes the
   trip (about 85 ps for its first stage to lift cross, 50 and 45 ps for the two stages behind
   it), while at gain 2 the ramp reaches its floor 290 to 333 ps into the cycle, so the upper
   levels fire on plates that have stopped just below the trip, and their delay grows with level.
   The h1 that the logic derives from the (1, 1) and (1, 0) levels at gain 2 then comes out too
   large, most at fast (11.2 codes against one at the channel's own levels, h1 bench, commit
   3e3b773). A second 1 um detector load is now switched in at gain 2 by a NAND of the detector
   enable and gain2. It doubles the current that lifts cross and raises the gain-2 trip by 80 to
   95 mV, which gain 2 can spare because it serves levels from VREF + 100 mV up, and gain 1 is
   untouched. The error at the channel's levels falls to 5.2 codes at fast and 2.3 codes at
   typical and stays at 2.3 codes at slow (h1 bench, commit 1bcd0ee). A load three times the
   single one was faster still, but its trip came within 7 mV of VREF at typical with VDD at
   1.26 V and VDDQ at 1.14 V, and 21 mV above it at slow and 0 C. The rest is the ramp, which
   slows as the top plate falls below about 0.6 V: its steering switch kicks the top plate at the
   start, its idle device on 0.7 VDD takes current once the tail falls below it, and the floor
   follower conducts from 0.3 V above its floor. With a behavioural sink that stays constant to a
   sharp floor, the derived h1 lies within 3% of the true value at every corner, but no kit ramp
   came close at slow without slowing the decision there (25 designs, the best 21% off at slow
   with its VREF + 144 mV edge 59 ps late, design record dr7_h1_error_channel attempt 2). The fix
   lies in a detector that fires within about 50 ps of its trip at gain 1 too.

Gain-2 load beside the detector enable
   The first route of the gain-2 load's gate ran its riser beside the detector enable det_b and
   put 1.9 fF between them, with 0.3 fF more from gain2. At gain 1 that net is static, but the
   extra load on det_b delayed the detector's enable, the low end of the gain-1 curve at slow
   moved by 1.5%, and the h1 bench's largest step at slow rose from 7.90 to 8.25 mV against 8.
   Taking the two capacitors out of the extracted netlist restored the curve. boost_b now runs on
   its own Metal2 link away from det_b and gain2 enters from below, which leaves 0.27 fF between
   boost_b and det_b and det_b at 7.0 fF against 6.8 fF before the gain-2 load (phase_gen bench
   extraction at fast, commit fa99f31), and the largest step at slow is 7.93 mV (h1 bench,
   extracted core, commit fa99f31).

Trim delay and time comparator
------------------------------

Floating node in the LSB
   The series-capacitor LSB had a midpoint with no DC path, and the operating point stopped on
   "timestep too small". One minimum off NMOS junction on that node gives it a path.

Switches on the wrong plate
   Transmission gates on the top plates put every switch junction on the delay node, and with a
   three-stage restore the shortest delay was about 240 ps. NMOS switches at the bottom plates
   and one output inverter brought it to about 115 ps.

Sink kicked its own bias
   The rising sink drain kicked the local bias gate up by 80 mV. A 220 fF MIM decoupling capacitor
   holds it.

Short low-code steps
   The first steps were 5 to 8% short because of the switch RC lag. Wider two-finger unit switches
   and a narrower input switch fixed it at typical and fast. At slow the worst 16-code average is
   still 8.25% off the mid-range step, against 5%; a decoupling capacitor on the sink gate only
   brought it to 7.7%.

Bit 0 weight
   Bit 0's weight depended on its switch junction (0.40 to 0.48 of bit 1). Its switch is now
   0.22 um wide.

Slow mutex
   A NAND3 mutex with a Seitz filter took over 400 ps to resolve edges 1 ps apart. A precharged
   latch replaced it (93.5 ps at typical, 146 ps at slow against 100 ps).

Latch memory
   The latch remembered its last decision: after a weak precharge its sides were 35 mV apart and
   decisions at opposite skews went wrong. A stronger precharge and an equalising PMOS fixed it.

Slow edge reset
   The trim outputs were still high when the next cmp_en came. A PMOS reset on the detector's
   second stage, stronger reset NMOS devices and a 5 um trim precharge bring them down in time.

High-trip trim output
   A trim output stage with a high trip took its delay from charge sharing into the sink node,
   which sits at 0 V, and the steps collapsed at fast. Precharging that node instead cost 320 uW
   at fast. Both were reverted.

Both comparator outputs high near balance
   Output stages that trip too high (a 0.5 um NMOS, or a 6 um PMOS) left both outputs high when
   the pair was close to balance, which misled the core bench's threshold search. The outputs
   keep a 1 um NMOS and a 4 um PMOS.

Decision time at slow
   The first steered-ramp core decided 819 ps after sampling at slow for a threshold at VREF +
   160 mV, and with a fixed 0.62 VDD steering level 650 to 670 ps. The core that went into the
   slicer level first took 652.8 ps at slow (379.8 ps to the signal edge, 126 ps of shortest trim
   delay, 147 ps to resolve). Fingers on a shared drain at the detector, the trim switch and the
   comparator's nodes, a 12 um cross NMOS and a 4 um output PMOS in the comparator, and a trim
   output stage skewed toward its rising edge (0.4 um NMOS, 6 um PMOS) bring it to 583.7, 483.8
   and 414.9 ps (slow, typical, fast, core bench). A 40 um comparator tail (658.5 ps), a 4 um
   cross NMOS (615.8 ps) and a 3 um cross PMOS (590.1 ps) were worse. The skewed trim output
   makes the 16-code average step 6.8% off the mid-range step at fast, against 5%, and the
   shortest trim delay (133 ps at slow) and the comparator's 1 ps resolve (140.5 ps at slow)
   still miss their 100 ps budgets.

Threshold of the core bench
   The core bench first picked its code from the skew at mid-rail, which put the threshold about
   8 mV above where the comparator balances. It now finds the threshold by bisection on the
   comparator's own decision and sets the pad 5 mV above it. A faster trim output stage moves
   that balance by several mV, so variants are compared after the search.

Feet and tail left floating
   The comparator's feet and tail floated while en was low, and at the next enable at slow the
   last winner's foot was still lower. The cross pair coupled that into the sides, 22 to 25 mV
   apart with the sign of the last decision. Holding the tail at ground while en is low, through
   a 3 um NMOS driven from en's own inverter, holds the feet with it through the cross pair,
   whose gates the precharge keeps high, and makes the feet equal. Holding them at VDD instead
   pulled both sides to about 0.7 V at every enable, where the pair regenerates slowly at slow.
   The side precharge went to 4 um with a 2 um equaliser, because the trim outputs stay high for
   about 300 ps after en falls at slow and the sides then have under 200 ps to recover; at
   1.5 um they were still 23 mV apart at the next enable on the drawn core. The core bench now
   converts after a 1 and after a 0, and its thresholds lie 1 mV apart at every corner
   (extracted core, commit 08e5ce6).

Drawn slicer core
-----------------

Figures in this section come from the extracted core (``signoff run signoff/slicer_core.toml``
and ``signoff sim signoff/slicer_core.toml core``) unless a note says otherwise.

Converters placed by their corner
   Magic's getcell placed each converter by its bounding box's corner and not by its origin, so
   both converters landed shifted and vdd met vss. The script now moves each instance to its
   recorded box and checks where it landed.

Gate poly below the diffusion
   A transistor with its gate contact on top has its poly 0.18 um below the diffusion, which the
   first placement rule left out, and a Metal2 wire at the first detector NMOS came too close. The
   placement now counts the poly extension.

Design-rule slips
   The kit's deck found the guard ring's implant 0.24 um from the inverters' tap implant (pSD.b),
   Metal4 port labels past their wire ends (Pin.f_M4), a TopVia1 closer than 1.17 um to the MIM's
   edge, 0.005 um of Metal1 around a Via1 (V1.c), two Via2 0.255 um apart on the detector's cross
   node (V2.b) and a tap strip 0.185 um from a gate bar (M1.e). Each was moved, and the core has
   no DRC error.

Wiring on the bottom plates and the comparator sides
   The first layout decided in 681 ps at slow with its comparator still unsettled at the end of
   the window, against 600 ps. The bottom plates and the comparator sides carried about 14 fF of
   wiring each and the detector's cross node 10 fF, where the schematic had estimated 1 to 1.5 fF.
   Source and drain strips on Metal1 only, contacted on the middle 40% of wide devices, every
   cross terminal in the middle channel, the pad and reference wires moved off the bottom plate,
   and each transistor row on its own input and plate tracks brought this to 626.2, 625.6 and
   601.4 ps (three recorded layouts), with the bottom plates at 9.5 fF and cross at 4.2 fF. The
   comparator was still unsettled at slow. A wider detector load was 40 ps faster but moved the
   detector trip 8.6 mV above VREF - 160 mV, and a wider comparator pair settled without being
   faster, so neither was kept. The plate wiring had taken 14% of the converter gain (1.899 to
   1.638 mV/ps at slow), and the ramp's sinks went from 11 to 13 copies to give it back. The core
   now decides in 578.5 ps at slow, settled, with a gain of 1.817 mV/ps. The converter bench,
   which runs the vtc schematic without wire loads, reads that gain higher than the core does.

Comparator sides unequal
   The comparator's side_ref gate track ran beside the vss bus and carried 0.6 fF more than
   side_sig. The comparator moved 0.8 um down, and the extracted sides are 10.40 and 10.36 fF.

Offset, trim and h1 benches
---------------------------

Figures in this section come from ``signoff sim signoff/krivt.toml BENCH`` on the extracted core
unless a note says otherwise.

Code written during the precharge
   A trim code written while the trim delay precharged made the next edge 5 to 9 ps late. The
   benches write codes just after the retime edge.

VREF drift
   VREF settles over the first tens of nanoseconds, which moved early thresholds. Thresholds are
   taken against VREF as sampled in each cycle.

Absolute times late in a run
   Late in a long run a measure keeps only 0.1 ps of absolute time, too coarse for skews of a few
   picoseconds. Differences are measured with trig and targ.

Edge caught in the next window
   A late edge of one cycle was caught in the next cycle's window. Windows start 300 ps after the
   retime edge.

Converter floor at slow
   At slow the converter stops following the pad between VREF - 170 and VREF - 190 mV. The pad is
   held above VREF - 170 mV, so the trim bench's downward reach is a lower bound.

Time step and solver
   A 20 ps maximum time step left 0.8 ps of skew error. The benches run with 10 ps. At slow, 15,
   20 and 25 ps took the largest h1 step from 7.90 to 7.93, 8.08 and 8.12 mV, and 15 and 20 ps
   put 2.5 and 3.75 mV of memory at code +63 against 1.25 mV, while 5 ps moved h1 by 0.01 mV and
   left memory and offset as they were. Model evaluation takes about 90% of each run. KLU halves
   the solver's share, which takes 5 to 15% off a run. In the nominal runs at typical it finds the
   operating point by stepping, where the default solver fell back to a transient one, but the
   offset bench's mismatch runs at typical still fall back (clean-clone CI run on commit
   027af84, where signoff notes it). With KLU every figure at
   slow stays within 0.001 mV, and at typical h1 moves by at most 0.23 mV and the memory
   thresholds at code -63 by less than one 1.25 mV search step (signoff sim, extracted core,
   commits af974a5 and 366493c).

Comparator that does not clear at slow
   At slow on the schematic, top_rst_b falls 184 ps after the retime edge, the detector's
   reference edge 406 ps after it, and the trim outputs 596 to 682 ps after it, while cmp_en rises
   again at 604 ps. The comparator then starts a conversion with its inputs still high and follows
   its last decision: at code 0 a 1 persists down to 10 mV under the threshold and a 0 up to 8 mV
   over it, and at code 31 a 1 persists 40 mV under. The offset search at slow lands on a rail in 4
   of 10 mismatch samples and leaves up to 13.1 mV in the others, and the DR1 case cannot be set
   up, since a 0 before it is never decided. Three searches were recorded: one bisection over
   +-16 mV (4 of 10 samples not bracketed), one over +-64 mV (at most 1.5 mV, but the result
   depended on the search path), and the threshold found after a 1 and after a 0 with the offset
   as their middle (10.6 mV at worst on the schematic, 13.1 mV and 4 samples unmeasured on the
   extracted core). The trim delay's output pull-down, 0.4 um there, went to 1 um, which costs 4
   ps of decision time at slow (582.9 ps on the extracted core). Without mismatch at slow the
   search then ends at code 0 with 4.4 mV left, where it ran to code 63 before, but the threshold
   after a 1 and after a 0 still lie 35 mV apart (-21.9 and +13.1 mV), so the comparator still
   did not clear fully. The feet and tail hold (see Feet and tail left floating) and the memory
   bench closed it: the offset left after the search is 4.375 mV at worst of 10 samples at slow,
   and DR1's case is set up with 101.8 ps of slack (offset and h1 benches, commit 4407db7).

Slicer memory at the trim extremes
   The memory bench measures the threshold after a 1 and after a 0 at trim codes 0, +63 and -63,
   so that each trim cell runs long once. At slow the codes +63 and -63 put the threshold about
   460 mV from VREF, beyond the pad's range about VREF, so the bench moves the slicer's VREF input
   by half of each trial's difference through a series source on vref_gen's output, and the pad
   by the other half. It first read 10 mV at +63 and 7.5 mV at -63 at slow, and at typical the
   fine search at +63 did not bracket (commit 08e5ce6). That was drift, not memory. After a code
   step the long trim cell's sink gate settles over about 10 ns, since each discharge lifts it by
   about 60 mV, and at slow the code-63 delay grows from 246.4 ps in the first cycle to 260.8 ps.
   vref_gen's output also rises about 30 mV in the first conversions and falls back over about
   45 ns. The bench ran the search after a 1 and then the one after a 0, so the drift between
   them read as memory. It now runs 24 cycles of alternating bits at each code first and
   interleaves the two searches, swapping their order each round. The memory is 1.25 mV at
   every corner (memory bench, extracted core, commit 777a2b8), about half of it from the moved
   VREF input. With the comparator's equaliser cut to 0.5 um in a copy of the extracted core the
   bench reads 5.0 mV at +63 at slow, so it still sees a slicer that keeps its decision.

Trim bias after a code step
   The same settling moves the threshold at slow by about 30 mV over the first 30 ns after a step
   of 126 codes. The core bench converts three cycles after the operating point, and with 16
   more cycles at its code the slow decision time is 594.5 ps instead of 591.2 ps (a copy of the
   core bench, commit 777a2b8). A 0.5 um sink and diode halves the drift but lengthens the
   delays too much (126 ps at code 0 at slow), so it was not kept.

h1 step from trim code 0
   The h1 bench counted the steps of the 120 mV h1 range from the trim code nearest +40 mV, so on
   the minus side it stopped near VREF - 80 mV, while a slicer with no offset to cancel carries
   h1 from code 0 down to about code -16 at slow. The trim's time step per code is nearly
   constant, but the converter gives fewer ps per mV below VREF, and the step there was 8.949 mV
   at slow against 8 (h1 bench, extracted core, commit 8bf464c). The bench now also counts every
   step from code 0 on both slicers, and its back sweep reaches 120 mV below code 0 (row
   h1_step_code0). Shorter steps for every code met it at slow, but the fast corner's gain-1
   reach then ended at the channel's (1, 0) level (design records h1_step_code0-1 and -2). Only
   the signal side's trim delay, which negative codes apply, now has 1.35 um units: the largest
   step from code 0 is 5.56, 6.94 and 5.08 mV at typical, slow and fast, and the applied h1 of
   DR7 at static levels is within 0.18, 0.34 and 0.67 codes (h1 bench, extracted core, commit
   54dc614), since the minus slicer's half of h1 no longer overshoots in mV.

h1 applied against the levels trained (DR7), open
   The h1 bench derives the h1 code from two gain-2 levels as the logic does and applies it at
   gain 1. Its first case holds the pad at 200 and 120 mV above VREF, below the levels that the
   project's channel gives, where gain 2 bends most, so it read 1.1 to 6.1 codes off while the
   channel's levels were 2.3 to 11.2 codes off. The bench now also takes the channel's (1, 1) and
   (1, 0) levels at the model's eye centre at each corner (229 and 152 mV at slow, 240 and 166 mV
   at typical, 252 and 181 mV at fast, from a generated include), and row dr7_h1_error_channel
   holds them (see Gain 2 short of twice gain 1).

Phase generator, DFE mux and deserializer
-----------------------------------------

Slow enables from kit gates
   A kit nand2_2 driving an inv_8, with one node fanning out to four branches, gave 70 to 90 ps
   edges. The fan-out was split, and transistor-level NAND gates drive each inv_8 in one stage.
   cmp_en (83 ps) and decide (75 ps) are still slower than the 50 ps aimed at, because the real
   loads are heavier than first estimated (each comparator enable is about 25 fF, and decide
   drives 14 clock pins).

Retime timed from the sampling edge
   The retime edge came through a chain of gates from the sampling edge, about 900 ps after it.
   Such a chain grows by about 40% at slow and put retime after the next sample. Retime and
   decide are now starved falling edges of phase_gen's own clock crossings (retime after clk
   falls, decide after it rises), each one gate from its output.

Shared reference kicked
   A starving PMOS next to the output kicked the shared reference through its gate capacitance,
   and retime came about 1.1 ns late. The starving devices now sit at the rails and starve the
   falling edges only.

Starved node overloaded
   Loading the starved node with the window gates stalled it (retime 466 ps after the clock).
   A separate end inverter beside retime drives the window gates.

Long window hold
   NOR window drivers closing through series PMOS held ramp_en 190 to 270 ps past retime. NAND
   drivers that close through the NMOS stack hold it 73 to 128 ps.

Retime and decide windows, open
   Gate delays spread about 1.7 times from fast to slow, and the bias gives no more current at
   slow than at fast (five variants gave 20.0, 21.5 and 22.1 uA and worse). The phase_gen bench
   puts retime 114, 149 and 89 ps after clk falls and decide 114, 140 and 93 ps after it rises
   (typical, slow, fast), against 100 to 130 ps. One node starved on both edges gave retime
   154/199/118 ps and decide 315/372/258 ps. 40 uA ramps with regenerative detectors gave a flat
   retime (122/108/115 ps) but decide at 335/374/275 ps. A sharper three-stage decide gave
   120/160/92 ps with 106 uW more and three bit errors at slow in the DFE mux bench. The starved
   falling edges are kept. The same spread puts ramp_en 47 ps after the sampling instant at slow
   (budget 40 ps), in_en back 185 ps after retime at slow (budget 100 ps), and the sampling
   instant 162 ps after the clock at slow.

Plate reset behind the gain-2 gates
   The gain-2 detector load's four NAND inputs and their wiring added about 13 fF to top_rst_b
   per phase. The plates were then released 3 ps later at fast, so in_en fell only 18.1 ps after
   the release against the 20 ps that the phase order needs, and at slow the reset came 50.2 ps
   after retime against 50 ps (control_order 0 at fast and slow, clean-clone CI run on commit
   8c38067). The reset PMOS went from 14 to 15.5 um and the NMOS stack from 20 to 22 um: in_en
   now falls 21.1, 27.8 and 36.0 ps after the release (fast, typical, slow) and the reset comes
   47.4 ps after retime at slow (phase_gen bench, extracted core, commit fa99f31). At 15.5 um the
   bench's operating point at typical failed on the bias node. The bench now runs with the lane's
   node shunts and gmin stepping, which moved no timing figure by more than 0.05 ps.

Phase generator power, open
   One phase generator takes 952 uW at typical against 800 uW. Smaller end and clock drivers gave
   884 uW but moved retime to 102/134/78 ps, and an earlier version at 924 uW missed the in_en
   lag at fast.

DFE loop at slow
   At slow the dfe_mux bench first gave 4 to 16 errors, because the path from the retime flops
   through two muxes to the decision flop was longer than the retime-to-decide window. The forced
   select moved into a pass gate on sel, which leaves one mux in the data path, and decide now
   comes half a strobe period after retime. The loop (clock-to-q, mux and setup) takes 442, 624
   and 334 ps (typical, slow, fast) against one UI, so at slow about 3 ps are left on the schematic.

DFE mux bench windows
   The bench's windows were tied to the old decide position, so its setup figure was void and
   clock-to-q read -1094 ps at fast. It now measures from the new edges, and its forced muxes run
   on a twin phase generator, so the data-mode pair sees the lane's clock loads. Five extra muxes
   on the even clocks had skewed the UI to 603 and 647 ps and given two wrong odd bits at slow.

Output register power
   With load-enable muxes the output register took 1.13 mW, and a clock gate that idled low left
   the master latches open to the shifting data (0.82 mW). A latch and nand2b gate that idle high,
   and no local clock buffers, brought the deserializer to 0.68 mW.

Load race
   Loading the whole word on one clock raced one of the shift registers. The even half now loads
   on decide_o and the odd half on decide_e, each 625 ps from its own shift edge.

Bench maximum step
   `tran 1p` makes 1 ps ngspice's largest internal step, and a leaf bench took 36 s. A 5 to 10 ps
   step gives the same edges within 2 ps, because ngspice shortens its steps at every edge by
   itself. The lane decks use 10 to 20 ps for the same reason.

Half-rate cycle counted for both phases
   Retime from the opposite strobe edge plus 130 ps left the late phase 375 ps of tracking and
   the early phase's decision 636 to 667 ps from its own input-switch edge, against 680 ps. Retime
   now comes from the other phase's own input-switch edge through three gates, decide from the
   same gates behind this phase's own edge, and the reset phases start at retime. The phase
   generator bench carries two slicers' loads and a twin on the other phase, and gives retime
   99.4 ps after the other phase's edge, decide 618.3 ps after retime, 402.2 ps of tracking and
   123.3 ps of reset at slow (commit 08e5ce6). In the lane at slow the strobe path adds its duty
   error, and the phases sample 594 and 656 ps apart at code 22. One conversion of each phase
   that decides 1 reads as follows (lane bench at slow, extracted core, commit 08e5ce6, nodes
   saved in a copy of its deck).

   .. list-table::
      :header-rows: 1

      * - event, after the phase's own sample
        - even phase
        - odd phase
      * - cmp_en rises
        - 51 ps
        - 51 ps
      * - later trim edge of the plus slicer
        - 497 ps
        - 460 ps
      * - plus slicer's decision
        - 527 ps
        - 535 ps
      * - other phase samples
        - 594 ps
        - 656 ps
      * - retime
        - 699 ps
        - 760 ps
      * - cmp_en falls
        - 739 ps
        - 805 ps
      * - in_en rises, tracking starts
        - 815 ps
        - 884 ps
      * - next sample
        - 1250 ps
        - 1250 ps

   The early phase keeps 172 ps from its decision to retime and the late phase 366 ps of
   tracking, against 400. With that duty error no retime delay gives both phases their budgets,
   and the strobe path's duty error stays open with the strobe line.

Load enable that raced the count
   After the phase generator's change, decide is high for about 1 ns and low for about 200 ps.
   The even half of the word register was enabled by a latch that closes on decide_o's falling
   edge, which now came about 400 ps after decide_e's rising edge, while the count behind it
   changes one clock-to-q and a gate after decide_e. At typical the even half then loaded one
   shift early, and at slow the enable was lost, so the lane received 36 (typical) and 33 (slow)
   of 144 bits wrong while every comparator decided right (commit 08e5ce6). The deserializer
   bench had run with 50% clocks and saw nothing. The enable is now taken by a flop on decide_o's
   rising edge, which holds it through the whole low phase, and the bench's decide clocks are
   shaped as the phase generator gives them, with a row for its word errors. The load pulse is
   still decide's low phase, so the phase generator's decide now returns about 50 ps sooner at
   slow after in_en rises (6 um for the return stack's lower device, 10 um in the next stage and
   a 12 um pull-down), which leaves it low for 281.6 ps at slow against about 220 ps. The return device on in_en itself stays at 3 um, because at 6 um its kick on
   in_en at the tracking start raised the memory at trim code -63 from 1.25 to 3.75 mV at slow
   (memory bench, commit 4407db7 and a copy with 3 um). A load pulse started by each decide's
   rising edge through a delay gate was tried and dropped: with the bench's clocks shaped as at
   slow it lost 16 word bits, and it cost about 60 uW at typical.

Strobe amplifier and delay line
-------------------------------

Mirror amplifier duty error
   A single current-mirror amplifier's duty error swung from -29 ps (slow, small input) to +14 ps
   (fast), because the mirror output rises slower than it falls and the restoring trip point sets
   how much of that shows. Two halves with swapped inputs and a cross-coupled pair between their
   restoring inverters hold it at 8.2 ps or less at all three corners, for about 40 ps more delay.

Tail current moved nbias
   A tail mirrored straight from nbias moved nbias by 80 mV at 800 MHz. The tails now take nbias
   through a local rhigh and MIM filter.

Floating code capacitors
   NMOS switches at the code capacitors' bottom plates gave -249 ps of duty error at code 0,
   because the floating plates clamp on falling edges only. Transmission gates in series, with
   the bottom plate on vss, fixed it.

Pulses lost in the starved chain
   A chain of starved inverters alone lost its pulses at code 16, because of its slow ramps. Each
   starved stage is now followed by a restoring inverter, and an inversion at the midpoint lets
   rise and fall differences cancel.

Too few stages
   An 8-stage line with four capacitors per node did not settle within half a period (reach
   2.5 ns and nonlinear). The line has 16 stages.

Starving devices out of saturation
   Narrow switches gave a slow to fast step ratio of 1.78 (slow steps up to 68 ps), because the
   starving devices left saturation at slow. 1.2/0.6 um switches brought the ratio to about 1.5.

Splitter on a weak node
   The output splitter on a weak node gave -37 ps of duty error and 22 ps of skew on delayed_b.
   A buffer ahead of it and a wider splitter PMOS fixed it.

Strobe-line bench cost
   Simulating 32 lines at once ran every line at the busiest one's timestep and took 443 CPU s.
   One short run per code takes 200 to 224 s with the same figures. The bench now loads each
   output with a phase generator's clock input, as in the lane, and its strobe amplifier bench
   drives the pads from 40 ohm through both packages into the termination.

Line bench driven from kit inverters
   The line bench drove the line from kit inverters at 800 MHz only, so it saw neither the
   amplifier's share of the duty error nor whether a code carries a 1 GHz strobe. It now drives
   the pads from 40 ohm through both packages into the termination and the strobe amplifier, runs
   three periods at 800 MHz and then 1 GHz, and prints the duty error from the pad crossing
   through amplifier and line at every code and the number of codes whose first three 1 GHz
   output rises are one period apart and high for half of it. Its first form paired each output
   rise with the strobe rise that came at least the last code's delay less 150 ps before it,
   which holds only for delays under about two periods. The line of 16 stages takes 3039 ps at
   slow, and that rule read 1789 ps. The line starts from rest with the pads idle, so the bench
   pairs the second output rise with the second strobe rise again, and looks for the 1 GHz rises
   from the first 1 GHz strobe rise plus the code's delay. At slow it reads 3039.3 ps at code 0,
   148.6 ps of line duty error, 149.9 ps for amplifier and line, and 17 codes of 32 that carry
   1 GHz (dqs_delay bench, schematic, commit 21a6812). It costs about 2.9 CPU minutes a corner.

Duty error and code-0 delay at slow, open
   At slow the line's nodes take about 280 ps to trip, so from about code 16 they do not settle
   within half a period and the high pulse shrinks at every stage (164 ps at code 31 with the
   phase generator's clock input as load, 84 ps with an inv_2). The delay at code 0 is 3.04 ns
   at slow against 1 ns. Fourteen redesigns were tried at slow and fast and none beat the present
   line. With 4 stages at 65 uA the fast reach was 764 ps and pulses were lost at slow from code
   13. With 4 stages at 130 uA the fast reach was 545 ps. With 8 stages at 130 uA the fast reach
   was 969 ps and code 0 took 1776 ps at slow. A 2x output stage made the duty error 191 ps.
   Two matched edge lines with a set-reset stage took 960 to 1770 ps at code 0 at slow and lost
   pulses at code 31. Chains of ramp cells with a NAND latch each held the high time within 11 to
   14 ps at fast and 26 to 29 ps at slow, with code 0 at 1.0 to 1.5 ns at slow, but lost edges at
   codes 30 and 31 at slow, where ramp and latch together outlast the cell's high time. At slow
   every gate costs 50 to 60 ps, so a 1.1 to 1.5 ns reach needs at least four elements in series,
   and code 0 then takes 1.0 to 1.5 ns. A coarse and fine split, where code 0 skips the coarse
   cells, is the direction left.
   The line is still the one of 16 stages, and its duty error at slow is 148.6 ps on the bench
   that drives it from the pads (commit 21a6812).

Rising-edge lines, not kept
   Two matched lines of six starved stages were built, one carrying the strobe's rising edges
   and the other its inverse's. Each stage fires on its input through a 16/0.5 um sink of about
   210 uA, is reset by a handshake once the next stage has fired, and re-arms two gates later,
   and a self-timed pulse from each line's last stage sets or resets the output latch. At slow
   this took code 0 from 3040 to 1197.5 ps and the duty error from 164.5 to 59.9 ps (47.1 and
   51.1 ps at typical and fast), the amplifier and line together gave 59.4 ps, and at slow and
   0 C the line passed every 800 MHz edge (dqs_delay bench, schematic, commit 2fecce6). The code
   units are NMOS gates (2.15/0.5 um), one per LSB, behind transmission gates. A gate holds less
   charge over the ramp at slow, where the threshold is higher, which cancels the lower starving
   current there, so a step at slow was 1.00 times the same step at fast, against 1.53 times with
   MIM units. The lane at slow received its 144 bits with no error on it.
   It was not kept. Its stages draw 1.9 mW at typical against 0.31 mW for the line of 16 stages,
   and the lane then took 8.26 pJ/bit at typical against the 8 allowed (lane bench, schematic
   line, commit 629eb04). A stage holding six units needs 250 to 350 ps to reset at slow, so it
   carried a 1 GHz strobe at 14 codes of 32 there, its largest step at slow was 68.6 ps with one
   step of -0.95 ps, and its output latch has no defined state at power-up, so a phase can lose
   its first edge. Earlier cuts of five stages reached 953.6 to 1058.6 ps at code 0 at slow and
   20 codes at 1 GHz, with 63 to 92 ps of duty error. Its power is charge, not contention. At
   typical and code 16, 808 of the 1894 uW recharge the stages' timing nodes after each firing,
   once the stage's input switch is already off, 333 uW go to the stage inverters, 208 uW to the
   arm logic and 123 uW to the static bias. Stages scaled to 0.3 with sinks and code units at
   0.55 to 0.6 took 0.97 to 1.17 mW at typical but lost reach, monotonicity or duty error at slow
   or fast (dqs_delay bench, schematic, variants of commit 629eb04 that were not committed).
   Stages that fire and reset this way are the direction, with fewer stages, less logic per stage
   and a defined power-up state.

Capacitor multiplier
   A kit MIM capacitor written with m=2 gave a NaN operating point, because the kit's cap_cmim
   takes only w and l. Capacitors are sized by their length.

Model and block characterisation
--------------------------------

Strobe edges paired by count
   The strobe-line run paired input and output edges by their count, and one code change made
   the line swallow an edge, so every later code read a period off. Each code window is now
   paired by the delay expected for it, and the run says so when the line loses edges.

Trim steps read short in a stepped run
   Stepping one trim cell through its codes once per cycle read the low steps 0.2 to 0.3 ps
   short (1.32 to 1.39 ps against 1.59 ps with the code held), because bit 0's series midpoint
   settles slowly through its off junction. The trim curve now comes from cells held at fixed
   codes.

Trim runs too short at slow and 0 C
   At slow and 0 C the kit inverter that drives the trim cells crossed at 1419 ps and the code-56
   cell's output at 1751 ps, 1 ps after the trim run's end, so the lane stopped in its block runs
   there, and the trim delay bench lost its cells from code 52 up. Both runs now end 900 ps after
   the second edge (code 63 at 1773 ps).

Trim and strobe curves from bit sums
   Adding up the bit delays missed trim code 63 by 2.2 ps at slow, where the delay flattens at
   large loads, and missed the strobe line by 8.5 ps at fast. The trim curve is now measured at
   every multiple of 8 with the low bits scaled in between (0.44 ps at code 63), and the strobe
   line at every even code (6 ps at code 15 at typical).

Gain 2 about VREF
   At gain 2 the edges for VREF - 50 mV and VREF + 50 mV came out together (0.33 and -2.81 ps at
   typical), so gain and threshold at gain 2 are taken at VREF + 100 and + 200 mV, the levels
   gain 2 serves. The model's gain-2 calibration therefore lands about 19 codes from where the
   circuit's would, which matters only for the h1 levels that training takes at gain 2.

Slicer deck cost
   Eight slicers in one characterisation deck cost 85 CPU s, mostly model evaluation. Four
   slicers give the same figures.

Model sampled earlier than the lane
   The model took its sampling instants from the strobe curve alone, while the lane samples at
   the slicers' own input-switch edges, 68 to 99 ps later. The strobe line is now stepped with
   both phase generators on it and the lane's simulator options, and the converter run puts two
   slicers on each phase generator and gives the clock-to-sample delay with those loads. In the
   lane the model's instants now lie 6 to 12 ps from the transistors' (lane bench at three
   corners, clean-clone CI run on commit 89b5ad9), and the model's eye is within 5.70, 10.62 and 2.39% of the transistors'
   at typical, slow and fast.

One small-signal gain for a large swing
   The transistor skews were input-referred by one gain taken at +/-50 mV, while the pad swings
   about 290 mV each way. The converter run now gives the curve from VREF - 300 to VREF + 300 mV
   at both gains, and the lane compares both eyes input-referred through that curve at the
   trained strobe and trim codes. The run also gives the sampling lag of a rising and a falling
   pad (1.8 and -8.2 ps at slow) and the memory of the last sample at three levels, and the
   model holds both. At slow, the model's eye on the lane's bits is 241.5 mV with them, 278.2 mV
   without the memory and 238.8 mV without the lags, against the transistors' 270.7 mV (lane
   bench, commit 08e5ce6).

Eye of lane 0 alone
   The model bench took the eye at 1e-12 for lane 0's trained codes only, while the eight lanes
   of the byte learn h1 of 15 to 21 codes per phase at fast and each code of excess h1 takes
   about twice its step off the eye there. The bench now takes the eye for every lane and phase
   at its own codes and prints the lowest height and the narrowest width of the sixteen.

Gain-2 curve and the learnt h1
   With the large-signal curves taken from the slicer before its redesign, whose gain-2 curve
   steepened above VREF + 200 mV, the logic bench learnt h1 as 13 to 15 codes against 9.9 to
   10.5 in three of its 13 cases. With the parameters regenerated from the redesigned slicer
   (make model-params) the bench passes all 13 cases, but the h1 bench's DR7 stage still finds
   the applied h1 1.1 to 6.1 codes off at the corners (see Offset, trim and h1 benches).

Byte-lane logic
---------------

Last calibration pass at the wrong gain
   The last pass (minus slicers at gain 2) ran at gain 1, because the gain bit followed the pass
   just finished. The case with 15 mV offsets caught it, and the gain bit now follows the next
   pass.

Calibration flags read early
   The flag check read the last pass's flags one cycle before they were stored. A check state of
   its own now follows the last store.

Ratio fallback on one rail touch
   The gain-1 level of (1, 0) sits near 60 of 63 codes, and one touch of the rail sent a phase to
   the nominal ratio of 2.0 where the real one was 1.85. The fallback now needs the 16-code
   average to reach 62.5.

h1 moved with the pattern
   Each phase's h1 moved by 3 to 5 codes between the nominal and doubled-discard cases, because
   10 to 12 mV of h2 and h3 show through parts of PRBS7 in the last 16 blocks. Each lane now
   applies the mean of its two phases.

LMS too short for the gain-2 level
   64 LMS steps could not climb to a level 62 codes up and still leave 16 to average. The LMS
   now takes 80 steps, with the step time-out raised to 16384 cycles.

Calibration one code high
   The search kept the first code past the even split, up to one code high. Two more trials now
   keep whichever neighbour is nearer the even split.

IBIS-AMI model
--------------

AMI_Init's status ignored
   pyibis-ami does not look at AMI_Init's return value, so a model that refused its parameters
   still looked loaded. The project's loader treats a message from the model, or an output
   string without one of its four figures, as a failure.

Clock times across GetWave calls
   pyibis-ami joins the whole clock-times array of every GetWave call and ignores the -1 end
   mark, so after the first call its list holds stale entries. The tests pass a waveform in one
   call.

Expected heights with ISI
   The worst level of a pattern with ISI occurs in only a half or a quarter of the patterns, so
   the 1e-12 point lies in a tail of 2e-12 or 4e-12. The tests' expected heights were 0.5 mV off
   until they took those tails.

Slow convolution in the tests
   A direct convolution of 40,000 by 25,000 samples took over 10 minutes. The tests use an FFT
   convolution.

Logic layout flow
-----------------

Figures in this section come from runs of the stock ORFS flow (flow/run.sh) outside CI, with
slack from OpenSTA on the global-route database with the 5% derate, since no run finished
detailed routing.

Divider operands in one cycle
   The worst setup path at slow ran from h1_index through the level arithmetic and the 12 by 12
   multiply into the h1 divider's dividend, -1.45 ns (utilisation 40%) and -1.49 ns
   (utilisation 50%) after global routing. Arithmetic operator swapping with a hierarchical
   flow gave -19.5 ns at floorplan and was dropped. The operands are now registered in a state
   of their own a clock ahead of the multiply, and the worst path is -0.26 ns at slow, from the
   word FIFO's read address through the PRBS lock logic. That path is open.

Stage reports
   The stock flow's reports after every stage took about 1.5 minutes each on this design. Only
   the final stage writes them now.

Repair after the clock tree
   Timing repair after the tree spent 1,065 s on one path. It is capped at 300 moves, which
   gave the same worst slack.

Pin access twice
   Pin access ran for about 10 minutes in global routing and again in the detailed router. The
   router now reuses the access points of global routing.

Word clock roots
   The roots of six word clocks drove 16 branches each, against the kit Liberty's fanout limit
   of 8. Clock buffers at most 50 um apart keep every root at 8 or fewer.

One slack for both corners
   The flow's metrics hold one worst slack over the slow and fast corners together. The final
   stage also writes the worst setup and hold slack of each corner, which the flow bench reads.

Placement estimates against routing
   Setup slack at slow fell by about 0.9 ns from the placement's wire estimates to the global
   route's parasitics, in each run where both were read.

Stale results
   The flow's make skips a stage whose result exists, even after a setting has changed. The flow
   bench removes earlier results before it runs.

Detailed routing, open
   krivt_byte places as about 40,600 cells and 4,600 flip-flops. The flow takes about 25 minutes
   to reach the router, and the router's first iteration took 42 minutes on two threads and left
   15,409 violations (6,957 after the second). The flow bench does not finish within its 40
   minutes, and its three rows stand in signoff/pending. More router threads or a smaller
   logic are the levers left.

Lane
----

Strobe from idle
   The first lane run started the strobe from idle (DQS_t low, DQS_c high). The channel's
   skin-loss tail kept the differential crossing skewed for tens of nanoseconds, the strobe out
   of dqs_amp was high for 270 ps of its 1250 ps period, the phase generators cut their windows
   short and every word came out zero. The strobe is taken as running during reads, as in
   training, so the bench drivers now sit at the mean level of their pattern for the operating
   point and start toggling from there.

Conversion longer than the window
   In the first lane run the reference edge of a slicer reached its comparator about 695 ps after
   the sampling instant, and the decision came past the retime edge. As a first cut phase_gen
   delayed the window end, retime and decide through a kit delay cell. The slicer core's redesign
   and retime from the opposite strobe edge replace that chain.

Simulation time
   The receiver holds about 2,900 transistors, 1,230 of them in the standard-cell deserializer,
   and a Newton iteration costs about 30 ms of model evaluation. On 64 bits at typical, a
   relative tolerance of 3e-3 with abstol 1e-10, vntol 1e-5 and a 50 ps largest step gave the
   same words after the pipeline fill and supply power within 0.3% of ngspice's defaults, for
   about a quarter less CPU time. KLU failed at the operating point, and Gear integration took
   36% more time. The whole lane bench, with its block runs and the training in Icarus, now
   takes 15 to 17 CPU minutes a corner, over the 15 aimed at.

Slicer core missing from the lane's netlist
   The first sign-off run after the slicer core came in stopped the lane bench at once on an
   unknown subcircuit, because the lane bench's cell list in the configuration did not name
   slicer_core, and signoff's netlist holds only the cells a bench names. The hand runs had used
   every leaf. The lane bench now names the core.

h1 bench past its time-out at fast
   With the back sweep carried past 120 mV below code 0 the h1 bench runs about 175 cycles at
   fast against 162, and in the clean-clone CI run on commit 10c4131, with two more h1 runs on
   the machine beside it, it had not finished within its 20 minutes at fast. The bench now has
   30 minutes; its cycles are counted, not timed.

Fault patch after the trim change
   The planted fault that ties the reference trim delay's side pin quoted the slicer's trim lines
   as its context, and once the signal side's line carried its unit the patch no longer applied,
   so the clean-clone CI run on commit a3b0330 failed on it. The patch now quotes the new lines;
   on a patched copy the trim bench reads a reach of -78.3 mV at typical, and the fault is caught.

Operating point of the lane
   The lane's operating point failed in every stepping method whenever the DQ pattern's mean
   level changed ("trouble with node dq"). The converters' sampling plates float behind open
   switches at the operating point. A 10 Gohm shunt on every node (rshunt, 0.1 nA at 1 V) lets
   source stepping settle them, and with spice3 gmin stepping ahead of it the operating point
   takes about 1,400 iterations.

Word sampling instant
   The lane bench first read the word register half a word period after word_clk's rising edge,
   which is the instant the register loads the next word. The even half loads 625 ps ahead of the
   odd half, so the bench read even bits a word late and counted 31 errors in 144 bits that the
   receiver had not made. The bench now reads the register on word_clk's rising edge, half a word
   period from any load, and its test holds a register that changes at the edge to an error.

Slow corner
   With the first slicer core every bit came out 0 at slow. The conversions decided right (the eye
   at the comparators was 206 mV), but the plus slicer's reference edge came about 470 ps after
   sampling, its output about 95 ps later, and retime 541 ps after sampling, so the retime flops
   never took a 1. The faster core and a retime about 60 ps later brought the slow lane to 26
   errors in 144 bits, and 25 ps more to 12, every one a 1 taken as a 0. Ones are decided by the
   reference edge, 425 to 450 ps after sampling at slow, and the comparator resolves them 95 to
   140 ps later, so they reach the retime flop just inside its setup. More retime delay costs
   tracking, which is 332 ps at slow now, and a faster comparator or trim output is the fix still
   to come. At slow the transistor eye is also 167 mV against the model's 272 mV, because the
   converter is 9.4% nonlinear there and samples rising and falling slews 55 mV apart, neither of
   which the model holds.
   With the redesigned slicer every comparator decided right at slow (0 of 166 conversions
   wrong, eye 270.7 mV), but the lane still took 33 of 144 bits wrong, every one an even bit
   read as 0, and at typical it took 36 wrong, every even bit one shift late. Read node by node
   in a copy of the lane deck, each phase's decision flop held the right bit, and the fault lay
   in the deserializer's even load (see Load enable that raced the count). With the enable flop
   alone the slow lane still read every even bit as 0: decide_o was low for about 200 ps, and the
   load pulse behind the gate and buffer was 122 ps wide and reached only 0.18 V. With decide's
   faster return the lane receives no bit wrong at slow (lane bench, extracted core, commit
   28ccb94) and the phase generator bench gives decide low for 281.6 ps at slow.

Block runs tied to 1.6 Gb/s
   The block characterisation and the lane held the 625 ps unit interval as a constant, with a
   hand-written 1250 ps clock in the slicer run, so a 2 Gb/s lane would have trained on figures
   taken at 1.6 Gb/s. The strobe, line and slicer runs and the lane now take the unit interval
   from the bit rate (``--rate-gbps``), and the model is built and trained at it.

Strobe line at 2 Gb/s, slow, open
   At slow the strobe line passes a 1 GHz strobe up to about code 20 and loses every edge from
   about code 22 up, because its stages take about 280 ps to trip and the high time is 500 ps
   (lane_2g bench at slow, commit 3dd04bb). The lane_2g bench then stops at the strobe-line run
   and prints no figure at slow. The same slow stages set the line's 164.5 ps duty error at
   1.6 Gb/s.
