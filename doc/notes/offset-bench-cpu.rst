Offset bench CPU time
=====================

The offset bench (``benches/offset.sp``) costs the number of Newton
iterations times the devices evaluated in each. Its deck holds about 225 PSP
devices (the sampler with both slicers, the 64 tap switches of the ladder, two
clkbuf copies and three deserialiser flip-flops) and about 70 rhigh and rppd
resistors, and device evaluation took 89 % of the analysis time. One run is
one transient of 42 clock cycles at 800 MHz with one decision a cycle for
each slicer, so the CPU goes into the time points of those cycles and into
the number of cycles that the search needs.

The bench now takes 81 % of the iterations that it took before, with its 30
samples, its rows, its successive approximation, its bisections, its time
step and its loads unchanged. Every residual stays within 0.15 mV of the old
bench and every trim range within 0.46 mV. The larger cuts that were measured
(a 30 ps step ceiling, shorter brackets) moved a calibrated code or trim
ranges by up to 2.3 mV (sections 4 and 5).

1. Cost before and after
------------------------

A 20 ps step ceiling bounds most time points (1,756 of the 3,927 of the
nominal tt run). Every corner of a pulse source is a breakpoint, after which
ngspice cuts the step to a tenth and takes about four short steps to recover.
The clock and pad select sources set breakpoints at eight instants a cycle,
and every stop of the transient on time sets one more. The table below gives
the ngspice statistics (``rusage``) of the nominal tt run for each phase of
the search, before (commit ea9b0fd) and after (commit 9a03a68), counted in
cycles of the even slicer.

=============================  ======  ======  ======  ==========  ==========
Phase                          Cycles  Points  Points  Iterations  Iterations
                                       before  after   before      after
=============================  ======  ======  ======  ==========  ==========
Operating point, first cycle   1       137     121     444         386
Trim approximation, cal_en     7       692     566     2,432       1,977
Bisection, calibrated code     8       736     592     2,557       2,062
Bisection, code 0              8       744     600     2,579       2,081
Bisections, codes -32 and +31  18      1,618   1,303   5,734       4,665
Whole run                      42      3,927   3,182   13,746      11,171
=============================  ======  ======  ======  ==========  ==========

The 30 mismatch samples of section 3 took 13,701 to 13,960 iterations before
and 11,054 to 11,287 after, 80 % to 82 % of their own count. The CPU time of a
run scattered by up to 30 % with the load of the other work on the machine.
Sample 1, run alone and alternating the two benches, took 23.8, 28.4 and
26.9 CPU s before and 24.7, 26.5, 23.9 and 20.9 CPU s after (user and system
time of ngspice, kit models included), so the iteration count is the measure
here. About 2.4 s of a run lie outside the transient (netlist, kit models,
control section), and 81 % of the iterations makes about 83 % of the CPU. The
45 CPU s a sample of the sign-off machine become about 37 s, above the 30 s
of the plan.

2. Changes
----------

The table below lists the changes in the order in which they were applied,
with the iterations that each saved in the nominal tt run. None of them
changes a source waveform, a load, the step ceiling or a bracket.

==================================  =============================================  ================
Change                              Reason                                         Iterations saved
==================================  =============================================  ================
Pad select as an expression         Same 120 ps trapezoid without breakpoints.     11 %
                                    Its edges lie between the sampling edges.
abstol 1e-9, vntol 1e-5             No figure moved by more than 2 uV.             5 %
Reads stop on a node that follows   No breakpoint at each read, so no restart of   4 %
time (``clock_ns``)                 the step at about 2 ps.
==================================  =============================================  ================

Code changes still stop on time, so that a new code lands exactly 375 ps into
the reset of its slicer (offset-trim-code-timing.rst).

3. Figures before and after
---------------------------

The nominal runs gave the following worst residuals and trim ranges in mV
(schematic, ``signoff sim`` of bench offset, run folders
``build/signoff/base_CORNER`` at ea9b0fd and ``build/signoff/g20g_CORNER`` at
9a03a68). The reference columns are the old bench with a 5 ps ceiling, reltol
1e-4 and trtol 7 (about 12,400 time points and 38,000 iterations a run).

