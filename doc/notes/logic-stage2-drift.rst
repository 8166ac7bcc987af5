Stage 2 update order and carry gaps in a drift
==============================================

1. Design
---------

Segment d of stage 2 holds the bang-bang dither and stays within one step of
the mean level of a, b and c (``rtl/rx_loop.sv``). A vote in the direction of
the last stage 2 update moves one of a to c while d stays within that step,
and every other vote moves d, or the group where d has reached its limit. In
the group, a leads in the direction of the drift, b follows, and c comes
level with both. A step of a to c that stays inside its own dcdl_q cell goes
ahead while another segment waits for its carry. ``gap_request`` rises after
a carry has waited 20 ns, and once when stage 1 reaches the last code of its
cell in the direction of its last step. STAGE2 bit 18 tells on which side of
the base the leading segments sit, and ``rx/lane.py`` decodes it.

2. Segment d ahead of the drift
-------------------------------

The earlier rule gave each vote to d while d stayed within one step of the
levels of a to c, and moved a to c one at a time, c first downwards, only
when d could go no further. In a drift d therefore led, and the group, which
sets both taps, trailed it. Because PD2 holds the sum of the four segments,
clk_o (the locked end less d) trailed by as much as d led. A copy of the
rule over codes alone with uniform steps (``build/loop/tools/rules2.py``, a
drift of 0.12 step a vote) put clk_e 0.7 and clk_o 1.05 steps late on
average, and clk_o up to 1.94 steps late. On the logic
bench at tt the forward ramp under a stream (1.2 V and 27 C to 1.14 V and
105 C in 10 us) reached 44.4 ps, with a mean of both phases 10 to 13 ps late,
and 17 to 22 ps late where a group carry held a and b for about 1 us.

3. Segment d banded behind the group
------------------------------------

The first fix kept d in a band behind the group, between its upper level
and one step above it after a group step down and the mirror after a step
up, with a flag for the direction of the last group step. It met the forward
ramps at tt (30.4 ps under the stream, 27.7 ps with 25% reads) but gave
36.0 ps on the reverse ramp against 31.1 ps with the earlier rule. Traces
showed that a single reversed vote that d could not take flipped the flag,
and d then sat above the group for most of either ramp. Both taps ran 5 to
8 ps early in both directions. In the forward ramp that hid the late offset
of the model at 1.14 V and 105 C, and in the reverse ramp it added to the
lag of stage 1. The band also settled 0.4 to 0.9 step off the group mean.
The present rule bounds d by the group mean instead, so it settles centred,
and uses the direction of the last update only to choose who takes a vote.

4. Carries in a stream
----------------------

A carry waited 200 ns before the request, and the bench controller leaves
the gap only after its series of up to 16 seamless bursts, so a stage stood
for up to about 445 ns. The request now follows a carry after 20 ns. Stage 1
also asks for a gap once on reaching the end code of its cell, so that a
crossing during the remaining series is carried at once. A flag set by that
gap stops a second request until stage 1 moves.

5. Figures
----------

The table below gives the worst sampling error of any DQ on the logic bench
at tt (``tests/cases/model_fit_tt.json``), in ps, with the mean of each
phase. Every figure comes from the model, not from a schematic. The earlier
logic ran in ``build/loop/base-all`` and ``build/loop/old-tracking_ramp_reverse``,
the banded trial in ``build/loop/r1-*`` and the present logic in
``build/loop/final-all``.

=========================  ==========  ===========  ===========================
Case                       Earlier     Banded d     Present (even, odd mean)
=========================  ==========  ===========  ===========================
tracking_ramp_bursty       37.7        27.7         32.9 (+7.0, +8.7)
tracking_ramp_stream       44.4        30.4         36.2 (+8.7, +9.6)
tracking_ramp_reverse      31.1        36.0         28.0 (+2.3, -1.0)
tracking_settled_grid      29.1        26.4         27.5 (-0.5, +0.3)
stream_dither, p-p         7.2         7.2          7.2
=========================  ==========  ===========  ===========================

The model bench on the schematic fits gives the figures in the next table,
in ps, for the earlier logic (``build/loop/basetree/build/signoff/base-model-tt``,
``-ss`` and ``-ff``) and the present logic (``build/signoff/loop-model-tt``,
``-ss`` and ``-ff``). The earlier bench had no phase figures and no reverse
ramp. The stream ramp sets the row at every corner.

============================  ======  ======  ======  ======  ======  ======
Figure                        tt was  tt      ss was  ss      ff was  ff
============================  ======  ======  ======  ======  ======  ======
tracking row                  44.5    36.1    46.5    39.9    34.4    32.5
worst even over the cases             33.9            39.9            30.9
worst odd over the cases              36.1            38.0            32.5
tracking_ramp_bursty          37.7    32.9    35.9    32.4    29.7    25.2
tracking_ramp_stream          44.5    36.1    46.5    39.9    34.4    32.5
tracking_ramp_reverse                 30.9            34.1            30.9
tracking_settled_grid         29.1    27.5    26.7    34.0    32.0    23.1
stream_dither, p-p            7.2     7.2     31.1    18.5    5.7     5.7
training time (us)            58.3    58.3    57.2    59.4    69.4    69.4
============================  ======  ======  ======  ======  ======  ======

6. Limits
---------

The mean error of both phases still moves about 6 ps late from 1.2 V and
27 C to 1.14 V and 105 C once the loops have settled, which lies outside the
loops. A segment of a to c that crosses a dcdl_q coarse boundary still moves
its tap by the boundary step (8.95 and 15.79 ps against a fine step of
6.05 ps at tt) until the cell is mended. ``trained_worst_ps`` of full training
moved from 16.9 to 21.5 ps at tt, and the settled grid at ss from 26.7 to
34.0 ps, because centring took a split one step higher (+3 for +2 at tt, +1
for 0 at ss). The lock code that centring starts from is one sample of the
stage 1 dither (99 in place of 100 at ss), and the new vote timing picked the
other code of the pair. At ss both phases of the grid sit about 6 ps later
at every point, and the rule itself leaves d centred on a to c there. The
stream dither at ss still misses (18.5 ps with three segment steps).
