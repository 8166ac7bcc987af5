Gap between fine and coarse codes of dcdl_q at ss
=================================================

Stage 2 locks when four segments take one strobe period plus the PD2 decision
instant, so one segment must reach 320 ps at ss (t_p2 is 28 ps there). In the
model fitted at ss on the schematic netlist, a segment takes 222 ps at code 0
and 304 ps at code 15 (fine range 82 ps), then 356 ps at code 16, the next
coarse cell. The lock point falls inside that 51 ps step. The model then
locks at code 16, where the four segments are 170 ps longer than the period,
and puts the odd sampling instant 122 ps from the eye centre. At tt the
fine range (71 ps) also falls short of the coarse step (108 ps), but the lock
lands on code 23, inside coarse cell 1, and both instants sit within 17 ps of
the centre. At ff the gap between codes 15 and 16 is 29 ps.

The cause is that the fine loads of the segment, now on its output, cover
about two thirds of its coarse step at every corner (71 against 108 ps at tt,
83 against 134 ps at ss, 59 against 88 ps at ff). The line dcdl does not
show this: its fine range falls within 5 ps of its coarse step at every
corner (105 against 109 ps at tt, 129 against 134 ps at ss). The fix belongs
to the segment: a fine range of at least one coarse step at every corner, or
a coarse step short enough that a lock point at ss always falls in reach of
the fine loads.
