Deserialiser framing, N1 from 2 to 4 and short gaps
===================================================

1. Design
---------

The divider is a two-bit Johnson count (j0 j1) on clk_e that steps 00, 10,
11, 01 from the first clk_e edge of a burst. load is high after every edge
that enters 01, so the first group is loaded on the third clk_o edge and holds
the decisions of clk_e edges -1 to 2, and each later group holds the next
four. Edges -1 and 0 never come, so the first two even and odd bits of a
burst are the slicers' idle outputs. Every burst has 3 + 8n gated edges (two
preamble edges, 8n data edges and the postamble edge), so the postamble edge
loads the last group and the count ends at 01.

The decision of clk_e edge k is data bit 2k - 6 + N1, so the first group
starts at bit N1 - 8, and rx_deser2 drops the first 8 - N1 bits. An isolated
BL16 read fills exactly three groups, and its bits 0 to 15 lie inside them for
every N1 from 0 to 8, so a partial last group never arises. The table below
gives the slip for the trained values of N1.

.. list-table::
   :header-rows: 1

   * - N1
     - first bit of the first group
     - slip
   * - 2
     - -6
     - 6
   * - 3
     - -5
     - 5
   * - 4
     - -4
     - 4

The block has 264 devices, against 298 before the change, because the two
release flip-flops and the clears of the load and word-clock flip-flops are
gone.

2. Clear and release
--------------------

The gate's open flag clears both bits while open and j0 are both low, and
nothing else. clk_e lags the gated strobe by about N1 UI, so when the gate closes,
one or two edges of the burst are still in the delay line and the count is at
10 or 11, which the clear does not touch. The postamble edge moves it to 01,
the clear turns that into 00, and the next opening releases it in the gap. No
clk_e flip-flop samples open, so the closing cannot race a clk_e edge at any
N1 or code. The clear holds the count statically through an idle gap of any
length, and a weak keeper holds it from the opening to the first edge.

rx_deser2 takes the open flag as run and reads it on each wclk edge. The
last group's wclk edge comes at least 2 UI after the gate has closed, so a
group seen with run low ends the burst and the fill count starts again with
the next group. The deserialiser has no reset of its own, so the lane and the
benches start the divider cleared with ``.ic`` on j0 and j1.

3. Shortest gap and arm window
------------------------------

The shortest gap between two reads that are not seamless is 5.625 ns
(4.5 tCK), from the end of one postamble to the first preamble edge of the
next read. Within it, arm may rise from 3 ns after the end of the postamble to
1 ns before the first preamble edge, a window of the gap less 4 ns. The early
end keeps the gate closed until the last word clock of the read before has
passed, and the late end covers the gate's arm-to-open delay (507 ps at ss).
A logic that raises arm on an edge of the 10 ns word clock therefore needs a
gap of at least 14 ns.

4. Bench results
----------------

The deser decks run an isolated BL16 read, a seamless pair and a second
isolated read, each 5.625 ns after the one before, with the gate flag opening
at the early end of the arm window. One deck is run for each N1 (deser,
deser_n3 and deser_n4), because one ngspice process holds only one rx_deser2.
Every deck delivered its 4 words with no wrong bit at tt, ss and ff
(schematic). The table below gives the margin from the last wclk edge of the
first read to the opening for the second (runs build/signoff/DECK-CORNER).

.. list-table::
   :header-rows: 1

   * - N1
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 2
     - 2026
     - 1884
     - 2123
   * - 3
     - 1401
     - 1259
     - 1498
   * - 4
     - 776
     - 634
     - 873

The deser supply energy over the seamless pair is 0.095 pJ/bit at tt,
0.083 at ss and 0.107 at ff. The N1 = 4 deck with the slip of N1 = 3 read
all 4 words wrong at tt, which shows that the check sees a slip one bit off.
