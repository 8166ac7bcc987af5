Lane CPU time
=============

1. Cost of a transistor run
---------------------------

The lane's transistor run costs the number of Newton iterations times the
devices evaluated in each. The lane holds about 2,040 PSP devices after the
hand-written gate (155) and deserialiser (258), and the kit's PSP model costs
15 to 18 us of CPU for each device and iteration, whether or not the device
switches. Device evaluation took 84 to 89 % of the runs below, the matrix
factor and solve most of the rest.

The first lane (about 2,170 devices) took 45 s of CPU for each simulated
nanosecond. Starting from ``uic`` instead of an operating point, a 20 ps step
ceiling and hand-written flip-flops in the deserialiser brought it to
8.5 CPU s a bit at the typical corner.

2. Truncation check with XSPICE devices
---------------------------------------

The lane deck asked for ``trtol=40``, but ngspice cuts trtol to 1 in any deck
that holds XSPICE devices (here the bridges into rx_deser2) unless ``set
xtrtol`` is given, and prints "Reducing trtol to 1" in the log. The lane then
took 1.6 times the iterations of trtol 7 and rejected 19 % of its time points.
The lane now sets ``xtrtol=7`` and fails unless the log confirms the override.
The block runs of the training hold no XSPICE devices and keep trtol 40.

3. Solver settings measured
---------------------------

Every setting was run on the same short lane deck (one 32-bit burst, 39.4 ns,
old gate netlist, fixed tt codes) and compared against a reference run with
trtol 1, reltol 1e-3 and a 5 ps ceiling. Unless the table says otherwise, a
run used trap, reltol 5e-3 and a 20 ps ceiling. The table below gives the
ngspice statistics (``rusage``) and the shift of the strobe path's rising
edges at dqs_edge and at the last stage 2 tap, against that reference. CPU
figures carry about 10 % of scatter from the load on the machine. All runs
were error-free.

=======================================  ======  ========  ==========  =========  =====  ============  =========
Settings                                 Points  Rejected  Iterations  Per point  CPU s  dqs_edge, ps  tap_d, ps
=======================================  ======  ========  ==========  =========  =====  ============  =========
trtol cut to 1 by ngspice (old lane)      3,954       737      13,322       4.14    449          +3.4       +6.4
xtrtol 7                                  2,272         9       8,267       3.65    295          +5.5      +10.5
xtrtol 7, KLU                             2,272         9       8,267       3.65    240          +5.5      +10.5
xtrtol 3, KLU                             2,500        97       8,877       3.69    264          +4.8       +9.2
xtrtol 7, KLU, abstol 1e-10, vntol 1e-4   2,272         9       7,990       3.53    247          +5.5      +10.5
xtrtol 7, KLU, abstol 1e-9, vntol 1e-3    2,272         9       7,683       3.40    213          +5.5      +10.5
xtrtol 7, gear, maxord 2, KLU             2,414        60       8,829       3.75    273         +13.5      +30.3
xtrtol 7, 40 ps ceiling                   1,352        25       5,953       4.49    185         +13.3      +32.9
xtrtol 7, 100 ps ceiling                  1,050        55       5,386       5.41    173         +33.1      +66.5
trtol 7, no bridges and no rx_deser2      2,272         9       8,258       3.65    285          +5.5      +10.5
=======================================  ======  ========  ==========  =========  =====  ============  =========

The step ceiling sets the timing error of the strobe path, because every
inverter edge of the delay lines gets only one or two time points. A 40 ps
ceiling moved tap_d by 33 ps and flipped PD2's decision, and 100 ps moved
both sampling instants by about 30 ps. The ceiling stays at 20 ps, the same
as in the training runs, so the lane sees the strobe path as its training
did. Against the old lane setting (trtol cut to 1), xtrtol 7 moves dqs_edge
by 2.1 ps and the sampling instants by 2.0 ps (even) and 3.2 ps (odd).

KLU changes no time point and saves about a fifth of the CPU. In the training
it moved no stage 1 delay by more than 1 fs. The looser abstol and vntol save
3 % of the iterations with no edge moving by more than 0.1 ps. The bridges
and the co-simulated rx_deser2 add no time points.

