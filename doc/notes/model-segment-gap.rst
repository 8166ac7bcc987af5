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
lands on code 23, inside coarse cell 1, and both instants sit within 12 ps of
the centre. At ff the gap between codes 15 and 16 is 29 ps.

The cause is that the fine loads of the segment, now on its output, cover
about two thirds of its coarse step at every corner. The fine range of dcdl falls
short in the same way (129 ps against a 156 ps step at ss, 84 against 106 at
ff), although its coarse table reads 2 to 3% long in the model. The fix
belongs to the cells: a fine range of at least one coarse step at every
corner, or a coarse step of a segment short enough that a lock point at ss
always falls in reach of the fine loads.
