Delay-line bench run time
=========================

The dcdl bench runs a static probe of the whole line at the top code and
then three sweep decks. Each sweep deck covers a range of coarse codes on
the product's line cut after the cells that range uses, so the short codes
no longer pay for the 27 to 30 cells that sit idle past the turn. The rows,
the 64 codes measured, the decomposition and its 17 checks are those of the
note on the bench over every code. A PSP device costs about the same CPU in
each Newton iteration whether it switches or not, and the line's cells cost
about 0.25 ms an iteration each at tt, against about 2 ms for the tail, the
dcdl_q load and the drivers together. All figures below come from the
schematic.

1. Decks
--------

The decks of the bench are listed below with their run at tt.

.. list-table::
   :header-rows: 1

   * - Deck
     - Coarse codes
     - Cells kept
     - Edges
     - Simulated (ns)
     - Time points
     - Iterations
   * - probe
     - 31, static
     - 32
     - 2
     - 9.2
     - 950
     - 2,767
   * - sweep0
     - 0 to 3
     - 5
     - 26
     - 33.1
     - 3,809
     - 12,392
   * - sweep4
     - 3 again, 4 to 15
     - 17
     - 27
     - 35.8
     - 4,151
     - 13,959
   * - sweep16
     - 15 again, 16 to 31
     - 32
     - 35
     - 47.8
     - 5,517
     - 19,366

With the turn at coarse code c, cell c + 1 holds ret(c + 1) high. Every
cell past it has both inputs of its turn gate high, so its bend output stays
high and its return gate inverts ret of the next cell, down to ret31, which
inverts vdd. Those return levels never move. A deck over codes up to b keeps
cells 0 to b + 1 and ties ret(b + 2) to the level the rest of the line holds
there (vdd for an even index), so every kept node sees the levels it sees on
the whole line. The forward outputs past the turn invert once at each coarse
change, in the idle time after the break, and the dropped cells would only
carry that change away from the kept ones. The cut line is built by the
bench from the product's own dcdl subcircuit, so any change to dcdl.sp
reaches every deck. In a trial over the first 16 edges of the old sweep at
tt (coarse 0 to 3, run ``/tmp/dcdl-exp/short5``), the line cut to 5 cells
gave every delay within 0.005 ps of the whole line and took 25 CPU s against
89.

Each deck after the first starts with two edges at fine 0 of the last coarse
code of the deck before, and the second is compared with that code's delay
from the deck before. The two disagree by 0.11 to 0.27 ps at code 3 and by
0.51 to 0.56 ps at code 15, the later deck being faster, and the bench
fails above 1 ps. The cause is history, not the cut. A bend gate ahead of
the turn has its turn input low, so the node between its two NMOS devices
is recharged only through the upper device while fwd is high, and it
remembers for far longer than a run whether the cell was once the turn
cell. A static run of code 16,0 on the whole line at tt gave 2,023.51, 2,023.47
and 2,023.46 ps on its third to fifth edges (run
``/tmp/dcdl-exp/static16_0``). The deck
sweep16 gave 2,023.47 ps and the old single sweep, in which cells 0 to 15
had each been the turn cell, gave 2,023.85 ps. The codes of sweep16 came out
0.35 to 0.51 ps below the old bench at tt for that reason, and they agree
with a static run.

2. Simulator settings
---------------------

The settings tried are listed below, each on the first 10 or 20 ns of the
old sweep at tt against the old deck.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Delay change (ps)
     - Used
   * - step ceiling 15 ps
     - -22%
     - up to +1.6
     - no
   * - step ceiling 20 ps
     - -33%
     - up to +3.4
     - no
   * - truncation control (trtol 1) under a 20 ps ceiling
     - +17%
     - up to +3.0
     - no
   * - abstol 1e-10, vntol 1e-4
     - -7%
     - within 0.05
     - yes
   * - reltol 2e-3 on top of the line above
     - -3%
     - within 0.03
     - no
   * - KLU
     - 0
     - 0
     - no, CPU within 2%
   * - bypass
     - 0
     - 0
     - no effect
   * - one ngspice process for several decks
     - 0
     - 0
     - no, a deck loads in 0.3 s

The 10 ps step ceiling stays, because the old bench sat 0.17 to 0.83 ps
above a 2 ps reference over its first 8 edges and any larger ceiling moved
the delays further than the 0.5 ps that the figures may move. The operating
point of a whole-line deck takes about 8 CPU s of dynamic gmin stepping, and
that of the 5-cell deck about 2 s. The last deck now stops 1.1 times the
estimated delay plus 100 ps after its last input edge, in place of 1.2 times
plus half a period.

3. CPU per deck
---------------

