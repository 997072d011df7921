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