The lane ran trap with xtrtol 7, reltol 5e-3, abstol 1e-10, vntol 1e-4, KLU
and a 20 ps ceiling until the changes of section 7. The training runs add
KLU to their trap, trtol 40, reltol 5e-3 and 20 ps ceiling.

4. Reference start
------------------

With ``uic`` the reference started from zero and settled through the tap
switch and the 1 pF decoupling with a time constant of about 2.2 ns, so it
was 41 to 44 mV short of its 180 mV at the first preamble, 5 ns in. An
``.ic`` on vref alone did not hold, because the kit's MIM capacitor sits
behind a 55 mohm resistor and its inner node started at zero. Both nodes now
start at the tap voltage from the reference run, and the lane prints the
shortfall at the first preamble (vref_shortfall_mv).

5. Training runs
----------------

The searches now run one deck at a time, start from guesses taken at the
typical corner, and stop each stage 1 run once its last PD1 clock edge can
have passed. The table below compares the training of the full lane run at
tt before (two decks at a time, old gate) with a training run of the current
netlist (``lanecal`` bench, one deck at a time). Both found N1 of 2, a
1,143 ps lock delay, dcdl_q code 8 and trims of +1.

=========  ==================================  ===============================================  =====
Phase      Before                              Now                                              CPU s
=========  ==================================  ===============================================  =====
reference  one operating point                 one operating point                                0.8
trims      8 runs, bisection                   2 runs, steps out from zero, then bisection        8.4
stage 1    14 runs of 14.5 to 18 ns            5 runs of 10.2 to 10.6 ns                        119.5
stage 2    8 runs of 11.25 ns                  3 runs of 8.75 ns                                 51.3
total      859 CPU s, two decks at a time                                                       180.1
=========  ==================================  ===============================================  =====

Stage 1 aims the PD1 clock 0.3 UI ahead of the lock crossing, which is the
slicer's sampling delay at tt, reaches it by a secant from code 0 with a
guessed slope of 7 ps a code, brackets PD1's transition with steps that
double from 0.05 UI, and bisects. Stage 2 extrapolates from code 0 with a
guessed 28 ps a code and interpolates once a code reaches the period. The
first stage 1 run at the current netlist stopped before its last clock edge,
because the stop time left out the 0.43 ns flight of driver and channel, so
every run was repeated once. The margin now covers the flight. The repeated
runs, 1.6 ns longer, gave the same delays to 1 fs. Averaging strobe edges 2
to 4 instead of 2 to 6 moves a stage 1 delay by 0.2 ps or less, and the
stage 2 delay is the same on every edge to 0.1 ps, so the shorter runs move
no lock point.

The same searches trained the lane at ff in 9 stage 1 and 5 stage 2 runs
(384 CPU s, against 1,021 s in the last sign-off run) and at ss in 8 and 4
runs (303 CPU s). With the current dcdl_q, stage 2 now finds a lock point at
ss (code 9, 1,259 ps).

6. Full lane at tt
------------------

The whole lane bench was run once at tt after these changes (``signoff sim``
of the lane bench at 1.6 Gb/s, schematic, hand-written gate and the
deserialiser of that day, run folder ``build/signoff/lane-work``). The table
below compares it with the same bench run before them
(``build/signoff/rx.sim.lane``), which still had the standard-cell gate.

====================================  ===================  =================
Figure                                Before               After
====================================  ===================  =================
errors, bits, words                   0, 272, 17           0, 272, 17
transistor run, CPU s a bit           8.46                 4.44
transistor run, CPU s                 2,302                1,207
time points accepted, rejected        17,742, not printed  12,190, 13
Newton iterations, a time point       not printed          47,422, 3.89
training runs, CPU s                  859                  207
energy, pJ/bit (DQ, strobe)           3.49 (1.08, 2.41)    3.39 (1.08, 2.32)
eye width, preamp and pad, ps         571, 583             571, 584
even and odd sampling instant, ps     +24.2, +8.5          +24.6, +11.2
slicer delay from training, ps        181                  179
vref short at the first preamble, mV  not printed          1.7
codes: N1, dcdl, dcdl_q, tap, trims   2, 55, 8, 26, +1     2, 63, 8, 26, +1
====================================  ===================  =================