======  ========  ========  =========  ========  ========  =========
Corner  Residual  Residual  Residual,  Range     Range     Range,
        before    after     reference  before    after     reference
======  ========  ========  =========  ========  ========  =========
tt      0.547     0.570     0.576      92.36     92.36     91.87
ss      0.635     0.629     0.637      73.24     73.24     73.24
ff      3.224     3.226     2.983      87.20     87.19     85.89
======  ========  ========  =========  ========  ========  =========

The 30 mismatch samples at tt were run before and after, one ngspice at a
time, each from ``signoff``'s own deck for that sample (the header of
``signoff sim ... --samples 2``, run folder ``build/signoff/base_mc2``, with
the seed set), in run folders ``build/exp/base/sN`` and ``build/exp/G20g/sN``.
Every sample kept both calibrated codes. The table gives the residual of each
slicer and the trim range in mV (schematic).

======  ========  ========  ========  ========  ========  ========
Sample  Even      Even      Odd       Odd       Range     Range
        before    after     before    after     before    after
======  ========  ========  ========  ========  ========  ========
1       0.299     0.319     0.583     0.608     91.94     91.94
2       -1.967    -1.962    -1.490    -1.485    91.95     91.95
3       0.240     0.261     -2.745    -2.736    91.89     91.89
4       -1.974    -1.969    -1.496    -1.476    90.92     90.92
5       -1.302    -1.298    0.498     0.518     92.37     91.92
6       0.274     0.295     0.558     0.584     95.94     95.94
7       0.268     0.289     0.563     0.589     91.89     91.89
8       -1.528    -1.526    -1.455    -1.446    94.50     94.50
9       -3.697    -3.692    -1.248    -1.243    96.02     96.01
10      0.265     0.286     0.545     0.569     91.94     91.94
11      0.283     0.304     0.577     0.603     92.03     92.03
12      0.284     0.304     0.577     0.601     94.57     94.57
13      0.229     0.246     -1.887    -1.881    89.47     89.47
14      -1.942    -1.938    0.531     0.549     95.55     95.57
15      -1.324    -1.319    -2.755    -2.746    92.41     92.41
16      -2.834    -2.827    -2.726    -2.718    91.42     91.41
17      -1.946    -1.939    -1.464    -1.459    92.90     92.90
18      0.301     0.311     0.599     0.611     88.94     88.94
19      0.290     0.303     -1.837    -1.832    91.84     91.84
20      -2.481    -2.474    -1.452    -1.600    91.51     91.51
21      -1.962    -1.957    -1.490    -1.485    94.44     94.44
22      -2.830    -2.822    0.544     0.569     92.47     92.02
23      -1.986    -1.981    0.524     0.545     92.03     92.04
24      -1.511    -1.508    -1.605    -1.599    91.82     91.81
25      -1.938    -1.932    -2.451    -2.445    92.41     92.41
26      -2.225    -2.219    0.627     0.655     90.93     90.93
27      0.280     0.299     -1.870    -1.864    92.50     92.50
28      -2.284    -2.278    -1.876    -1.867    89.46     89.49
29      0.265     0.276     0.547     0.561     91.91     91.91
30      0.285     0.301     -1.841    -1.836    92.41     92.41
======  ========  ========  ========  ========  ========  ========

The largest change of a residual is 0.15 mV (sample 20, odd slicer) and of a
trim range 0.46 mV (samples 5 and 22). The worst residual of the 30 samples,
which row offset_residual judges, is sample 9 with 3.70 mV before and
3.69 mV after. The residuals of most samples come out 0.005 mV to 0.025 mV
higher.

4. Sensitivity of the figures
-----------------------------

The calibrated codes are the figures most exposed to the time step, because a
last approximation step that falls near the trip point decides between two
codes a trim step apart, and a code moves the residual by a whole trim step.
A 30 ps ceiling, alone or with the other changes, turned the even code of
sample 18 from 0 to -1 (residual 2.77 mV instead of 0.60 mV), while every run
at 20 ps and the reference run keep code 0. A residual moves by a bisection
cell when one of its last decisions falls within about 0.3 mV of the trip
point, as in sample 4 with the 30 ps ceiling (0.55 mV, with vref still
settling after cal_en fell).

