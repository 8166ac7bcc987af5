Flow CPU time of rx_top
=======================

The plan gives the logic bench and the flow 15 CPU minutes together. The
first flow run of ``rx_top`` (``flow/run.py`` in ``build/flow``, one thread)
used 20 CPU minutes before detailed routing began. Detailed routing took 39
CPU minutes for its first pass and 27 for its second, and the run was stopped
after 100 CPU minutes (102 minutes of wall time) in its third pass, so it gave
no routed figures. Synthesis gave 18,792 cells, of
which 2,547 are flip-flops, on 291,000 um2 of cell area.

The CPU time of the stages up to global routing is given below.

====================  =========  =============================================
Stage                 CPU s      Note
====================  =========  =============================================
Synthesis             96         Yosys with read_slang
Floorplan             34
Placement             227        global placement 118 s
Clock tree            60         with the repair on the built tree
Global routing        796        pin access 576 s, repair 62 s
====================  =========  =============================================

Pin access runs twice, before global routing and again before detailed
routing, and costs about 30 ms for each instance. It does not depend on the
congestion (the busiest layer, Metal2, was 38% used after global routing).
The first pass of detailed routing left 7,532 violations and the second 3,213,
nearly all of them shorts and spacing on Metal2, which carries nearly half of
the wire. The rx_deser2 run on the same settings routed clean in its fourth
pass, so the Metal2 violations come with the cell density of the larger
netlist. A lower PLACE_DENSITY than 0.65 is the next setting to try.

The cost follows the cell count, so the flow fits its budget only with a
smaller netlist. The largest register groups are the 4-deep, 128-bit data
FIFO (512 flip-flops and a 128-bit output register) and the eight
``rx_deser2`` stages (376 flip-flops).
