Hand-written strobe gate
========================

1. Design
---------

dqs_gate is built from five true single-phase flip-flops and two C2MOS
latches, with no scan and no unused reset. It has 155 devices, against 344 in
the standard-cell gate that it replaces (``dqs_gate_stdcell`` in
cells/dqs_gate_stdcell.sp up to commit c7e2f35). The ports and the function are unchanged.

The arm latch and the open latch are transparent while the strobe is low, so
open only moves between strobe pulses and gated never carries a clipped pulse.
Both latches store their state on their own output node while the strobe is
high, which is at most one strobe pulse. The counter and the done flip-flop
are cleared while open is low by one PMOS on their dynamic node, because their
clock (gated) is then low. A weak keeper holds each cleared flip-flop through
the wait between arm and the first preamble edge.

Bit 3 of the counter sticks once set, so bits 2 to 0 wrap every 8 edges and
the compare with len matches again exactly BL/2 edges after each decision.
This gives the seamless decisions for len of 8 to 15. A len below 8 decides
once only.

2. Bench results
----------------

The table below gives the dqs_gate bench at each corner (schematic, runs
build/signoff/gate-tt, gate-ss and gate-ff). The bench drives an isolated
read, a seamless pair and a second isolated read with len = 10. The last read
is armed 1 ns before its first preamble edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - edges of the isolated, seamless and isolated reads
     - 11, 19, 11
     - 11, 19, 11
     - 11, 19, 11
   * - shortest gated pulse (ps)
     - 640.7
     - 650.6
     - 630.6
   * - arm to open (ps)
     - 365
     - 507
     - 265
   * - last gated fall to open fall (ps)
     - 36
     - 56
     - 26
   * - gate supply current (uA)
     - 79.3
     - 73.2
     - 86.3

The standard-cell gate on a copy of the same bench at tt (run
build/signoff/gate-old-tt) passed the same counts with 168 uA of supply
current, and its run took 77 CPU s against 34 s for the hand-written gate.
Both runs include the strobe receiver.

3. Start-up state
-----------------

The first version came up open. Its open latch stored the inverse of open, and
with ``.ic v(open)=0`` the operating point found the latch node low, so open
rose at the start of the run and the bench read the arm-to-open delay as
-2 ns. The edge counts still passed, because the strobe was idle until the
first read. Both latches now store the low state of arm and open on their own
node, and the done flip-flop is cleared by open, so a start from all nodes at
0 V (the lane's uic) also leaves the gate closed.
