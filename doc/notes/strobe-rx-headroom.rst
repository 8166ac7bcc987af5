Strobe receiver headroom
========================

In the first dqs_rx the diode loads of the PMOS pair were 2 um wide at minimum
length and carried about 230 uA each. They sat near 0.8 V, which left the
input pair about 70 mV of source-drain voltage, so it worked in triode. The
stage gain was near one, and a DC sweep of inp from -100 to +100 mV never
moved the output through mid-supply. The supply current was 0.8 mA.

The loads were widened to 4 um at 0.25 um length and the tail current was
lowered by a longer bias resistor. The loads now sit near 0.6 V, the pair is
saturated, and the output switches within a few millivolts of the built-in
offset. The same DC sweep and the ``dqs_rx`` bench at tt, ss and ff confirm
the fix.
