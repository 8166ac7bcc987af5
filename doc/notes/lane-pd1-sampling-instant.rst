PD1 sampling instant
====================

Stage 1 training first aimed the PD1 clock at the strobe crossing as seen at
the PD1 preamplifier output, then walked the dcdl code one step at a time
until PD1 changed its decision. At the typical corner PD1 still read the
strobe as high when its clock edge came 400 mV (differential) before the
crossing, and the walk ran 30 codes before the decision changed. The
StrongARM slicer with its 55 fF integrating-node capacitors resolves about
180 ps after its clock edge, so its effective sampling instant lies that much
later than the clock.

The search now finds the code that puts the PD1 clock on the crossing, probes
0.45 UI each side of it, where the decision is monotonic in the code, and
splits that window until PD1 changes its decision. The data slicers are the
same cell behind the same clock buffer, so the same offset applies to them
and the lock point stays on the bit boundary as they see it.