The CPU of each deck before and after is given below, in seconds, from
``signoff sim signoff/rx.toml dcdl --corner X``. The runs before are of
commit ea9b0fd with a rusage line added to the deck (folders
``build/signoff/dcdl-base-X``), and the runs after are of commit ae6d9fa
(folders ``build/signoff/dcdl-cut2-X``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Probe before
     - Sweep before
     - Total before
     - Probe after
     - sweep0
     - sweep4
     - sweep16
     - Total after
   * - tt
     - 30
     - 371
     - 401
     - 25.3
     - 32.7
     - 58.0
     - 127.9
     - 244
   * - ss
     - 27
     - 335
     - 362
     - 21.8
     - 29.1
     - 54.2
     - 113.5
     - 219
   * - ff
     - 23
     - 345
     - 368
     - 23.4
     - 31.3
     - 61.5
     - 111.8
     - 228

The Newton iterations of all decks changed only from 49,754 to 48,484 at
tt, from 48,271 to 45,772 at ss and from 50,549 to 51,128 at ff, because the
three decks add 6 edges and the CPU is saved in the cost of an iteration.
The machine was shared, and a whole-line iteration cost 7.2 to 7.9 ms in the
runs before against 5.4 to 6.6 ms in sweep16. At the cost per iteration of
the runs before, the bench would take about 290 s at tt, 255 s at ss and
305 s at ff. The sign-off run that gave 628, 562 and 594 s for the old bench
was slower again by about half. About half of the CPU after is sweep16,
whose 35 edges all need the whole line.

4. Figures
----------

The printed figures before and after are given below, in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - max_step_ps
     - 8.532
     - 8.499
     - 14.287
     - 14.291
     - 5.826
     - 5.833
   * - least_step_ps
     - 1.373
     - 1.367
     - 6.275
     - 6.270
     - 2.458
     - 2.439
   * - range_ps
     - 3,556.7
     - 3,556.3
     - 5,076.1
     - 5,075.7
     - 2,552.7
     - 2,552.4
   * - max_boundary_step_ps
     - 4.498
     - 4.348
     - 10.883
     - 10.894
     - 3.965
     - 3.949
   * - delay_min_ps
     - 242.89
     - 242.89
     - 345.65
     - 345.64
     - 173.17
     - 173.17
   * - delay_max_ps
     - 3,799.6
     - 3,799.2
     - 5,421.7
     - 5,421.3
     - 2,725.9
     - 2,725.6
   * - decomposition_error_ps
     - 0.407
     - 0.404
     - 2.429
     - 2.383
     - 0.600
     - 0.588

The smallest step is also the smallest boundary step at every corner. Every
figure moved by less than 0.5 ps. The range and the largest delay moved by
0.3 to 0.4 ps, from the history of section 1. The bench prints cut_check_ps
(0.56, 0.54 and 0.51 ps at tt, ss and ff) and the total Newton iterations as
well.

5. Fine-load fault
------------------

The planted fault hangs fine14 on the tail's inverter output (mid) in place
of ret0, with the capacitor sized for ret0. The fine range then falls short
of the coarse step, which shows first at ss, where the fine range is already
furthest behind. The fault was aimed at the whole bench at three corners,
about 30 CPU minutes. It is now caught by ``python -m rx.dcdl_boundary
--corner ss``, which takes the ss corner from rx.limits.toml, runs two
static decks of three edges on the cut line at codes 0,15 (2 cells) and 1,0
(3 cells), and fails when the step between the third edges is outside 0 to
the fine_step row's 15 ps. The step from 0,15 to 1,0 is the largest boundary
step at ss in the bench (10.88 ps) and needs the shortest line.

The runs of the check are given below, from scratch copies of commit
10ded06 at ss, with the patch applied to one of them (run folders
``/tmp/dcdl-fault2/clean`` and ``/tmp/dcdl-fault2/patched``, each under
``build/dcdl-boundary``).

.. list-table::
   :header-rows: 1

   * - Copy
     - Step 0,15 to 1,0 (ps)
     - Exit
     - CPU (s)
   * - clean
     - 10.79
     - 0
     - 10.8
   * - patched
     - 17.54
     - 1
     - 12.3

Signoff runs a command fault on a clean copy and on the patched one, so the
fault costs about 23 CPU s in all, against the plan's 5 minutes. The whole
dcdl bench on the patched line at ss printed max_step_ps = 18.04 and missed
the fine_step row, with a smallest boundary step of 13.20 ps (scratch copy
of commit ae6d9fa, run ``/tmp/dcdl-fault/patched/build/signoff/dcdl-fault-ss``,
210 CPU s). The fault was not run at tt and ff, where the clean line's
largest boundary steps are 4.35 and 3.95 ps.