The bench took 25 minutes of wall time on one core. The transistor run meets
the budget of 5 CPU s a bit but not the aim of 2, and the bench as a whole
(1,414 CPU s) fits its 25 minutes. About 600 of the lane's devices never
switch at the typical codes: the 28 dcdl coarse cells beyond the turn (504),
the 63 open switches of the reference ladder and PD1's idle odd slicer (49).
They cost the same for each iteration as the devices that do switch, and they
are the next step toward the aim.

The same bench was then run at ff and ss (run folders
``build/signoff/lane-work-ff`` and ``build/signoff/lane-work-ss``, schematic).
Both were error-free over 272 bits, and ss reached its transistor run for the
first time. The table below gives their cost and the figures that differ
most from tt.

=====================================  ===================  ===================
Figure                                 ff                   ss
=====================================  ===================  ===================
transistor run, CPU s a bit            4.25                 3.94
time points accepted, rejected         12,210, 509          12,179, 10
Newton iterations, a time point        51,332, 4.20         43,682, 3.59
training runs, CPU s                   384                  303
energy, pJ/bit                         4.23                 2.87
eye width at the preamp, ps            579                  554
even and odd sampling instant, ps      +48.2, +48.3         +108.9, +143.4
PD1 and PD2 fraction of ones           1, 1                 1, 0
codes: N1, dcdl, dcdl_q, tap, trims    2, 130, 39, 23, +1   2, 15, 9, 29, +1 0
=====================================  ===================  ===================

At ff both sampling instants lie 48 ps after the eye centre, against +10 and
-7 ps in the last sign-off run with the standard-cell gate. At ss they lie 109
and 143 ps after it, the four dcdl_q segments at code 9 take 9 ps more than
one period, and PD2 read zero at every edge. The bit errors stay at zero at
both corners because the eye is 554 ps wide or more.

7. Shorter transistor run
-------------------------

The transistor run now simulates 1,785 PSP devices instead of 2,343, drives
the three pins from sources that set no breakpoints, marks the start of every
strobe edge with a breakpoint, runs with reltol 1e-2, abstol 1e-9 and vntol
1e-3, and leaves the logic's shortest idle gap of 14 ns between the two
bursts. The stimulus is otherwise unchanged (BL16 burst, gap, 256-bit PRBS7
burst, 272 bits), every block is on kit transistors and loaded by its next
stage, and the xtrtol of 7 and the 20 ps step ceiling stay. At tt it brought
the run from 4.01 to 2.14 CPU s a bit.

7.1 Delay lines cut after the turn
..................................

In the stage 1 line and in each stage 2 segment, every cell beyond the turn
cell's neighbour holds constant levels. The turn cell's low select holds its
forward output high, so the neighbour's turn gate is on, its bend output is
low and its return output is held high. Each cell beyond has a constant input
and a closed turn gate, so its return gate only inverts the next cell's return
node, and the chain settles to vdd or vss by the parity of its length. The
lane deck therefore carries copies of ``dcdl`` and ``dcdl_q`` (``cut_line``
in ``rx/lines.py``) that keep the cells up to the neighbour, with the
neighbour's return input tied to the level that the removed chain holds. The
neighbour stays as the real load on the forward and return nodes of the turn
cell, and every fine load stays. A line whose netlist holds no coarse cells
``xc0`` to ``xc<n-1>`` (a flat extracted one) is simulated whole. The lane
prints the number of cells cut (``lane_line_cells_cut``). At the tt codes
(stage 1 code 58, segments 25, 21, 25, 21) the cut leaves out 27 stage 1 cells
and one cell of each segment, 558 devices.

The cut was checked on a short deck (one 32-bit burst, 34 ns, the tt codes of
run ``build/signoff/lane-base``) against the same deck with the whole lines,
both with the settings of section 3. After the start from ``uic`` (the first
2 ns), no rising edge of dqs_edge, tap_d, clk_e, clk_o, clk_pd1 or wclk moved
by more than 0.1 ps, as the table below gives. The lines' start from ``uic``
differs in the first 0.3 ns, before any strobe edge.

