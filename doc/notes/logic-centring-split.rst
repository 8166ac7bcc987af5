Strobe centring in split steps
==============================

1. Design
---------

Centring (``STEP_CENTRE`` in ``rtl/rx_train.sv``) clears the split and lets
both loops track until stage 1 reverses twice. The two codes of the last
reversal give the lock point in half codes (``lock_sum``). Both loops then
freeze, and stage 1 steps over half a UI plus 8 codes each side of the lock
point, BURSTS words a code, for the longest error-free run. Two probe codes
are placed near the ends of that run so that their sum is twice the lock
point. At the lower probe the lowest split from -8 to 8 that reads no error is
bisected, and at the upper probe the highest, 16 words a split. The split is
set to the middle of the two edges. A middle halfway between two splits
follows the error counts of the edges' failing neighbours
(``logic-centring-halfway.rst``).

A sampling instant is the stage 1 delay plus the delay of the segments, so
with the probes symmetric about the lock point the middle of the two edge
splits puts the tracked instant at the middle of the eye. The split is found
in its own steps, including the dcdl_q boundary steps and the tap clock
buffers, and no ratio of a stage 1 code to a split step is needed.

Every figure below comes from the logic bench on the model case
``tests/cases/model_fit_tt.json`` at 1.2 V and 27 C, unless the model bench is
named, whose fits come from the schematic at tt. The logic before the change
is that of 5005439.

2. Centring a second time
-------------------------

Centring kept the trained split on the taps while it swept and then wrote the
offset it measured from there as the new split. A second centring therefore
found the eye centred and set the split back toward 0. The case
``centring_twice`` (seed 28, every DQ 20 ps late with 5 ps of spread) trains
fully, then runs centring alone. The table below gives the split and the mean
sampling error of each phase after each centring.

==================  =====================  =====================
Centring            Before the change      After the change
==================  =====================  =====================
First, split        3                      4
First, even/odd     -9.4 / -12.1 ps        -3.1 / -6.0 ps
Second, split       1                      4
Second, even/odd    -21.8 / -24.5 ps       -3.1 / -6.0 ps
==================  =====================  =====================

The runs are ``build/logic-old-new-cases`` (the new cases on a copy with the
previous ``rx_train.sv``) and ``build/logic-final2``. The fix clears the split
when centring starts. The settle phase before the sweep already waits for the
carry that the cleared split may need.

3. Split resolution and the edges of the window
-----------------------------------------------

The previous logic took the split as the window centre less the lock code,
one split step for each stage 1 code, although a stage 1 code is 6.7 to
7.25 ps and a split step about 6.2 ps at tt. The lock code was one of the two
codes of the stage 1 dither (3.6 ps either way), and the sweep of half a UI
cut the window once the lock sat off the eye centre.

Sweeping the whole window at two words a code showed a second failure. On the
lane of ``tracking_ramp_bursty`` (seed 21) the run reached code 99, where the
latest DQ samples 282 ps after its eye centre, against a peak-distortion half
eye of 276.5 ps, while the lower end stopped at -268 ps. The window centre
came out a code late, and the split rose from 2 to 3. This is the miss of
``rtl/trials/centring-sweep-group-step.patch`` (up to commit c7e2f35) on the bursty ramp. Two words
give each DQ 32 bits a code, fewer than the 127 of a PRBS7 period, so a rare
pattern that closes the late edge could go unseen. With eight words a code the same
sweep ended at code 97 and gave a split of 2. The runs are a probe of the
trained window on copies of the tree (``build/t21`` with the trial patch,
``build/t21b`` with eight words a code, ``build/n21`` with the present logic).
The fix judges each split at the eye edges on 16 words, two periods of PRBS7
on each DQ, and keeps two words a code for the stage 1 sweep, which now only
places the probes.

The table below gives the centring cases before and after the change.

==================================  ======================  ======================
Case                                Before the change       After the change
==================================  ======================  ======================
centring_with_duty_error_and_skew   split 5, -21.0 / -24.1  split 8, -2.1 / -4.8
centring_split_near_six             split 4, -10.3 / -13.2  split 6, +2.3 / -1.0
centring_window_at_line_end         split -8, pass          split -8, pass
==================================  ======================  ======================

Errors are the mean of the even and the odd phase in ps, against half a split
step of 3.1 ps.

4. Limits
---------

``centring_with_duty_error_and_skew`` still misses, on the odd phase, and no
split that the logic can set meets it. The eye centre lies about 8.3 split
steps after the lock point. At split 8 the model puts the two stage 1 dither
codes at -5.2 and +2.0 ps on the even phase and -7.9 and -0.7 ps on the odd
phase, a mean of -1.6 and -4.3 ps, because clk_o samples 2.7 ps before clk_e
at these codes. Split 9 would take segment a from code 31 to 32 across a
dcdl_q boundary and give +9.4 and +12.7 ps. The case measures -2.1 and
-4.8 ps with the dither of both loops during the reads.

The middle of the two edges is rounded toward 0 when their sum is odd. On the
lane of ``tracking_ramp_stream`` (seed 22) the edges came out at 2 and 1, so
the split is 1 where the previous logic set 2 (probes ``build/p22n`` and
``build/p22o``). With split 1 segments b and d stay at code 16 or above over
the whole ramp (trace in ``build/trace-stream``), clear of the dcdl_q boundary
between codes 16 and 15, and the case gives 29.0 ps
instead of 44.4 ps. The update rule of stage 2 is unchanged, so this figure
rests on that rounding and not on a tracking fix. A halfway middle now
follows the error counts at the edges (``logic-centring-halfway.rst``).

The table below gives the size of ``rx_top`` in the flow's own synthesis,
run as in ``logic-size.rst`` (``build/synth-base`` and ``build/synth-new``).
The hierarchical synthesis of that note puts ``rx_train`` at 2,311 cells
against 1,902.

=====================  ===========  ===========
Item                   5005439      This change
=====================  ===========  ===========
Cells                  17,656       18,039
Flip-flops             2,450        2,474
Cell area              277,633 um2  282,152 um2
=====================  ===========  ===========

Centring now takes 19 us more (full_training 77.4 us against 58.3 us), from
the wider sweep, the tracking before the freeze and 10 probe reads of 16
words. The changes were run at tt only, on the logic bench and the model
bench (``build/signoff/model-tt-final``, training 77.4 us, tracking 37.3 ps from the
bursty ramp, stream ramp 29.0 ps). The logic bench takes 35 s more of
simulation (140 s against 105 s, ``build/logic-final3`` and
``build/logic-base``), 19 s of it in the two new cases, and the logic part of
the model bench 8 s more a corner.
