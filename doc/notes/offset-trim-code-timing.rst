Sampler trim: code changed before its slicer has discharged
===========================================================

In the first version of the one-run offset bench the odd slicer's successive
approximation at ss ended at code 16, although code 0 put its trip point within
1 mV of vref. The first decision taken after each code change was wrong, and
only that one (schematic, ss, 1.14 V, 105 C). The code was changed 0.7 ns after
the source clock edge, while the slicer's clock was still falling. A bank that
is switched off before its integrating node has been pulled to vss keeps the
charge of the high node, so its bottom plate ends near -0.5 V when the reset
pulls the node down. During the next evaluation the bottom plate rises through
the forward-biased drain junction of its switch, the bank still loads its node,
and the slicer decides as if the old code were in place.

The bench now changes a code 375 ps into the reset of its own slicer, and the
approximation at ss ends at codes -1 and 0 with residuals of -0.49 mV and
-0.64 mV at the pad. The calibration logic must do the same, either by
loading the trim register while its slicer is in reset or by dropping the
first decision after every change.
