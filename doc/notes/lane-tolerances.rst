Transient tolerances of the lane's calibration decks
====================================================

The calibration decks of the lane (the stage 1 front end and the four stage 2
segments) run trapezoidal integration with ``trtol=40``, ``reltol=5e-3`` and
a 20 ps step ceiling (``TRAN_OPTIONS`` and ``TRAN_STEP`` in ``rx/lane.py``),
chosen for CPU time. An error of a few picoseconds in a lock point moves both
sampling instants together and does not show in an error count, so each deck
was run once with these options and once at ngspice's defaults (trapezoidal,
``trtol`` 7, ``reltol`` 1e-3) with a 2 ps ceiling.

1. Runs
-------

Both decks were built by ``rx/lane.py`` at tt (1.2 V, 27 C, 1.6 Gb/s) on the
schematic with estimated wire loads, through ``signoff sim`` command benches
in a development configuration, one ngspice at a time:

- the stage 1 front deck (``strobe_front_deck``) with N1 = 2, dcdl code 55
  and PD1 trim 1, on the 16-bit training burst with a 2 ns lead-in;
- the stage 2 deck (``quarter_deck``) at dcdl_q code 18, four segments with
  their clkbufs and pd2.

The absolute delays belong to the dcdl cell as it stood when the runs were
made, and that cell is being resized. Every comparison below is between
options on one netlist.

2. Results
----------

The table below compares the figures that training takes from each deck.
The change is the lane's options minus the defaults.

======================================  ===========  ===========  ========  =========  =========
Figure                                  Lane (ps)    Default      Change    CPU lane   CPU
                                                     (ps)         (ps)      (s)        default (s)
======================================  ===========  ===========  ========  =========  =========
PD1 clock behind its pad edge           1,083.0      1,078.9      +4.1      24.4       177.3
PD1 preamp delay                        63.5         64.8         -1.3
four dcdl_q segments at code 18         1,175.6      1,170.2      +5.4      16.7       104.0
one segment (a quarter of the above)    293.9        292.5        +1.35
======================================  ===========  ===========  ========  =========  =========

PD1 decided early on all three counted edges in both front runs. The stage 1
figure that training uses is the PD1 clock delay less the preamp delay, which
moves by 5.4 ps, and the stage 2 lock compares the four segments with the
period, which move by 5.4 ps. Both are above the 2 ps allowed for a lock
point.

3. Cause and fix
----------------

Each option was then changed alone from the lane's set, in the same decks.
The table below gives the change against the default run and the CPU time.

==================================================  ==============  ==============  =========  =========
Options                                             PD1 clock       Four segments   CPU front  CPU
                                                    change (ps)     change (ps)     (s)        stage 2 (s)
==================================================  ==============  ==============  =========  =========
lane (trtol 40, reltol 5e-3, 20 ps ceiling)         +4.1            +5.4            24.4       16.7
trtol 7, reltol 5e-3, 20 ps ceiling                 +3.7            +5.4            26.2       15.0
trtol 40, reltol 1e-3, 20 ps ceiling                +3.7            +5.4            32.5       15.4
trtol 40, reltol 5e-3, 5 ps ceiling                 -0.2            +0.3            65.5       36.0
defaults, 2 ps ceiling                              0               0               177.3      104.0
==================================================  ==============  ==============  =========  =========

The error comes from the 20 ps step ceiling, not from the truncation check or
the relative tolerance. With a 5 ps ceiling and the lane's other options both
decks are within 0.3 ps of the default run (the PD1 preamp delay within
0.04 ps), at 2.2 to 2.7 times the CPU time of the lane's options and a third
of the default run's. The calibration decks therefore need ``TRAN_STEP =
"5p"`` in ``rx/lane.py``, which makes their transient line ``tran 5p STOP 0
5p uic`` with ``TRAN_OPTIONS`` unchanged (``.option method=trap trtol=40
reltol=5e-3 klu``). A 10 ps ceiling was not run.

The dcdl_q testbench (``benches/dcdl_q.sp``) runs at the default tolerances
with a 5 ps ceiling. At ss and code 0 it gave 265.32 ps, against 265.30 ps
with a 2 ps ceiling, so its figures are not limited by the step. The lane's
own transistor deck uses ``LANE_OPTIONS`` and was not part of this
comparison.

The calibration decks now run with the 5 ps ceiling. The lane's transistor
deck keeps its 20 ps ceiling, because a 5 ps ceiling would take it well past
its CPU budget. On a 32-bit deck it moved dqs_edge by 5.5 ps and the end of
segment d by 10.5 ps against a tight reference run (trtol 1, reltol 1e-3,
5 ps ceiling), as measured for doc/notes/lane-cpu.rst. That shifts the
sampling instants that the lane prints by a few picoseconds, and it is listed
in signoff/pending (lane_tolerance) until a run at the tighter ceiling fits
the budget.
