Coarse codes loaded after the arm
=================================

The logic bench counts every coarse select change that the analog blocks see
while a burst is in flight. The first full training on the model at tt showed
three, all from one load of the stage 1 lock code: the dcdl coarse select
moved from cell 14 to cell 9 inside the first group of a burst.

The loop let a coarse code follow its position whenever ``gap`` was high, and
``gap`` fell only one cycle after ``read_arm`` rose, because it was decoded
from a registered idle count. The decoders add one more register, so a coarse
change made in the cycle after the arm reached the selects two cycles later,
which is when the controller may send the first preamble edge.

``read_arm`` now clears ``gap`` at once (``rtl/rx_loop.sv``). The last coarse
change then reaches the selects one cycle before the preamble at the
earliest, and every model case of the logic bench since has counted no
change with a burst in flight.
