Lane operating point
====================

The first stage 1 training deck failed its operating point at one dcdl code
(77) with "timestep too small" at the ESD diode of a DQ pad. That pad was
instantiated in the deck with nothing driving it. The training deck now
places only the two strobe pads, and the reference deck only the DQ pad.

The operating point of the whole lane then converged, but only after dynamic
gmin stepping, and took 150 s of CPU, longer than the first 7 ns of the
transient. Every lane deck now starts with ``uic`` after an idle lead-in of
2 to 5 ns, during which the supplies are on and the strobe and data are idle.
The gate has no reset, so its ``open`` port is started low with ``.ic``.