============  =====  ====================  =====================
Node          Edges  Mean shift, ps        Largest shift, ps
============  =====  ====================  =====================
dqs_edge         19  +0.004                +0.007
tap_d            19  +0.017                +0.078
clk_e            19  +0.010                +0.081
clk_o            19  +0.014                +0.071
clk_pd1          19  +0.009                +0.097
wclk              5  +0.001                +0.001
============  =====  ====================  =====================

7.2 Solver settings and breakpoints
...................................

A PWL source sets a breakpoint at every corner, and ngspice cuts the step
after each breakpoint to a tenth of the last step and then doubles it back to
the ceiling. With two corners on every strobe edge, this added about 7 time
points a unit interval to the 31 that the ceiling sets. The pins are now
driven by B sources with the same points (``pwl_expression`` in
``rx/deck.py``), which set no breakpoints. Without any breakpoint, the
channel's LC ladder was integrated over 20 ps steps only and every strobe
edge arrived 1.2 ps later, which moved both sampling instants by 1.1 ps. A
separate PWL source on a resistor (``edge_marks``) now puts one breakpoint at
the start of every strobe edge, and the steps after it keep that shift below
0.5 ps.

The table below gives each setting on the short deck of section 7.1 (run
folders ``build/dev/s32-*``, schematic, the lane deck of commit 521257c with
its lines, sources and options set as the table says). Edge shifts are against the whole-line run and the sampling
instants against the preamp eye centre. Every run was error-free, the energy
moved by less than 0.02 % and the eye width by 0.4 ps or less. CPU figures
carry 10 to 20 % of scatter from the load on the machine, so the iterations
are the better measure.

==========================================  ======  ========  ==========  =========  =====  ============  ==============
Settings                                    Points  Rejected  Iterations  Per point  CPU s  tap_d, ps     Even, odd, ps
==========================================  ======  ========  ==========  =========  =====  ============  ==============
whole lines, section 3 settings              2,012         5       7,355       3.66    190  reference     +7.84, +9.22
cut lines                                    2,013         7       7,365       3.66    142  +0.02         +7.85, +9.23
cut, abstol 1e-9, vntol 1e-3                 2,013         7       7,011       3.48    132  +0.05         +7.88, +9.29
cut, the same and reltol 1e-2                1,989         2       6,773       3.41    119  +0.49         +8.13, +9.32
cut, B sources                               1,781         6       6,738       3.78    124  +1.54         +8.93, +10.39
cut, abstol and vntol, B sources, marks      1,885         6       6,670       3.54     97  +0.48         +8.15, +9.78
cut, all four settings (in use)              1,869         2       6,452       3.45    101  +0.52         +8.17, +9.75
now in use and ``bypass=1``                  1,869         2       6,453       3.45    109  +0.52         +8.17, +9.75
==========================================  ======  ========  ==========  =========  =====  ============  ==============

The tap_d column gives the mean shift of its rising edges. The settings now
in use move the sampling instants by +0.3 and +0.5 ps on this deck.
``.option bypass`` changes nothing, because ngspice evaluates every OSDI
instance at every iteration, and every edge of that run matched the run
before it to 1 fs.

7.3 Idle gap
............

Between the bursts, from 5 ns after the first postamble to the next preamble
at the pads, nothing switches but the 20 ps ceiling still sets the step. The
old 20 ns gap took 768 time points of 12,196 and the 5.5 ns lead-in 334. The
logic needs a gap of 14 ns, so ``MIN_GAP_S`` in ``rx/stimulus.py`` is now 14
ns and the lane uses it, which removes 6 ns (about 300 time points). The arm
then rises 12 ns after the first postamble and 2 ns before the next
preamble, inside its window. Other benches keep the 20 ns default
(``GAP_S``).

7.4 Full lane at tt
...................

The whole lane bench was run at tt at 1.6 Gb/s on the schematic before the
changes (commit ea9b0fd, run folder ``build/signoff/lane-base``) and after
them (commit 521257c, ``build/signoff/lane-cut``). Both trained the same
codes (N1 2, stage 1 code 58, segments 25, 21, 25, 21, tap 24, slip 6). The
table below compares their figures, which come from the transistor run
except the last row.

