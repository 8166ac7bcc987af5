Sampler trim: unit too strong against the integrating node
==========================================================

The first trim moved code -32 to about -196 mV at the pad, with steps near the
ends of about 7.5 mV against a 4 mV limit. Its unit is the smallest cap_cmim
(about 2.1 fF), and the 64 units made up most of the capacitance on each
integrating node, so every unit moved a large share of the node and the ends
of the range compressed and stretched. A fixed cap_cmim of about 55 fF
(6 um x 6 um) is now placed on each integrating node, which dilutes the unit
without changing the code, the sign or the switches. The even slicer now
spans -99.8 mV (code -32) to +92.8 mV (code +31) at the pad, monotonic, with
steps of 1.8 mV to 5.1 mV (offset bench, tt, preamplifier gain 2.07). The
largest step is at the sign carry (code -1 to 0) and still exceeds 4 mV.

A gate-capacitor unit (NMOS with source and drain on the node and the gate on
the code bit) was tried as a smaller unit and rejected. The weak code
inverters cannot hold the gates against the node swing, so the units on the
complement side were partly lost, and code 0 moved by 38 mV while codes -1 and
+16 came out in the wrong order.
