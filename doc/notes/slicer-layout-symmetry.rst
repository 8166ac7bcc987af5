Slicer layout wiring symmetry
=============================

1. Design
---------

The slicer layout (layout/sampler_slicer.py) is mirror-symmetric about its
vertical axis except for the SR latch, the bit inverters and the fixed unit
on ``xp``. Horizontal wiring runs on Metal2 tracks and vertical wiring on
Metal3 columns, so every pair of differential nets (``xp``/``xn``,
``outp``/``outn``, ``inp``/``inn``) takes two tracks. The trim switches sit
under their own bank plates, with their drains stacked straight up to
Metal5.

2. Cause
--------

Three choices in the first drawing, which passed DRC and LVS, gave Magic
extractions that were not symmetric:

- The ``xp`` track lay next to the ``tail`` track and the ``xn`` track next
  to a ``vdd`` track. Tail moves at the start of evaluation, so the
  mismatch couples straight into the integrating nodes.
- The ``inn`` gate track lay next to the ``clkb`` track that drives the
  tail gates, which made the clock kick back more onto one input.
- The trim switches stood in one row under the largest bank and reached
  the smaller plates over Metal4 lines of up to 15 um under the other
  plates. A switched-off bank leaves its bottom plate floating, and
  whatever that plate couples to stays in series with the bank, so the
  smallest bank kept most of its capacitance when switched off.

3. Fix
------

Each net of a pair now lies between the same neighbours over mirror-image
spans. ``xp`` and ``xn`` are placed between the two ``vdd`` shields, the
input gate tracks are placed between ``vdd`` shields, the input pair
follows the order ABBABAAB so that one unit of each side stands next to a
dummy, and each switch is placed under its own plate. The table below
gives the extracted wiring capacitance of the affected nets (fF) before
and after.

=====================  ==========  ==========
Coupling               Before      After
=====================  ==========  ==========
xp to tail             3.93        2.30
xn to tail             2.45        2.30
inp to clkb            0.36        0.32
inn to clkb            1.04        0.34
bp0 total              3.99        1.03
bp5 total              12.94       9.48
=====================  ==========  ==========
