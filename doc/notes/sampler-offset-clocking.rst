Sampler offset bench: slicer clocking
=====================================

The first offset bench gave each slicer a single clock edge from rest, and the
odd slicer read a trim range about 18% wider than the even one (for example
-185 mV against -156 mV at code -32, referred to the pad). The odd edge came
just after the even slicer reset, and that reset pulls both preamplifier outputs
down through the input-pair overlap capacitance, so the odd slicer integrated at
a lower input common mode and a larger overdrive. In operation every edge falls
while the other slicer resets. The bench now runs both clocks at 800 MHz and
judges the first odd edge and the second even edge, after which the two slicers
read -196 mV and -200 mV at code -32 (offset bench, tt).