=====================================  ======================  ======================
Figure                                 Before                  After
=====================================  ======================  ======================
errors, bits, words                    0, 272, 17              0, 272, 17
transistor run, CPU s a bit            4.01                    2.14
transistor run, CPU s                  1,092                   583
PSP devices in the deck                2,343                   1,785
time points accepted, rejected         12,196, 5               10,982, 2
Newton iterations, a time point        46,972, 3.85            40,415, 3.68
energy, pJ/bit (DQ, strobe)            3.405 (1.076, 2.329)    3.405 (1.076, 2.329)
eye width, preamp and pad, ps          559.58, 572.46          559.69, 572.36
even and odd sampling instant, ps      +4.31, +5.69            +4.69, +6.26
PD1 and PD2 fraction of ones           1, 0                    1, 0
vref short at the first preamble, mV   1.41                    1.42
model fits and training, CPU s         291                     300
=====================================  ======================  ======================

Over the 142 strobe edges of both bursts, the rising edges of dqs_edge moved
by -0.14 ps on average and those of clk_e and clk_o by +0.4 and +0.6 ps,
with single edges up to 1.4 ps apart from the 20 ps steps. The energy moved
by 0.003 % and the eye width by 0.02 %.

7.5 Slow and fast corners
.........................

The whole lane bench was then run at ss and ff at 1.6 Gb/s with the same
lane code (run folders ``build/signoff/lane-cut-ss`` and
``build/signoff/lane-cut-ff``, lane deck of commit 521257c, schematic). At ff
the transistor deck of the old settings (whole lines, PWL sources, section 3
tolerances, 20 ns gap) was also run at the ff run's codes
(``build/dev/ff-full-old``), so the two ff columns below differ only by the
changes of this section. The table below gives the figures.

=====================================  ====================  ====================  ====================
Figure                                 ss                    ff, old deck          ff
=====================================  ====================  ====================  ====================
errors, bits, words                    0, 272, 17            0, 272, 17            0, 272, 17
transistor run, CPU s a bit            1.94                  3.25                  2.09
transistor run, CPU s                  527                   884                   570
time points accepted, rejected         10,984, 1             10,556, 114           10,981, 3
Newton iterations, a time point        37,890, 3.45          45,935, 4.35          44,284, 4.03
delay-line cells cut                   34                    0                     23
energy, pJ/bit                         2.845                 4.188                 4.189
eye width at the preamp, ps            513.6                 577.9                 578.2
even and odd sampling instant, ps      +1.88, +0.31          +7.25, +15.15         +7.59, +15.90
PD1 and PD2 fraction of ones           0, 0                  1, 0                  1, 0
codes: N1, dcdl, segments a to d       3, 73, 9 9 8 9        2, 125, 42 41 41 41   2, 125, 42 41 41 41
=====================================  ====================  ====================  ====================

At ff the changes moved the sampling instants by +0.3 and +0.8 ps, the eye
width by 0.05 % and the energy by 0.03 %. The last sign-off run (commit
441c524, the same netlist) took 4.4 CPU s a bit at ss and 5.4 at ff.

At tt and 2.0 Gb/s (``build/signoff/lane-cut-2g0``, lane deck of commit
521257c, schematic) the lane was error-free over 272 bits at 1.65 CPU s a bit
(450 s, 9,216 time points, 33,984 iterations), against 4.5 in the last
sign-off run. It trained the codes of that run (N1 3, stage 1 code 96,
segments 15, 12, 14, 13, 32 cells cut) and gave 3.18 pJ/bit, a 407.4 ps eye
at the preamp and sampling instants of -4.97 and -9.08 ps.

7.6 Not done
............

Some devices still never switch at the trained codes, but removing them is
not exact, so they stay:

- PD1's idle odd slicer (49 devices) holds its internal nodes through
  its reset devices, but its input pair loads the preamp and its tail node
  follows the input.
- The 63 open switches of the reference ladder hang their junctions and
  leakage on vref.
- The enable inverters and hold devices of the fine loads hold static nodes
  that couple to the switching nodes through the load switches.
- The select decode of the cells that stay drives the inputs of switching
  gates.

The 5 ns lead-in (334 time points) was not shortened. The word reset, the
first arm and the settling after the start from ``uic`` fall inside it, and
no run tried a shorter one.
