Single-phase flip-flop clear and release
========================================

The first hand-written deserialiser read every word two bits late on its own
bench, exactly as the standard-cell version had done before its release was
moved. The clear of the single-phase flip-flop only forced the output node
high and cut its pull-down. The divider's clear is released just after a
clk_e rising edge, while clk_e is still high, and at that moment the
precharged node y was still high, so the output stage took d at once. The
Johnson count therefore moved one edge before the first counted edge.

The clear now also holds the first-stage node x high, which discharges y at
either clock level. A flip-flop released while its clock is high then keeps
its cleared output until the next rising edge.

The same bench (schematic) first failed at ss with five of five words wrong
in the odd bits. Its slicer-output sources changed 300 ps after the
unbuffered clock edge, which at ss is when the buffered clock reaches the
register, so the odd register took the new bit. The sources now pass the same kit gates as the
clocks.
