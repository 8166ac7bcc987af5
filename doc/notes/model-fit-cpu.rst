Model fit CPU time
==================

1. Cost of a fit deck
---------------------

The block fits (rx/fits.py, ``fit_corner``) run once in every lane and model
bench and again in a fault's rerun of the model bench. Each deck costs its
reading and expansion, its operating point and its transient, and the kit's
PSP model makes all three grow with the number of devices. The front deck at
tt (about 1,540 devices, build/exp/front0, tree of ea9b0fd, schematic) took
20.9 CPU s: 4.6 s to read and expand the netlist, 5.8 s for 391 operating
point iterations and 10.5 s for 714 transient iterations. That is about
10 us for each device and iteration. The kit and the cell netlist alone read
in 0.3 s. Almost every transient step of the fit decks sits at its ceiling
(196 of 224 steps in the front deck, 485 of 568 in the path deck), so the
ceiling sets the number of time points, and a larger ceiling is not an
option (section 5).

2. Changes
----------

The fits now differ from ea9b0fd in the ways listed below. Each was checked
against the decks of ea9b0fd at tt before it was kept, and section 4 gives
what moved at the three corners.

- Delay lines are cut after the cell past their turn (``cut_line`` in ``rx/lines.py``). The
  forward gate of the selected cell is held high by its select, so every cell
  beyond the next one has static inputs. That next cell stays, as the load
  and return input of the turning cell, and its own return input is tied to
  the level that the removed cells would hold: each static cell inverts its
  return input and the last cell's is tied high. The path and check decks
  run dcdl at 4/15 with 6 of its 32 cells, and the fine deck runs dcdl at
  coarse 0 with 2 cells. Segments at coarse 0 and 1 lose cells 2 and 3 or
  cell 3. The line deck (code 31) and segments at coarse 2 and 3 stay whole,
  and so does a line without numbered coarse cells (an extracted netlist).
  Run against the whole lines at tt, the cut decks gave dcdl at 4/15 within
  0.0004 ps and dcdl_q at 1/15 within 0.003 ps (check deck), the fine tables
  within 0.001 ps and the segment table within 0.003 ps (front deck)
  (build/exp/check_noop, fine_gmin and front_noop, tree of e2a7bca). A first
  version tied the return input high at every cut. For a segment at coarse 1
  that held cell 2's return input high where cell 3 holds it low, and the
  segment read 2.65 ps long in the front deck and 3.1 ps in the check deck.
- The operating point skips the plain Newton start (``noopiter``), which
  failed after 100 iterations on every transient deck before source stepping
  took over. The front deck's figures were unchanged to 1e-22 s.
- The path and fine decks find their operating point by dynamic gmin
  stepping, which took 612 iterations on the path deck at tt against 1,965
  for source stepping, which failed there and left the transient op to
  finish. When a deck finds no operating point it runs again with the options
  of ea9b0fd (``OP_FALLBACKS``). At ss gmin stepping failed on the path
  deck, and so did source stepping without the Newton start (an operating
  point run alone, 540 CPU s), so the order of ea9b0fd is kept as the
  fallback, and the path deck at ss costs about as much as before.
- The front deck stops 3.1 ns (was 3.8 ns) and the check deck 1.0 ns (was
  1.3 ns) after their first edge, times the corner's slowness, which is now
  1.3 at ss (was 1.45). The latest edge timed at ss was the line deck's at
  1.14 V 105 C, 1.20 times its tt span after the input. ngspice takes a
  tenth of the smaller of the step ceiling and a hundredth of the stop time
  as its first step, so a stop time over 100 ceilings leaves the step
  sequence as it was up to the last edge timed.
- The PD2 deck's edges come 0.7 ns earlier (0.27 ns after the operating
  point), a whole number of its 5 ps steps, so that the idle start is not
  simulated. The bisection still ends on the same skew at every corner.

3. CPU time of each deck
------------------------

The table below gives the CPU time in seconds of the fits before and after,
with the lane's own slicer runs (``slicer_instant``, two sampler decks at ss
and ff).
The runs were made by ``signoff sim`` with a development configuration that
runs ``python -m rx.model`` and then the lane's ``slicer_instant`` as one
command bench (not committed), on the schematic netlist of the cells
(model fits). The runs before are build/signoff/base-tt, base-ss and base-ff
(ea9b0fd) and the runs after build/signoff/new4-tt, new4-ss and new4-ff
(c76b716). The machine was shared with five other jobs throughout, and the
same deck varied by up to 20% between runs.

================  ======  ======  ======  ======  ======  ======
Deck              tt      tt      ss      ss      ff      ff
                  before  after   before  after   before  after
