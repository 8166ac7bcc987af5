Deserialiser release and slicer latency
=======================================

The first transistor lane delivered all 17 words at the typical corner, but
every word was two bits late: bit 0 of each burst landed in word bit 2, and 134
of the 272 bits compared were wrong. The deserialiser bench had driven q_even
and q_odd as if each decision were taken at the edge after it, with bit 0
decided at strobe edge 1. In the lane a slicer resolves and latches its
decision after its own clock edge, and at N1 = 2 bit 0 is decided at edge 2.
With the divider released at the first clk_e edge of a burst, the first group
therefore held the decisions of strobe edges 1 to 4, which are the last two
preamble bits and bits 0 to 5, and the isolated BL16 read lost bits 14 and 15.

The release now passes two clk_e flip-flops, so the first group holds the
decisions of edges 2 to 5, and the lane predicts the slip from the edge that
sampled the first register bit. The deser bench drives each sample so that it
reaches the register one edge after the slicer's clock, as in the lane.
