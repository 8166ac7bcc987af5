Delay-line bench over every code
================================

The dcdl bench (``python -m rx.dcdl_bench``, a command bench) drives the
line through the kit's ``sg13g2_and2_2`` (the output AND of the gate in the
lane) with 50 ps strobe edges at 800 MHz, and loads dqs_edge as the lane
does, with PD1's clkbuf and segment a of stage 2 (dcdl_q at code 8, its tap
loaded by a clkbuf). Each transient runs one code on each rising edge, so a
code costs one strobe period. It prints the largest and the smallest step
between adjacent codes, the range from code 0 to code 511, the number of
codes measured directly and the largest disagreement between a direct code
and the decomposition below.

1. Code changes during a run
----------------------------

The fine code is changed in the output tail a fifth of a period after the
rising output edge, while the tail is idle. The coarse code is changed while
the strobe keeps running. For a change from c to c + 1, sel(c + 1) is raised
first, which leaves the line at code c, and sel(c) is dropped while fwd(c) is
low, once the last edge has left the turn cell and before the next one
reaches it. Then only selb(c) and turn(c) move, and bend(c) stays high, so
the line makes no edge. Dropping sel(c) while fwd(c) is high makes a runt on
ret(c), because bend(c) rises a gate earlier than ret(c + 1) falls. In a
static run from code 1 to code 2 with the input held low (fwd1 high), ret1
fell to 0.61 V at tt and to 0.45 V at ss before it recovered, and no edge
reached the output. The times come from a static run at the top code that records the arrival of an
edge at every fwd and ret node. The bench counts every rising and falling
edge at both ends of the line and fails when one is lost or added, and it
fails when the delay does not rise from the first code to the last by half
of the estimate, or when the fine code moves the delay by less than half a
coarse step.

The first edge after a change from an even to an odd coarse code came out
2.1 ps slow at code 1 and 1.2 ps slow at code 3 at tt, against a static run
at the same code, and so did the first edge after the start. A change from
an odd code lets one falling edge through at the new code before the next
rising edge, and that edge was within 0.1 ps of the static run. The first
version of the bench measured those first edges and its check at code 1
disagreed by 2.7 ps. Every change to an odd code and the start now get a
spare edge that is not measured, and the last code is followed by one more
edge, because the edges behind a long code move its delay by about 1 ps.

2. Decomposition
----------------

The 512 delays are built as delay(coarse, fine) = A(coarse) + B(fine). A is
measured at fine 0 for each of the 32 coarse codes and B is the whole fine
profile of coarse code 3. The fine loads sit on ret0 and on the tail's first
inverter output, and only the return gate of cell 0 drives them. For every
coarse code from 1 up, that gate switches from ret1, which the return gate
of cell 1 drives, so the edge that reaches the loaded nodes has one shape
whichever cell turned it, and the coarse code only moves it in time. Coarse
code 0 turns at cell 0 itself (through bend0) and the first cells and the
last one see the turn's own slope or the end of the line, so the top fine
code is measured directly at codes 0, 1 and 2 and at every odd coarse code
from 5 to 31, 17 checks in all. A measured code keeps its own delay in the
table.

The table below gives the largest check disagreement of each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (ps)
     - Smallest step (ps)
     - Range (ps)
     - Largest check disagreement (ps)
     - CPU (s)
   * - tt
     - 8.33
     - 2.31
     - 3,555.8
     - 0.43
     - 533
   * - ss
     - 13.35
     - 7.84
     - 5,071.6
     - 0.85
     - 451
   * - ff
     - 5.77
     - 2.37
     - 2,552.6
     - 0.53
     - 459

The figures are from ``signoff sim signoff/rx.toml dcdl --corner X`` on the
schematic of the resized cell, with 64 codes measured directly. The largest
disagreement is at coarse code 1 at ss, and the checks of the odd codes from
5 to 31 lie within 0.53 ps at every corner.

On the line with hold devices in its fine loads, the largest check
disagreement at ss rose to 2.43 ps, as the note on the delay-line operating
point at ss_cold describes.

3. Run time
-----------

The sweep runs as three decks over coarse codes 0 to 3, 4 to 15 and 16 to
31, each on the product's line cut after the cells its codes use, behind the
static probe at the top code. The step ceiling of 10 ps sets the number of
time points, and each cell of the line costs about 0.25 ms of CPU in every
Newton iteration at tt. The CPU figure printed is that of every ngspice run
and the script, about 220 to 245 s a corner. The note on the bench's run time
gives the decks, the argument for the cut and the CPU of each deck. A bench
that ran every code on a static deck took about 65 CPU minutes a corner.

4. The deck it replaces
-----------------------

benches/dcdl.sp stepped its fine code by altering the points of PWL sources
between runs. ngspice ignored the alter without an error, so all 16 fine
positions of a coarse code gave one delay and the bench could not fail. The
deck is removed, and the bench above counts its codes and checks that both
the coarse and the fine code move the delay.