The trip point at an extreme code depends on the decisions that led to it.
With the extremes bisected from the code 0 trip point to 128 mV beyond it, in
eight decisions on the same 0.5 mV grid, the trim range of 7 of the 30
samples moved by 0.6 mV to 2.3 mV at an unchanged time step, so the extremes
keep their bracket. The time step moves the extremes as well. At ff the old
bench reads 87.20 mV, the reference run 85.89 mV and a 40 ps ceiling
84.89 mV, and in sample 9 the old bench reads 96.02 mV against 94.54 mV in the
reference run. A trim range can therefore be compared between two benches
only when they take the same decisions at the same time step, as the present
change does.

5. Settings measured and not taken
----------------------------------

The following settings were measured on the nominal tt run, and at other
corners and samples where noted, against the old bench (13,746 iterations at
tt), and were not taken. Each run folder under ``build/exp`` holds its deck
(``run.sp``), made from the bench of ea9b0fd with the settings named. Where
the setting says "with section 2", it was measured on top of the changes of
section 2.

=========================================  ==========  =================  ============================================
Setting                                    Run folder  Iterations at tt   Result
=========================================  ==========  =================  ============================================
30 ps ceiling, 128 mV extremes, pad        final       9,614              Sample 18 even code 0 to -1, sample 4
select expression, abstol and vntol                                       residual 0.55 mV off, trim range of 10 of
                                                                          30 samples 0.5 mV to 1.8 mV off
30 ps ceiling alone                        t30only     11,312 (sample     Sample 18 even code 0 to -1
                                                       18)
Extremes from the code 0 trip point to     G20f        10,583             Trim range of 7 of 30 samples 0.6 mV to
128 mV beyond it, with section 2                                          2.3 mV off
Extremes centred 96 mV out, eight          new         two cycles fewer   First decision after the code change next
decisions, 30 ps ceiling                                                  to the trip point, 2 mV off (sample 9)
40 ps ceiling                              tmax40      10,236             Trim range at ff 2.3 mV low (84.89 mV)
60 ps ceiling                              t60         9,099              Both codes -1, code 0 trip points 0.5 mV
                                                                          lower
80 ps ceiling, trtol 7                     t80tr7      14,163             Both codes -1, residual 3.87 mV
40 ps ceiling, trtol 7                     t40tr7      13,476             Trim range 1.0 mV high
Clock sources as expressions, with         G20fc       9,284              ss odd residual 0.64 mV off, ff range
section 2 and the 128 mV extremes                                         0.83 mV low, sample 4 range 0.96 mV high
All stops on clock_ns, 30 ps ceiling,      fstop       8,638              ss odd code 0 to -1, residual 3.22 mV
128 mV extremes
KLU, 30 ps ceiling                         T30ok       unchanged          Factor time unchanged (1,308 equations)
Calibrated code +/-16 mV, code 0           new1, V2    two cycles fewer   Residual 0.7 mV off at ff, code 0 offsets
+/-32 mV                                                                  1.4 mV and 1.9 mV off at ss
=========================================  ==========  =================  ============================================

A first bracket of +/-16 mV at the calibrated code fails because vref steps
down by 3 mV to 4 mV when cal_en falls and recovers over several cycles, so
the first decisions there are taken while it settles. Bisections in pad minus
vref, with each level set from the offset that the previous one gave, ended
up to 0.76 mV wide at tt and with contradicting decisions at ss, so the
bisections stay in drive level with the offset measured at each decision.

About 63 of the 225 PSP devices never switch in the bench (the ladder's tap
switches) and cost as much as the others, because the kit's PSP model is
evaluated at every iteration and ngspice never bypasses an OSDI device. They
belong to the vref_ladder cell, which sign-off substitutes into the deck, and
they stay. The third deserialiser flip-flop on q_odd never clocks in the bench
and costs about 5 % of the device time, but it is the deserialiser's load and
stays as well.
