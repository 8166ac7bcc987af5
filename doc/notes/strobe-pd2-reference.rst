PD2 single-ended reference
==========================

The first pd2 compared d with a mid-supply reference taken from an rhigh
divider. With d low, only the reference device of the StrongARM pair
conducted, at about 0.15 V of overdrive, and the front end regenerated so
slowly that a d edge arriving 100 ps after the clock edge still decided the
result. The ``pd2`` bench showed this as a rising-edge flip point at the end of
its search range (+100 ps) and a clock-to-q delay near 250 ps.

d is now compared with its own complement from a local inverter, which gives
the pair full-swing overdrive on both sides and removes the divider current.
The flip point moved to +16 ps at the typical corner (d may rise up to 16 ps
after the clock edge and still read high). The inverter shifts the flip point
by about half its own delay, which the stage 2 lock absorbs as a static
offset.
