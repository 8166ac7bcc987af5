Centring between two splits
===========================

1. Design
---------

Centring sets the split to the middle of the lowest passing split at the
lower probe (``edge_low``) and the highest passing split at the upper probe
(``rtl/rx_train.sv``, ``logic-centring-split.rst``). When the two edges add
up to an odd number, the middle lies halfway between two splits and the
edges alone cannot tell which of the two is nearer the eye centre. The
bisection of each edge ends on a failing read of the split just outside the
eye (the neighbour of the edge), and its error count grows with the depth of
that split past the eye edge. Centring keeps the count of the lower
neighbour, compares it with the count of the upper one, and moves the split
away from the deeper edge, that is up when the lower neighbour read more
errors. Equal counts round toward 0 as before. An edge without a failing
neighbour (a pass at split -8 below, or at 8 above) counts as no errors.

The result is held to -8 to 8, so a halfway middle at 8.5 or -8.5 stays at
the limit. The rule costs one 16-bit count and two flags, and no read, so
training time does not change.

Every figure below comes from the logic bench on the model case
``tests/cases/model_fit_tt.json`` at 1.2 V and 27 C unless the model bench
is named. The logic before the change is that of d865c1f.

2. A split near six after the new stage 2 rule
----------------------------------------------

With the stage 2 rule of ``logic-stage2-drift.rst`` merged,
``centring_split_near_six`` set split 5 and both phases sat a split step
early (-4.0 and -7.1 ps against half a split step of 3.1 ps), where the tree
with the earlier stage 2 rule (7cac35b) set split 6. Traces of both trees
(``build/c2/trace-six-old2`` and ``build/c2/trace-six-base``, made with
``tb/trace_loop.py``) show the same loop state through the whole centring
step. Stage 1 reversed at codes 58 and 59, stage 2 froze at base 23 with no
leading segment and d at 24, the probes were codes 20 and 97, and every
probe read saw the same segment codes. The group's lead state, its base and
the split did not differ, and the group did not move after the split was
set.

The trees differed in the outcome of one read of 2,048 bits. The table
below gives the error count of each probe read, for the new rule from
``build/c2/trace-six-new``, because the change acts only after the last read.

=============  =====  ================  ================
Probe code     Split  Earlier rule      New rule
=============  =====  ================  ================
20 (lower)     0      332               332
20 (lower)     5      46                38
20 (lower)     7      0                 0
20 (lower)     6      1                 0
97 (upper)     4      0                 0
97 (upper)     6      1                 1
97 (upper)     5      0                 0
=============  =====  ================  ================

The edges were 7 and 5 with the earlier rule and 6 and 5 with the new one,
whose middle of 5.5 was rounded toward 0. Split 6 at code 20 lies at the
lower edge of the eye, so its read depends on the slicer noise and jitter of
the bench. The new stage 2 rule changed the segment codes while both loops
settled in the lock step (from 7.06 us on), and with them the bench's noise
draws. The model puts the middle of the two phases' eye centres at split 5.8
for this lane, the even phase at 5.55 and the odd at 6.1, so only split 6
holds both phases within half a split step. A fixed rounding picks the
farther of the two splits in about half of the halfway cases.

With the fix the lower neighbour (split 5 at code 20, 38 errors) read more
errors than the upper one (split 6 at code 97, 1 error), so the middle of
5.5 goes up to 6.

3. Figures
----------

The table below gives the logic bench before the change
(``build/c2/base-all``) and after it (``build/c2/final-all``). Errors are the
means of the even and the odd phase in ps. Tracking figures are the worst
sampling error of any DQ in ps, with the mean of each phase.

==================================  ============================  ============================
Case                                Before                        After
==================================  ============================  ============================
centring_split_near_six             split 5, -4.0 / -7.1          split 6, +2.3 / -1.0
centring_twice, first and second    split 4, -3.1 / -6.0          split 5, +3.2 / +0.1
centring_with_duty_error_and_skew   split 8 limited, -2.1 / -4.8  split 8 limited, -2.1 / -4.8
centring_window_at_line_end         split -8, pass                split -8, pass
tracking_ramp_bursty                24.2 (+0.4, +1.6)             30.4 (+7.1, +8.9)
tracking_ramp_stream                36.2 (+8.6, +9.7)             36.2 (+8.6, +9.7)
tracking_ramp_reverse               31.9 (-3.7, -6.9)             31.9 (-3.7, -6.9)
tracking_settled_grid               27.5 (-0.4, +0.4)             27.5 (-0.4, +0.4)
full_training, trained_worst_ps     16.9                          16.9
==================================  ============================  ============================

The lane of ``tracking_ramp_bursty`` (seed 21) gave edges 2 and 1 with 15
and 1 errors at the neighbours, so the split is 2 where rounding toward 0
set 1. At 1.2 V and 27 C and the lock codes the model puts the mean of the
eight DQs at -4.6 ps (even) and -7.3 ps (odd) with split 1, and at +1.6 and
-1.1 ps with split 2, so centring now lands nearer the centre. The ramp
figure rises because both phases move about 7 ps late from 1.2 V and 27 C to
1.14 V and 105 C once the loops have settled (section 6 of
``logic-stage2-drift.rst``), and the split a step early offset that. The
figure is close to that of the stage 2 branch with the earlier centring
(32.9 ps, +7.0 and +8.7 ps). The stream ramp (seed 22) gave
edges 4 and 1 with 2 and 19 errors, so its split stays 2.

The model bench at tt on the schematic fits
(``signoff sim signoff/rx.toml model --corner tt --out
build/signoff/model-tt``) gives a tracking row of 36.3 ps from the stream
ramp, training 77.4 us, the bursty ramp 30.5 ps (+7.1, +8.9), the reverse
ramp 31.8 ps, the settled grid 27.6 ps, the stream dither 7.3 ps and
``trained_worst_ps`` 16.8 ps.

4. Limits
---------

``centring_with_duty_error_and_skew`` still misses on the odd phase. The
lower probe failed at every split up to 8 (4 errors at split 8) and the
upper probe passed at 8, so the middle is 8.5 and the split stays at 8 with
the limit flag. The eye centre lies beyond the reach of the split, and clk_o
samples 2.7 ps before clk_e at these codes, so no split that the logic can
set holds both phases within half a step (section 4 of
``logic-centring-split.rst``).

The rule reads nothing new, so its decision rests on two reads of 2,048 bits
each. Where the middle lies close to halfway the two counts come close as
well, and either split then lies near half a step from the centre.

The table below gives the size of ``rx_train`` synthesised alone with the
hierarchical script of ``logic-size.rst`` (``build/c2/size``).

==============  ===========  ===========
Item            d865c1f      This change
==============  ===========  ===========
Cells           2,354        2,468
Flip-flops      265          283
Cell area       33,467 um2   35,347 um2
==============  ===========  ===========

The logic bench takes the same time as before (144 s against 143 s of
simulation), and the model bench none more.

Model case of the repaired cells
--------------------------------

The model case was regenerated from the fits of commit eb04384, whose clock
buffers carry eight DQs' deserialisers on a branch of their own and whose
stage 2 segment has junction fine loads. On it centring_split_near_six sets
split 6 with the even phase at -1.7 ps and the odd at -3.8 ps, against half a
split step of 3.3 ps, and misses (whole logic bench, run ``build/logic`` of
that commit). The odd phase samples 2.1 ps before the even one at these
codes, so the split must put the even phase between -1.2 and +3.3 ps to hold
both, and split 6 leaves it 0.5 ps short while split 7 would put it at about
+4.9 ps. The case stays a listed miss (signoff/pending, logic_failures).

