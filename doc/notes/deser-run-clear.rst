rx_deser2 group count clear
===========================

The group count of rx_deser2 must be cleared while run is low, and without a
wclk edge, because none follows the last group of an isolated burst. The first
version listed ``negedge run`` beside ``negedge rst_n`` in one ``always_ff``.
Yosys (read_slang) rejected it with "multiple asynchronous loads unsupported".

Both were merged into one clear, ``clear_n = rst_n & run``. Written as a
continuous assignment, this left ``fill`` unknown in Icarus when the simulation
started with reset and run both low, because ``clear_n`` never fell after time
zero and every later word was X. ``clear_n`` is now assigned in
``always_comb``, which runs once at time zero, so the count is cleared in that
case too.

Both faults were shown by ``yosys -p "read_slang rtl/rx_deser2.sv; synth -top
rx_deser2"`` and by a scratch Icarus testbench that swept slip from 0 to 15
over 12 groups and compared every word. The scratch testbench is not kept in
the repository. The deser bench exercises the fixed version in d_cosim.
