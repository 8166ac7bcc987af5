Fine tables of the lines
========================

The first fine deck of the model fits stepped the fine code of dcdl and
dcdl_q by one load at each clock edge inside a single run, each load switched
on 0.2 of a period before the edge that measured it. At tt the table reached
62 ps at code 15, against a coarse step of 112 ps. A run of the whole line at
static codes (4/0, 0/15 and 4/15, schematic, tt) then gave 103 to 108 ps for
the full fine range, so the stepped run read about 60% of the static
increments. A later stepped run at ss, with a 700 ps period and each load
switched 245 ps before the edge that measured it, still read short, so
settling time alone does not explain it, and the cause is not established.

The fine deck now measures static codes 0, 5, 10 and 15 of both lines,
one copy of the line for each code, and joins them by straight lines. The
check deck runs dcdl_q at 1/15 directly and the fit prints the table's error
there (under 1 ps at every corner). The loop changes fine codes while the strobe runs,
so the delay that a code gives on the first edges after a change is worth a
transistor run of its own.
