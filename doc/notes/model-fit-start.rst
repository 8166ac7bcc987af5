Start of the model's fit decks
==============================

The first line deck of the model fits started from uic, as the lane decks do.
With every node at zero the 32 forward gates and 32 return gates of dcdl
settle one after the other, and the line's output still moved 2.65 ns into
the run. The fit read that settling edge as the line's response to the strobe
and the coarse table came out wrong. A receiver-and-gate deck from uic read
the receiver 15 to 30 ps faster than from its operating point, because its
bias was still settling 1.5 ns into the run.

Every fit deck now starts from its operating point with the strobe in its
preamble state. ngspice's gmin stepping took 1,522 iterations (17.5 s of CPU)
to find the operating point of the receiver-and-gate deck, and source
stepping took 347 (4.2 s), so the decks set gminsteps=0. A run with fewer
source steps than the default (srcsteps=10) failed after 35,552 iterations and
is not used.
