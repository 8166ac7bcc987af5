Channel pad edge rate
=====================

The pad edge after the channel is slower than the 150 to 250 ps (10 to 90%)
that was first estimated. With the DRAM driver (40 ohm, 200 fF) and the pad
termination (60 ohm, 200 fF), a DQ step rises 10 to 90% of its one-UI level in
435 ps, with a largest slope of 1.26 mV/ps. The full 10 to 90% step takes about
1.0 ns, because the skin-effect part of the loss settles over several
nanoseconds. A toggling strobe reaches 39 to 306 mV on each leg with a slope of
1.1 mV/ps at mid-level (2.2 mV/ps differential).

The cause is the loss itself. A loss of 4 dB at 800 MHz puts the 3 dB bandwidth
near 500 MHz, so no causal channel with that loss gives edges near 200 ps. The
loss is the specification's, and the channel was kept. Blocks whose margins
assume the faster single-ended edge should be checked against the slopes above.

The figures come from ``rx.channel.pulse_response`` on the channel's .ac sweep
(0 to 40 GHz, 10 MHz steps) and were confirmed by an ngspice transient of
``dram_driver`` and ``channel`` into the same termination, driven by the PWL
files of ``rx.stimulus`` at the typical VDDQ of 0.6 V.
