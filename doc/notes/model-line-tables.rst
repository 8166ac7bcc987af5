Model line tables against the strobe train
==========================================

1. Design
---------

The model builds each delay line from a coarse table and one fine table,
fitted at the corner's nominal supply and temperature. The fine table of
dcdl_q comes from a segment driven by a source, and each coarse entry of the
dcdl from a turn timed from rest. The tracking cases of the model bench then
run the logic on these tables over supply and temperature ramps.

2. Cause
--------

With the extracted dq_sampler in the lane's fits, the first clean-clone run
missed row tracking at tt and ss. The worst sampling error over the ramp
with a 100% read stream was 51.6 ps at tt, and the reverse ramp gave 49.7 ps
at ss, against 40 ps. The schematic of the resized slicer alone gave 45.0 ps
at tt, and a change of the clock buffer delay by 2.3 ps alone gave 40.8 ps,
so the tracking figure moved by several ps with any small change of the fits.

A trace of the stream case at tt showed the worst samples where a segment
of stage 2 crossed from fine 15 to the next coarse cell, which stepped 19 to
22 ps in the model, and where stage 1 crossed into an odd coarse cell, which
stepped 8 ps. The dcdl bench's strobe train at tt gives 11.4 ps and 2.0 ps
for the same boundaries. Two table errors make the difference:

- The dcdl_q fine table reads 82.9 ps over its range at tt, where the strobe
  train gives 92.5 to 92.9 ps at every coarse cell and the check deck at code
  1,15 reads 8.9 ps longer than the table.
- The dcdl coarse steps alternate between 113.5 and 108.6 ps from even to odd
  cells at tt, where the strobe train alternates between 110.4 and 112.3 ps.

3. Attempts
-----------

Each attempt edited the fits of the failing run and ran the model bench's
cases at tt, ss and ff (tracking row, worst of the four cases).

1. The dcdl_q fine table stretched to the check: 42.6, 41.9 and 30.6 ps. The
   stream dither at ss fell from 38.2 to 8.3 ps.
2. The dcdl's own table from the dcdl bench's strobe train at tt, with the
   stretch of the first attempt: 35.9 ps at tt. This needs results from
   another bench, so it served only to size the stage 1 error.
3. The stretch, and each odd coarse entry of the dcdl set midway between its
   neighbours: 36.6, 39.5 and 33.8 ps, with every case passing.

4. Fix
------

rx/fits.py makes the third attempt's tables in every fit: the dcdl_q fine
table is stretched so that code 1,15 meets the check deck
(dcdl_q_fine_stretch, 1.10 to 1.11), and the odd coarse entries of the dcdl
lie midway between their neighbours. The model bench at tt, ss and ff gave
tracking of 36.55, 39.53 and 33.77 ps and stream dither of 6.7, 8.3 and
5.4 ps. The margin at ss is 0.5 ps, so the tracking row stays sensitive to
small changes of the fits.

With the buffered dcdl_q the front deck and the checks are timed in a
strobe train, and coarse 0 of the segment has a fine table of its own
(doc/notes/dcdl-q-own-step.rst).
