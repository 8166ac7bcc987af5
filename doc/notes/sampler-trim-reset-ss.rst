Slicer trim range at ss on the extraction
=========================================

1. Design
---------

The slicer's integrating nodes ``xp`` and ``xn`` both rise to vdd in every
decision and are pulled back to vss by the reset NMOS while clk is low. The
trim banks and the fixed load put 55 to 190 fF on each node, so the reset
must discharge that within half a strobe period.

2. Cause
--------

The first extraction of the drawn dq_sampler gave a trim range at dq of
74.8, 39.7 and 71.3 mV at tt, ss and ff in the first sampler bench of
signoff/dq_sampler.toml, against 94.2, 76.7 and 87.7 mV on the schematic
and the 45 mV of row trim_range. That bench drove the sampler alone from
ideal sources through 40 and 50 ohm; every figure in this note comes from
it. The extraction adds about 24 fF of wire to
each integrating node and 20 fF to ``clkb``, against the 2 fF estimates of
the schematic. At ss a waveform of the extracted run showed ``xp`` still at
250 mV at the next clock edge with the code at -32, after a reset from 1.1 V
that had taken 500 ps. A node that starts its integration high wins early,
which cancels most of the delay that the trim's extra capacitance adds, so
the range shrank. Runs of the extracted netlist at ss with parts of the wire
capacitance taken out confirmed it: without the wire on ``clkb`` the range
rose to 64 mV, without that on ``xp`` and ``xn`` to 58 mV, and without any
wire to 93 mV.

3. Attempts
-----------

Each attempt edited the extracted netlist of the first layout and ran the
sampler bench at ss.

1. As drawn, with the schematic's sizes (2 um reset NMOS, 4 um and 2 um
   clock inverter): 39.7 mV, below the 45 mV limit.
2. Reset NMOS at 4 and 6 um alone: the reset was complete, but the heavier
   ``clkb`` slowed the clock edges, and the decisions depended on their
   history. The even slicer calibrated to code -17 and the odd slicer's code 0
   trip point moved by 31.8 mV between two searches.
3. Reset NMOS at 4 um and the clock inverter doubled (8 um and 4 um): 79.8 mV
   at ss, and 84.3 and 76.8 mV at tt and ff, with both slicers within 1 mV of
   each other. The clock inverter doubled alone gave 56.7 mV at ss.

4. Fix
-----

The schematic takes the sizes of the third attempt, and the slicer's layout
draws them. The redrawn block gave 83.8, 79.8 and 76.8 mV in that bench.
The sampler bench is now the lane's offset deck, with the real pad, ladder,
clock buffers and deserialiser loads, and gives 82.7, 81.0 and 75.5 mV on
the extraction (doc/dq_sampler_layout.rst). The other extracted figures are
in doc/dq_sampler_compare.rst.
