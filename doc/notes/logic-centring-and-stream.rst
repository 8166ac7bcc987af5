Strobe centring and the stream ramp on the placed strobe path
=============================================================

1. Design
---------

Strobe centring (``STEP_CENTRE`` in ``rtl/rx_train.sv``) freezes both loops
and steps stage 1 from ``half_ui`` codes below the lock code to ``half_ui``
codes above it, with ``half_ui`` half of ``ui_codes``. The middle of the
longest error-free run, less the lock code, is taken as the split in
dcdl_q codes (limit 8), and stage 1 returns to the lock code. ``ui_codes``
comes from the stage 1 search, which reads PD1 at one code a coarse cell,
so it is a whole number of coarse cells (80 or 96 codes at tt).

In tracking, segment d takes the stage 2 votes while it stays within one
step of a to c, and a to c follow it one at a time (``rtl/rx_loop.sv``).
While any of a to c waits for a coarse change, the whole group is held.

Two logic-bench cases miss at tt on the model case of 866d640. Its fit values
are those of 3a453f4 (only ``cpu_s`` differs), and the bench plant now
takes ``Plant.tap_instants`` and ``Plant.segment_delays``. Every figure
below comes from the logic bench on the model, not from the schematic, at tt
unless ss is named. The runs are on the tree of 866d640 unless a trial is
named, and each gives its run folder.

2. Centring with duty error and skew
------------------------------------

The table below gives the centring figures of that case on the present
case file and on the case file of f11dd6f, on which the case passed.

==========================  ====================  ====================
Figure                      Present case file     Case file of f11dd6f
==========================  ====================  ====================
Run                         build/h6-centre       build/h6-centre-f11
N1, PD1 edge                2, rising             3, falling
Lock code                   58 (dither to 59)     148 (dither to 149)
ui_codes, sweep             80, codes 18 to 98    96, codes 100 to 196
Error at the lock (ps)      -53.0                 -16.9
Split                       +5                    +3
Mean error after (ps)       -22.6                 -3.0
==========================  ====================  ====================

The error at the lock is the mean of both phases over the lock dither,
against the eye centre of the DQs, which are all 40 ps late. On the present
file training locks at N1 = 2 on a rising PD1 edge, 13 ps early of the
unskewed eye centre, so the centre lies 53 ps above the lock (7.3 stage 1
codes of 7.25 ps). On the file of f11dd6f the lock sat on a falling edge,
which the 24 ps duty error delays, 23 ps late of the unskewed centre, and
the skew left 17 ps to centre.

The model eye is 553 ps wide (peak distortion at Vref code 26). In the sweep
the reads were error-free from code 28 (about -278 ps) to code 98 (+223 ps),
the last code of the sweep, and the eye's upper edge lies beyond code 103.
A sweep of 40 codes (290 ps) each side cuts the window at its end, so its
middle (63) is 3 codes below the eye centre and the split comes out at +5
instead of the limit of +8. A window cut at a sweep end is not flagged,
because ``window_at_end`` looks only at codes 0 and 511.

The split also moves the sampling instants less than stage 1 does. The
split of +5 moved both instants by 31.0 ps, 6.2 ps a split step (dcdl_q
fine step 6.05 ps and 0.3 ps of tap clock buffer a fine code), against
7.25 ps a stage 1 code. The 3 codes lost to the cut window cost 18.6 ps, and
a whole window would have left about -3.4 ps at the split limit.

With ``ui_codes`` of 96 on the file of f11dd6f the sweep reached 48 codes
each side, the whole eye lay inside it, and the case passed. PD1 and the
stage 1 search do not depend on the bench formula of the sampling instants,
so the formula of 866d640~1 locks at the same N1 and code on the present
file, with the same sweep, and gives -20.2 ps (``build/logic``).

3. Tracking ramp under a read stream
------------------------------------

The worst sample (44.4 ps, ``build/h6-stream``) comes at 68.48 us, at
1.141 V and 104.1 C, on clk_o of the latest DQ. Training set the split to +2,
so b and d run 4 codes below a and c, and near the end of the ramp b and d
cross the dcdl_q coarse boundary between codes 16 and 15. The table below
gives the segment codes there and the model's instants at those conditions
against the codes that the same base and split give once the group has
caught up.

===================  ===============  ==========  ==========
Codes                a, b, c, d       clk_e (ps)  clk_o (ps)
===================  ===============  ==========  ==========
At the worst sample  20, 16, 19, 14   +7.3        +12.9
Caught up            19, 15, 19, 15   0           0
===================  ===============  ==========  ==========

Segment c stepped to 19 at 67.73 us. b stepped from 16 to 15 at 68.22 us,
which needs a coarse change, and the carry gap came at 68.66 us. a, next in
turn, was held with the group and moved only at 68.75 us. For about 1 us a
and b stood one step high. a's step costs 7.3 ps on both taps, and b's step
is the dcdl_q boundary step (9.2 ps placed, less 3.6 ps of drive on c). The
seeded DQ skews spread the DQs 29.3 ps, and once the group had caught up the
worst sample at 1.14 V and 105 C was 27.0 ps.

The same case file through the bench formula of 866d640~1
(``build/h6-stream-old``) gives 35.1 ps. That formula trains a split of 0,
the four segments end the ramp at code 18 inside one cell, and no segment
crosses a boundary. In the model at 1.2 V and 27 C with no split, the placed
delays and tap clock buffers put clk_e and clk_o within 1 ps of each other
at the lock and the stage 2 base 1.1 codes lower, where the old formula put
clk_o 10 ps after clk_e. Centring then takes a split of +2 instead of 0.
The fit values are the same in both runs, so the move from 35.1 to 44.4 ps
comes from the placed strobe path and the boundary crossing that it brings
into the ramp.

