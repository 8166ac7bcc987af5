Delay-line fine loads at kit sizes
==================================

1. Design
---------

Each fine load of stage 1 is a transmission gate onto a PMOS capacitor whose
n-well is tied to vss, with a small NMOS that holds the capacitor node at vss
while the load is off. Eight loads sit on ``ret0`` and seven on the tail's
first inverter output (``mid``). The capacitors on ``ret0`` are now 0.15 by
0.16 um and those on ``mid`` 0.225 by 0.505 um.

2. Cause
--------

The capacitors on ``ret0`` were 0.113 by 0.23 um, below the 0.15 um minimum
Activ width of the SG13G2 layout rules (Act.a), and those on ``mid`` were
0.227 um wide, off the 5 nm drawing grid. The kit's PSP model takes any
width and uses its 0.15 um minimum only for the source and drain areas, so
no simulation showed it. tests/test_cells.py now resolves the size of every
device below each cell that signoff/rx.toml lists, with its instance values,
subcircuit defaults and .param lines, and fails on any finger width, length
or grid point that the layout rules do not allow. Before the fix it found
these 15 capacitors of the delay line and no device in any other cell. The
rhigh PCell lists a 0.96 um Lmin but draws shorter bodies, so the test takes
the 0.50 um SalBlock length of rule Rhi.f, which the 0.5 um segments of the
reference ladder meet.

3. Fix
------

Most of each load's charge is the junctions of its switch pair and hold
device, and the capacitor adds a small share, so at the minimum width the
length is left to trim the load. Static decks of the first cells of the
line with the lane's loads (``static_delay`` of rx/dcdl_boundary.py, codes
1,0 and 1,15, schematic) gave the fine ranges below for each size of the
``ret0`` capacitors.

==============  ========  ========  ========
Size (um)       tt (ps)   ss (ps)   ff (ps)
==============  ========  ========  ========
0.113 x 0.23    108.27    149.08    76.97
0.15 x 0.13     106.22
0.15 x 0.15     107.74
0.15 x 0.155    108.10    148.75    76.89
0.15 x 0.16     108.45    149.23    77.12
==============  ========  ========  ========

A longer fine range lowers the least step at tt, the boundary step that sets
the monotonic row, and a shorter one raises the largest step at ss, which is
within 0.71 ps of the 15 ps row. 0.16 um keeps both within 0.2 ps at every
corner. The capacitors on ``mid`` keep their area at 0.225 by 0.505 um, which
moved no delay of those decks by more than 0.001 ps.

4. Results
----------

The table below compares the dcdl bench on the cell before the fix (commit
5005439) and after it, each run by ``signoff sim signoff/rx.toml dcdl
--corner CORNER`` on the schematic. The device count is unchanged, and the
Newton iterations of each corner agree within 25 (45,769 to 51,152), so the
differences in CPU time come from the load of the shared machine.

=======  ===========  ===========  ===========  ===========  ==========
Corner   Cell         fine_step    Least step   Range        CPU
                      (ps)         (ps)         (ps)         (s)
=======  ===========  ===========  ===========  ===========  ==========
tt       before       8.50         1.37         3,556.3      213
tt       after        8.53         1.20         3,556.5      221
ss       before       14.29        6.27         5,075.7      232
ss       after        14.30        6.14         5,075.8      230
ff       before       5.83         2.44         2,552.4      269
ff       after        5.86         2.28         2,552.6      217
=======  ===========  ===========  ===========  ===========  ==========

Every step stays positive and within the fine_step row at every corner. The
largest step at ss is the step from fine 14 to 15 of coarse 31, where the
measured delay of code 31,15 meets the delay of code 31,14 taken from the
reference profile, as before the fix.

The fault tests/faults/dcdl_last_load_on_mid.patch was regenerated for the
new sizes. On a copy of the tree ``rx.dcdl_boundary --corner ss`` gave a step
of 10.64 ps from code 0,15 to 1,0 on the clean cell (10.79 ps before the fix)
and 17.50 ps with the patch (17.54 ps before), so the fault still fails the
fine_step row.
