Stage 2 segment step at ss_cold
===============================

At the crossed corner ss_cold (ss devices, 1.14 V, -40 C, wcs passives) the
dcdl bench's segment sweep gave a largest step of 18.61 ps, at a coarse
boundary, against the 15 ps of segment_fine_step. The run is ``make crossed
CROSSED_BENCH=dcdl,dcdl_q,dcdl_edge`` on commit e5edb84
(``build/crossed-final/dcdl-ss_cold``, schematic). The locked corners meet
the row at 11.41, 13.49 and 5.90 ps.

The fine loads of dcdl_q are hold-device junctions, which track the coarse
step within a few percent over tt, ss and ff. At 1.14 V and -40 C the gates
slow more than the junctions load, so the fine range covers only 87 to 93%
of the coarse step, against 96 to 99% at ff_hot_low. The boundary step is
then about three fine steps. Larger junctions would close the boundary at
ss_cold but take ff_hot_low past one coarse step, where the segment steps
back. The mend is a fine load whose ratio to the coarse step varies less
with supply and temperature, for example part of the load on a node whose
delay scales with the gates. It has not been built, and the row at ss_cold
is listed in signoff/pending as ``crossed_segment_ss_cold``.
