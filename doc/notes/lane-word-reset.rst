rx_deser2 reset in the lane
===========================

With the new deserialiser the lane delivered no word at all, although wclk
rose once for each group and the word bus carried the right bits. The lane's
reset of rx_deser2 was held low from time zero and released at 1 ns. Icarus
fires an ``always_ff`` with ``negedge rst_n`` only on a falling edge, and none
came, so word_valid stayed unknown and never toggled. The deser bench had
passed because its reset started high and pulsed low.

The lane's reset now rises at 0.25 ns and falls at 0.5 ns, which gives the
falling edge, before the release at 1 ns.
