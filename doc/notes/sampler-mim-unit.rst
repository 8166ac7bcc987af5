Slicer trim unit below the MIM area rule
========================================

1. Design
---------

Each slicer's trim is six binary banks of unit cap_cmim capacitors switched
between the integrating nodes, 63 units a side and one fixed unit on ``xp``.
The unit is now a 1.15 um square (1.3225 um^2, about 2.1 fF).

2. Cause
--------

The unit was a 1.14 um square, the MIM.a width minimum on each side, but its
area of 1.2996 um^2 misses the 1.30 um^2 that rule MIM.f sets for one MIM
device. The first DRC run of a single unit in the kit's KLayout deck reported
MIM.f, and TM1.a as well, because the PCell draws TopMetal1 only 0.06 um
beyond the MIM. tests/test_cells.py checked widths and lengths only, so it
passed the 1.14 um square.

3. Fix
------

The unit is a 1.15 um square, 1.8% more area, which the trim range absorbs.
The size check reads a least area for cap_cmim (MIM.f) and has a case for
the 1.14 um square. The top plates of one bank are joined by TopMetal1 wider
than 1.64 um, which meets TM1.a.
