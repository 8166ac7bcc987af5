dq_sampler layout
=================

1. Design
---------

dq_sampler is drawn by two klayout.db scripts, layout/dq_sampler.py for the
block and layout/sampler_slicer.py for the slicer that it places twice.
``make layout`` writes build/layout/dq_sampler.gds and ``make layout-plot``
draws doc/plots/dq_sampler_layout.png from it. The block is 112.1 by 55.5 um
(6,222 um^2), and each slicer 53.9 by 30.1 um.

The preamplifier sits in its own n-well and ntap ring at the top, inside a
ptap ring that separates it from the slicers' clocks. The calibration
changeover and its switches are placed to its left. The even slicer is
placed at the lower left and the odd slicer, mirrored about the block's
vertical axis, at the lower right. pre_p and pre_n drop on the axis and run
symmetrically to both slicers between grounded Metal2 tracks, and clk_e and
clk_o enter at the block's outer edges, away from the preamplifier.

The following choices are made for offset and matching.

=========================  ==============================================================
Part                       Drawing
=========================  ==============================================================
Preamp input pair          two 12 um halves a side in A B B A order on the block's axis,
                           a dummy finger at each end tied to vdd
Preamp loads               the two rppd resistors side by side, drain tracks of equal length
Slicer input pair          four 4 um units a side in A B B A B A A B order, a dummy finger
                           at each end, the tail in two halves either side of the pair
Slicer latch and resets    left half mirrored about the slicer's axis, clkb on the axis
Trim banks                 the xp and xn banks mirrored about the slicer's axis, each bank
                           on one Metal5 plate with its switch beneath it, one TopMetal1
                           sheet joining the top plates of each side
=========================  ==============================================================

2. Sign-off of the drawn block
------------------------------

signoff/dq_sampler.toml includes the locked signoff/dq_sampler.limits.toml
and holds dq_sampler alone, with its layout and schematic. Its DRC runs the
kit's KLayout deck, its LVS Magic's extraction and netgen, and its
extraction is capacitance only. Its sampler bench is the lane's offset deck
(benches/offset.sp), whose pad node is the dq input. The deck drives the pad
from 40 ohm, takes vref from the reference ladder, clocks the slicers through
their clock buffers and loads them with the deserialiser's first flip-flops,
which stay schematic. It measures each slicer's trip point at code 0, -32
and +31.

A local ``signoff run signoff/dq_sampler.toml`` on 4e3cfdd gave the results
below, all on the extracted layout. The trim range is the smaller of the two
slicers and the two directions.

======================  ===========================  ========
Check                   Result                       Limit
======================  ===========================  ========
DRC                     0 errors                     0
LVS                     match                        match
Extracted wiring        536 fF                       none
trim_range, tt          82.7 mV at dq, extracted     45 mV
trim_range, ss          81.0 mV at dq, extracted     45 mV
trim_range, ff          75.5 mV at dq, extracted     45 mV
Layout fault            caught by LVS                caught
======================  ===========================  ========

The layout fault (tests/faults/preamp_half_on_wrong_drain.patch) drops the
drains of one in_m half of the preamp pair on the pre_n track, which LVS
refuses.

The extraction of the same run puts the wiring below on the block's main
nets, in fF.

==================  =========  ==================  =========
Net                 Wiring     Net                 Wiring
==================  =========  ==================  =========
in_p                9.5        in_m                9.1
pre_p               31.8       pre_n               32.5
xeven.xp            24.3       xeven.xn            24.6
xeven.clkb          21.7       clk_e               8.0
xeven.outp          10.7       xeven.outn          10.5
==================  =========  ==================  =========

3. Extraction in the lane
-------------------------

signoff/rx.toml gives dq_sampler its layout key, so the lane, model and
offset benches simulate the extracted block, PD1 included, while every other
block stays schematic with its estimated wire loads. doc/dq_sampler_compare.rst
sets the schematic and the extraction side by side at each corner. The
preamp's bandwidth falls from 3.3 to 1.9 GHz at tt with the 32 fF on each
output, the slicer's aperture widens by 6 to 10 ps, and the trim range falls
by a fifth to a quarter with the wire on the integrating nodes. The lane stays
error-free over its 272 bits at tt, ss and ff, and its sampling instants
move by 5 ps or less.

The first extraction missed trim_range at ss with 39.7 mV, because the
integrating nodes were not reset before the next decision.
doc/notes/sampler-trim-reset-ss.rst gives the cause and the three attempts.
The slicer's reset NMOS and clock inverter are now twice as wide in the
schematic and the layout.
