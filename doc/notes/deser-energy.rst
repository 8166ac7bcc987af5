deser supply energy
===================

The first deser clocked its eight load flops on every clk_o edge and used the
scan multiplexer of sg13g2_sdfrbpq_1 as the load enable. The deser bench at tt
measured 454 uA from the deser supply over 64 bits of burst B, which is
0.34 pJ/bit against the 0.2 pJ/bit budget of the plan.

The load register is now clocked by a sg13g2_lgcp_1 clock gate that passes one
clk_o edge per group. A gate placed only in the load path would delay the load
clock past the clock-to-Q of the odd register and break hold, so the odd
register is clocked through a second sg13g2_lgcp_1 with its gate input tied
high. This brought the figure to 411 uA, or 0.31 pJ/bit, at tt.

The remaining energy is the clocking of the four even, three odd and five
divider flops at 800 MHz (static current is 9 nA). The block stays above its
own budget of 0.2 pJ/bit, while the total of the plan keeps its margin to the
specification's 7 pJ/bit.
