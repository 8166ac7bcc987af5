Delay-line fine steps during an edge
====================================

Fine codes may change at any time, so a step of the fine loads must move an
edge in the output tail and never make or lose one. benches/dcdl_edge.sp
runs coarse code 4 with ten strobe pulses and moves all fifteen fine bits
together, from 0 to 15 and back, from a logic driver. The first version of
the deck placed its two steps at fixed times that fell between output edges
at every corner, so it never stepped the code during an edge.

The deck now makes nine steps 1.35 ns apart, 100 ps later in each strobe
period than the one before, so the steps cover 0.4 to 1.2 ns after a rising
input edge and some of them land inside a rising edge in the tail at every
corner. With the resized cell it counted 10 output edges for 10 input edges
at ss and at ff (``signoff sim build/dev-dcdl.toml dcdl_edge``, schematic).
Reruns of the same decks that recorded the tail, with the fine loads 2%
wider than in the final cell, showed two steps at ff and three at ss falling
between the mid-supply crossings of ret0 and of the output on a rising
edge.
