dcdl_q minimum delay at the slow corner
=======================================

Stage 2 locks four equal dcdl_q segments to one strobe period, searching up
from the lowest code. At the slow corner the four segments take 1,430 ps at
their lowest code in the stage 2 training run, against the 1,250 ps period,
so there is no lock point and the lane stops before its transistor run. The
same happens at 2.0 Gb/s at the typical corner, where the four segments take
1,009 ps against a 1,000 ps period. The plan allows 250 ps for one segment at
its lowest code at ss, and the segment takes about 357 ps there with its real
loads (the next segment and a clock buffer).

Most of the minimum delay is the fixed part of the line: the turn and return
gates of the first coarse cell and the two inverters of the output tail that
carry the fine loads. A segment built for a quarter period needs a shorter
fixed path (for example the tail's fine loads on the return node alone, with
a single output inverter) before the slow corner can lock. The cell is not
changed yet, and the rows that need the slow corner stay pending.
