One rx_deser2 in each deser deck
================================

The first deck for N1 of 2, 3 and 4 held three deserialisers, each with its
own rx_deser2 in d_cosim. ngspice started the first Icarus simulation and
refused the other two with "This VVP simulation has already run and can not
be reused", followed by "mismatched XSPICE/co-simulator input counts: 15/0",
because one ngspice process can hold only one Icarus simulation.

Each N1 now has its own deck with one deserialiser and one rx_deser2
(benches/deser.sp for N1 = 2, deser_n3.sp and deser_n4.sp). The three decks
share the clock and slicer-output stimulus and differ only in the timing of
the gate's open flag and in the slip.
