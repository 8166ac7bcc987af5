PRBS error count path of rx_top
===============================

In the first flow run of ``rx_top`` (``flow/run.py`` in ``build/flow``, RTL of
commit f7ca4f7), the worst setup slack after global routing and its timing
repair was -0.10 ns at the slow corner, on 14 endpoints with a total of
-0.55 ns. Hold slack was +0.063 ns at the fast corner. The worst path runs in
the word clock from ``prbs.checker_state[46]`` to ``prbs.errors[15]``, with
9.3 ns of logic between the clock pins.

In one cycle ``rx_prbs`` expands each DQ's checker state into its 16
expected bits, compares them with the word, counts the mismatches of each DQ,
sums the eight counts, and adds the sum to the 32-bit error counter and to
the DQ's own 16-bit counter with its saturation compare. Timing repair
cannot shorten this chain by the 0.1 ns that is missing at 1.08 V and 125 C
with the 5% late derate.

Registering the eight mismatch counts and adding them one cycle later removes
the adders from the compare path. The figures come from ORFS's own global
routing report, before detailed routing and extraction.

The counters now saturate on the carry out of one add instead, which takes
the compares out of the path without a register stage and leaves every
count on its former cycle (``logic-size.rst``, section 4).
