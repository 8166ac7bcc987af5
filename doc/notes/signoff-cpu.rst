Sign-off CPU time
=================

1. Budget
---------

The whole of ``.ci/run`` (the build, the tests and ``signoff run`` on every
configuration) must take 135 CPU minutes or less of user and system time in
one clean-clone run, before the flow,, so that a two-core machine finishes within CI's 120
minutes. The clean-clone run of commit 441c524 took 305 CPU minutes and 76
minutes of wall time on 8 cores. The clean-clone run of commit 0fef209
(``time bash .ci/run``, 8 cores, schematic) took 98.0 CPU minutes of user
time and 0.9 of system time, 98.9 in all, and 25.4 minutes of wall time. Its
specification check took 1,010 s and its faults check 470 s of wall time,
and it ended SIGNOFF OPEN. A second clean-clone run of commit 7c8c60e, whose decks
are the same, gave the same figures in 90.6 CPU minutes (89.7 user, 0.8
system) and 23.0 minutes of wall time. The same work took 8 % less CPU in
the second run. The clean-clone run of commit c94ea3f, with the extracted
dq_sampler in the lane, model and offset benches and signoff/dq_sampler.toml
run as well, took 104.4 CPU minutes (103.5 user, 1.0 system) and 24.6
minutes of wall time.

2. Items
--------

The table below gives each item of the run of 441c524 that the review of the
lane named, with its cost then and in the run of 0fef209. Figures of 0fef209
are the CPU seconds that the benches print (``cpu_s_*`` of the lane,
``cpu_s`` of the dcdl bench, ``cpu_s`` of each model fit file) unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - Item
     - 441c524
     - 0fef209
     - Cut
   * - block fits of the model, one corner
     - 428 to 504 s, seven times a run and three more in a fault
     - 135, 235 and 168 s in the model benches at tt, ss and ff, and 164,
       269, 167 and 146 s in the lanes at tt, ss, ff and tt at 2.0 Gb/s,
       seven times a run
     - delay lines cut after the turn's neighbour (rx/lines.py), dynamic
       gmin stepping for the path and fine decks, no plain Newton start,
       shorter front and check decks (model-fit-cpu.rst)
   * - lane transistor run, 272 bits
     - 4.6 to 5.9 s a bit, 1,244 to 1,614 s
     - 1.98, 1.91, 2.36 and 1.74 s a bit, 539, 519, 643 and 472 s at tt,
       ss, ff and tt at 2.0 Gb/s
     - 1,785 PSP devices in place of 2,343 by the same line cut, pin sources
       without breakpoints and one breakpoint at each strobe edge, looser
       Newton tolerances, the logic's 14 ns gap between the bursts
       (lane-cpu.rst, section 7)
   * - logic training in the lane
     - 32 to 39 s
     - 19 to 25 s
     - none made for it
   * - dcdl bench, one corner
     - 628, 562 and 594 s
     - 226, 210 and 243 s
     - three sweep decks, each on the line cut after the cells it uses,
       looser abstol and vntol (dcdl-bench-cpu.rst)
   * - offset bench, mismatch run
     - about 45 s a sample, about 30 minutes
     - 21.8 s a sample on average and 28.1 s at most, 710 s for the 30
       samples and the three corners (wall time of each run, one ngspice
       each, so an upper bound on its CPU)
     - pad select and read stops without breakpoints, looser abstol and
       vntol (offset-bench-cpu.rst)
   * - faults check
     - 27 minutes of wall time, the dcdl fault on three dcdl benches and
       the dcdl_q fault on three model benches
     - 470 s of wall time for the three faults
     - the dcdl fault runs two static decks at ss (rx/dcdl_boundary.py),
       the dcdl_q fault one model bench at ff (rx/model_row.py)

The faults check runs each command on a clean copy and on the patched copy.
Before they were entered, the dcdl fault's command took 10.8 CPU s clean and
12.3 s patched, and the dcdl_q fault's 237 s clean (34.36 ps of tracking) and
245 s patched (43.17 ps).

3. The run as a whole
---------------------

The printed figures of 0fef209 add up to 50.6 CPU minutes for the four
lanes, 11.3 for the dcdl bench, 9.0 for the fits of the three model benches
and at most 11.8 for the offset bench. The other 16.2 minutes of the 98.9,
found by difference and not measured item by item, are the logic cases of
the three model benches, the logic bench (167 CPU s in a separate run at
ea9b0fd), the faults, the netlists, the build and the tests.

4. After the review repairs
---------------------------

The clean-clone .ci/run of 0921697 took 81.0 CPU minutes (80.2 user, 0.7
system) and 21.5 minutes of wall time on 8 cores, while crossed-corner runs
of the delay lines used up to four more cores for part of it. Against
0fef209 the lanes fell to 1.2 to 1.9 CPU s a bit, the fits to 116 to 132 s a
corner in every lane and model bench, because the path deck now starts from
``uic`` (doc/notes/path-deck-start.rst), and the faults check to 227 s of
wall time, because the dcdl_q fault now runs the segment sweep at tt alone.
The dcdl bench rose to 293 to 329 CPU s a corner with the stage 2 segment
sweep, and the logic bench has 19 cases against 14.

5. With the buffered stage 2 segment
------------------------------------

The clean-clone .ci/run of 50c39fa took 174.2 CPU minutes (173.1 user, 1.1
system) and 37.4 minutes of wall time on 8 cores, over the budget. Its
specification check took 1,932 s and its faults check 171 s of wall time.
The items that grew are these, each measured by its bench in that run:

- dcdl bench: 820 to 837 CPU s a corner, of which 490 to 510 s are the
  stage 2 sweep that moves each segment alone in the lane's placement (105
  pulses of an 800 MHz train, doc/notes/dcdl-q-own-step.rst) and 310 to
  350 s the stage 1 decks.
- lane transistor run: 3.09, 2.70, 3.33 and 2.13 CPU s a bit at tt, ss, ff
  and tt at 2.0 Gb/s, against 2.3, 1.9, 2.4 and 1.7 in the run of c94ea3f,
  before the segment's output buffer; the cause has not been traced.
- block fits: 261, 299, 255 and 220 CPU s in the four lanes and 261, 273
  and 257 s in the three model benches, against 150 to 178 s in the run of
  c94ea3f. Since then the front deck and the checks time the second of two
  strobe edges and coarse 0 has a check of its own; the growth has not been
  split deck by deck.

A clean-clone run of db8ce52, with the same decks and figures, took 210.8 CPU
minutes (209.3 user, 1.5 system) and 42.9 minutes of wall time, and each
bench took about a fifth more CPU than in the run of 50c39fa (the dcdl
bench 1,002 to 1,020 s a corner, the lane 2.2 to 4.0 s a bit, the fits 278
to 341 s), so this machine's CPU time varies by that much between runs.
None of the items has been cut yet, and the run is listed in
signoff/pending (ci_cpu).

6. Open items
-------------

The flow of the logic is not in the run yet, and the plan gives it about 30
of the 210 CPU minutes of a run with the drawn sampler and the flow.
