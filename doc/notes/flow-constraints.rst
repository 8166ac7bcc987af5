Flow of the receiver logic
==========================

``rx_top`` and the modules under ``rtl/`` pass through the kit's stock
OpenROAD flow (ORFS, platform ihp-sg13g2) from ``flow/run.py``. Yosys reads
the sources through ``read_slang``, and the flow runs on one thread in
``$SIGNOFF_DIR/orfs`` or ``build/flow``. The script then reads the flow's
own reports and prints the worst setup and hold slack and the routing and
antenna violations. A missing report, a figure that cannot be read, or a
disagreement between the metrics file and the final timing report stops it
with an error.

The clocks and port budgets of ``flow/rx_top.sdc`` are given below.

========================  =========  ============================================
Item                      Value      Note
========================  =========  ============================================
clk (word clock)          10 ns      APB, controller and analog control ports
wclk (strobe domain)      5 ns       gate_open, d_even, d_odd, pd1, pd2
Clock uncertainty         0.10 ns    setup, and 0.05 ns for hold
Derate                    0.95/1.05  early and late, cells and nets
Input delay               30 %       of the port's clock, 0.1 ns minimum
Output delay              30 %       of clk, 0 ns minimum
Driver and load           buf_4      10 fF on every output
========================  =========  ============================================

clk and wclk are asynchronous groups. Every path between them passes a
two-stage synchroniser, a Gray count, or a FIFO word that the word clock reads
only after its synchronised count or the quiet flag. ``rst_n`` is timed in the
word clock only, because wclk is stopped while it is asserted.

Port delays count from the mean clock arrival at the registers
(``at_mean_arrival`` of the sign-off tool's ``sdc.tcl``), as the sign-off
tool does for a block. The arrival exists only once the tree is built, so
the stock repair after clock tree synthesis is skipped and
``flow/post_cts.tcl`` sources the SDC again before it repairs. Before this,
the ports were timed from the ideal clock, and every output of the word
clock lost the tree's 1.5 ns of latency at the slow corner.

The flow repairs at both Liberty corners of the platform (slow 1.08 V 125 C,
fast 1.32 V -40 C) with a hold margin of 50 ps, and the figures are the worst
of the two. The clock tree uses clusters of 8 for the fanout limit, and the
routing tracks lie on the cells' grid (0.48 um in x, 0.42 um in y).
