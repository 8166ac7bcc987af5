Segment settle check at ff_hot_low
==================================

1. Failure
----------

At the crossed corner ff_hot_low (ff devices, 1.14 V, 105 C, bcs) the dcdl
bench stops on its own settle check: the last code of segment a's deck
(63) is 1.29 ps longer on its repeat pulse than on the pulse that measured
it, against the bench's 1 ps (``make crossed CROSSED_BENCH=dcdl`` on
3606c0a, run ``build/crossed-q3/dcdl-ff_hot_low``). The decks of b, c and d
settle within 0.28 ps there, and every deck within 0.58 ps at tt, ss and ff
in the CI run of 50c39fa.
All figures are from the schematic with estimated wire loads.

2. Cause
--------

Segment a's deck runs the ends and middle of each coarse code, so code 63
follows code 56 and seven fine bits switch on at once. Short decks of
segment a at ff_hot_low, with the bench's probe timing and the other
segments at code 8 (``build/settle-ffhl``), gave these own delays at code
63:

=====================  ======================  ===========
Codes of the deck      First pulse at 63 (ps)  Repeat (ps)
=====================  ======================  ===========
56, 63                 560.90                  562.19
48, 56, 63             560.90                  562.19
62, 63                 562.23                  562.20
60, 61, 62, 63         562.22                  562.19
=====================  ======================  ===========

So the first edge after a jump of seven codes comes about 0.19 ps a bit
short, and one step at a time settles within 0.03 ps. Junctions switched on
together take more than one strobe period to follow the loaded node at this
corner. The loop of stage 2 moves one code at a time, so in tracking a
segment sees the settled delay.

3. Fix
------

Not made. A spare pulse after each jump of more than one code would let the
bench read the settled delay at every corner, but it adds pulses to a bench
that is already over the plan's CPU budget (signoff/pending, ci_cpu). The
corner stays listed in signoff/pending (crossed_segment_ff_hot_low).
