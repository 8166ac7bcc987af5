Slicer resolve time at the slow corner
======================================

The one-run offset bench first read each decision 0.7 ns after the source
clock edge. At ss it read stale outputs, and one bisection of the odd slicer
at code 0 ended 31 mV above the trip point that the same code gave a few
cycles earlier. At ss the clock buffer delays the slicer edge by 140 ps, and
the slicer's outputs split by 0.5 V only 450 ps to 500 ps after its clock
edge with 30 mV to 56 mV at the preamplifier output, and 540 ps to 725 ps
after it with a few mV. The clock is high for 645 ps at the slicer, so small
inputs resolve at the end of the high phase or during the falling edge
(schematic, ss, 1.14 V, 105 C, traced run of the offset bench). The
integrating nodes carry about 125 fF each, mostly the fixed 55 fF and half of
the trim units, and that capacitance sets most of the time.

The bench now reads a decision 150 ps after its slicer has gone into reset,
when the SR latch holds it. The slicer itself is unchanged. The lane captures
each decision a whole clock period after its edge, so the late split costs no
bit there, but the margin between the split and the reset at ss is small and
is not yet covered by any row.
