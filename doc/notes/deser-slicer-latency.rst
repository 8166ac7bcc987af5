Deserialiser release and slicer latency
=======================================

The first transistor lane delivers all 17 words at the typical corner, but
every word is two bits late: bit 0 of each burst lands in word bit 2, and 134
of the 272 bits compared are wrong. The deserialiser bench had driven q_even
and q_odd as if each decision were taken at the edge after it, with bit 0
decided at strobe edge 1. In the lane a slicer resolves and latches its
decision after its own clock edge, and at N1 = 2 bit 0 is decided at edge 2.
With the divider released at the first clk_e edge of a burst, the first group
therefore holds the decisions of strobe edges 1 to 4, which are the last two
preamble bits and bits 0 to 5, and the isolated BL16 read loses bits 14 and 15.

The fix is a release one clk_e edge later, so that the first group holds the
decisions of edges 2 to 5. A hand-written deserialiser with that release read
five words without error on its own bench, but delivered no word at all in
its first lane run, and the cause is not found yet. The lane of this landing
keeps the first deserialiser, so the typical-corner PRBS rows stay unmet.