At ss the case on the fit of ``build/final-model-ss/spec/model/ss`` (Vddq
0.57 V) gives 46.5 ps (``build/h6-stream-ss57``), the model bench's figure.
The worst sample comes early in the ramp (58.45 us, 1.195 V, 34 C). Training
set a split of +1, and the group stood at base 14 with a and b one level
above it (a at code 16, the first code of cell 1) while d's level ran one
below the base. Against the caught-up codes (15, 13, 15, 14) the codes
16, 14, 15, 12 put clk_e 9.3 ps and clk_o 17.3 ps late. No carry is involved, and the
group waits only for d to reach its limit under a fresh unanimous vote.
Such votes came 11 times in the 0.88 us before b stepped.

4. Proposed fixes
-----------------

The changes below are in the logic and were run as trials on copies of
``rtl/`` in the run folders named. Product files are unchanged. The table
below gives the figures of each trial against the present logic.

==========================  ==================  ==================  ==================
Case                        Present logic       Wider sweep         Group step rule
==========================  ==================  ==================  ==================
centring, tt, mean (ps)     -22.6               -5.0                not run
stream ramp, tt (ps)        44.4                not run             39.4
stream ramp, ss (ps)        46.5                not run             46.5
==========================  ==================  ==================  ==================

The runs are ``build/h6-centre``, ``build/h6-centre-trial``,
``build/h6-stream``, ``build/h6-stream-trial2``, ``build/h6-stream-ss57``
and ``build/h6-stream-ss57-trial2``.

- Wider sweep. Centring must see the whole eye for every split that it can
  set, so stage 1 steps from ``half_ui + 8`` codes below the lock code to
  ``half_ui + 8`` above it, clamped to the line. On the present file the
  sweep runs from code 10 to 106 and the split is +8, and the mean error of
  -5.0 ps is within the fine step of 7.2 ps. This adds 16 sweep points, about
  5 us of training.
- Group step rule. A segment of a to c may step within its own cell while
  another one of the group waits for its carry, and the segment that waits
  still holds its own step. At tt a then follows at 68.30 us instead of
  68.75 us.

With both changes together the stream ramp at tt also gives 39.4 ps, with
the same split of +2 (``build/h6-stream-trial4``). With the wider sweep alone
centring_window_at_line_end still passes (``build/h6-lineend-trial``).

The group step rule meets the stream ramp at tt with only 0.6 ps of margin,
and it does not move the ss figure, where no carry holds the group. A rule
that let d move only inside the levels of a to c (tried on top of it,
``build/h6-stream-ss57-trial3``) gave 47.2 ps at ss, because a then crossed
the boundary between codes 15 and 16 and back. The lag of a to c behind d
therefore stays the open part of both stream misses. A dcdl_q whose placed
boundary step is no larger than a fine step would cut b's step at tt from
9.2 ps to about 6 ps. The split could also be scaled by the ratio of a stage 1 code
to a split step (7.25 against 6.2 ps at tt), which the logic does not know
today.

5. Both changes on the full benches
-----------------------------------

Both changes were run in ``rtl/`` on the tree of 0b37ab5, with
``window_at_end`` also set when the window reaches the first or last code of
the sweep, which is the line end only when the sweep is clamped there. The
full logic bench, the model bench, lint and ``make logic-smoke`` ran on that
logic. Lint is clean and the smoke test passes. The runs of one change alone
and the PRBS fault ran on copies of the same tree. The fault fails its case
as it must (``PRBS_ERRORS 8, injected 36``, ``build/h7-fault/out``). The
product files keep the present logic because of the miss below, and the
change was kept as ``rtl/trials/centring-sweep-group-step.patch`` up to commit
c7e2f35.

The full logic bench (``build/h7-logic``) gives 13 passes out of 14 cases
and no unknown outputs. Centring gives -5.0 ps and the stream ramp 39.4 ps,
as in the trials, and full training and the line-end case pass with the new
flag. ``tracking_ramp_bursty`` now misses at 42.1 ps against 40 ps. On the
model bench at tt (``build/h7-model-tt``, fits from the schematic) the same
case sets the tracking row, which misses at 42.1 ps. The stream ramp gives
39.4 ps, the settled grid 29.1 ps and training takes 63.6 us.

The table below gives the bursty ramp on the logic bench with each change
alone and with both.

=====================  ==========  ===================================
Logic                  Worst (ps)  Run
=====================  ==========  ===================================
Present                37.7        ``build/h7-bursty-base/out``
Wider sweep            44.2        ``build/h7-bursty-sweep/out``
Group step rule        37.7        ``build/h7-bursty-group/out``
Both                   42.1        ``build/h7-logic``
=====================  ==========  ===================================

The wider sweep alone causes the miss. In the traces
(``build/h7-bursty-base/trace`` and ``build/h7-bursty-sweep/trace``) the
split rises from +2 to +3, and at the end of training (1.2 V, 27 C) the DQs
sample from -2.9 to +16.4 ps on the present logic and from +3.3 to +22.6 ps
with the wider sweep. Both worst samples come at the end of the ramp
(1.14 V, 105 C) with every DQ late, from +17.6 to +37.7 ps and from +24.1 to
+44.2 ps. The extra split step therefore adds its 6.2 ps to the drift of
the ramp. Why the whole window puts the split one step later on this lane
was not traced.

6. Limits
---------

The trials were run one case at a time. Only the cases named above were
run on them, and lint was not run on the trial copies. The changes were not
run at ss or ff. The stream_dither miss at ss
(31.1 ps with three segment steps in ``build/final-model-ss``) and the ff
corner were not traced.

Centring was changed afterwards to measure the split in its own steps at both
edges of the eye, and ``logic-centring-split.rst`` gives its figures.