================  ======  ======  ======  ======  ======  ======
path              96.3    42.1    116.4   120.3   99.0    41.4
front (3 runs)    59.2    40.0    81.4    48.2    67.3    41.8
line (3 runs)     26.9    21.4    43.6    22.8    35.0    23.6
fine              51.9    18.9    66.3    20.2    77.7    16.7
check             10.6    4.2     16.6    4.5     8.7     3.2
sampler (5 runs)  26.1    23.9    32.5    17.6    28.4    17.9
pd2 (3 runs)      6.7     4.0     8.6     5.0     7.8     4.0
preamp            2.4     2.6     3.7     2.6     3.2     2.5
lane slicer       0       0       13.1    7.7     8.6     8.9
total             280.0   157.0   382.1   248.9   335.8   159.9
================  ======  ======  ======  ======  ======  ======

4. Figure changes
-----------------

Every figure of the fit files was compared at each corner against the run
before. The table below gives the largest change among each deck's figures
over the three corners, in ps for delays and instants and in percent for the
others. The model's lock codes were unchanged at every corner (dcdl 59, 27
and 98 and dcdl_q 24, 15 and 35 at tt, ss and ff).

================  ================================  ======================
Deck              Figure                            Largest change
================  ================================  ======================
path              tap_clkbuf_s                      0.028 ps (ff)
path              rx_gate_first_s                   159 ps (tt), see below
front             dcdl_q_coarse_s                   0.003 ps (ff)
front             rx_gate_alpha_v                   0.031% (ss)
line              dcdl_coarse_s                     0.011 ps (ss)
line              dcdl_coarse_alpha_v               under 0.01%
fine              dcdl_q_drive_fine_s               0.005 ps (ss)
check             check_dcdl_q_error_s              0.005 ps (ss)
pd2               pd2_instant_s                     under 0.001 ps
pd2               pd2_instant_alpha_t               0.058% (ss)
sampler           every figure                      none
preamp            every figure                      none
lane slicer       slicer instant at ss and ff       none
================  ================================  ======================

The one figure out of tolerance is ``rx_gate_first_s``, the receiver and gate
delay of the path deck's first strobe edge, which the model does not use.
That edge starts from the idle strobe, whose pad differential sits within a
few microvolts of zero, and the edge is timed at the last zero crossing
before the differential rises through 50 mV. In the run before, the idle
level was -2 uV and crossed zero at 0.787 ns (446 ps). After, it was
+0.2 uV and never crossed, so the edge was timed at the 50 mV mark (287 ps).
Any change of the deck's operating point, even within its tolerance, can
move this figure by the same amount, so it is not a measurement of the
circuit.

5. Options measured and not taken
---------------------------------

The options below were run at tt on the decks of ea9b0fd (build/exp,
schematic) unless a row names another run, and were left out.

.. list-table::
   :header-rows: 1

   * - Option
     - Result
   * - KLU
     - front deck 1,203 iterations against 1,105, CPU no lower
   * - abstol 1e-10, vntol 1e-4
     - front deck 5% fewer transient iterations, receiver and gate moved
       0.8 ps
   * - 30 ps step ceiling
     - front deck 30% fewer points, a segment moved 5.7 ps
   * - stop on the last edge (``stop when``)
     - front deck 154 points against 224 with the same figures, but ngspice
       reports the stop as an interrupted analysis and a convergence failure,
       which the log check must treat as errors
   * - front and line decks with their three conditions in one ngspice
       (supply and input altered, ``option temp``)
     - 8 s less at tt, but at ss the 1.14 V 27 C run, which followed the
       1.2 V run in the same ngspice, moved the line table by 0.48 ps and the
       segments by 0.42 ps, and with them alpha_T of dcdl and dcdl_q by 4
       and 7.5% (build/signoff/new3-ss, c3c189b); the same run alone gave
       the figures of ea9b0fd to 0.001 ps
   * - conditions in one ngspice for the PD2 and sampler decks
     - PD2 steps its skew with ``alterparam`` and ``reset``, which reads the
       deck again, and each sampler condition has its own PWL input, whose
       alter ngspice ignores

6. Model bench logic cases
--------------------------

The model bench (tb/model_bench.py) runs five cocotb cases on the model after
the fits. Run alone at tt with their Icarus build, the five cases took
109 CPU s on the fit file of build/signoff/new1-tt (e2a7bca, build/logic-tt)
and 81 CPU s on that of build/signoff/base-tt (ea9b0fd, build/logic-base-tt),
whose figures differ only as in section 4, so the spread is the machine's.
In both runs tracking_ramp_stream failed with a worst sampling error of
44.4 ps over the ramp with a 100% read stream, and the other four passed.

7. Budget
---------

The fits and the lane's slicer runs were to take 150 CPU s a corner. On the
runs of section 3 they took 157 s at tt, 249 s at ss and 160 s at ff, against
280, 382 and 336 s before, so the budget is not met at any corner. At tt and
ff the path deck (41 to 42 s) and the three front decks (40 to 42 s) are the
largest items. At ss the path deck's operating point takes gmin stepping,
which fails, and then the order of ea9b0fd, so the path deck alone takes
120 s there. An operating point method that converges on the path deck at
every corner would bring ss to about 170 s. The rest is transient time at
the step ceilings that the accuracy studies set (doc/notes/model-fits.rst,
doc/notes/model-strobe-path.rst).
