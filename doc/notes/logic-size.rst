Size of the receiver logic
==========================

1. Design
---------

``rx_top`` holds eight ``rx_deser2`` stages, the data and vote FIFOs, the
PRBS generator and checker, the slicer offset search, the training
sequencer, the loop filter, the code decoders and the APB register block.
The CPU time of the flow grows with the cell count (``flow-cpu.rst``), so
every group was read for logic that does no work. Two groups were made
smaller, the offset search (``rx_offset_cal``) and the PRBS counters
(``rx_prbs``). No register, status, count or code changes at any cycle.
Every figure below comes from synthesis or from the logic bench on the
model, and none from a schematic or a layout. The tree before the changes
is ea9b0fd and the tree after them is ca8d65b.

2. Synthesis
------------

The total comes from the flow's own synthesis step (ORFS target ``synth``,
Yosys with ``read_slang`` and the ``abc_speed`` script on the kit's typical
Liberty, flattened), run from the work tree as below. It takes 62 to 70
CPU seconds.

.. code-block:: sh

   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk FLOW_DIR=$PWD/flow \
     FLOW_TOP=rx_top FLOW_SOURCES="$(ls $PWD/rtl/*.sv | tr '\n' ' ')" \
     WORK_HOME=$PWD/build/synth NUM_CORES=1 synth

The flattened netlist keeps no groups, so the groups come from a second
synthesis that keeps the hierarchy and maps onto the same Liberty without
the flow's buffering. Its totals are therefore lower than the flow's.

.. code-block:: sh

   LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
   TMPDIR=/tmp yosys -p "read_slang $(ls rtl/*.sv | tr '\n' ' ') --top rx_top --keep-hierarchy; \
     hierarchy -check -top rx_top; synth -top rx_top; dfflibmap -liberty $LIB; \
     abc -liberty $LIB; opt_clean; stat -liberty $LIB"

The 18,792 cells of ``flow-cpu.rst`` came from the sources of f7ca4f7, and
ea9b0fd gives 19,168. The flow's synthesis gives the totals below
(``synth_stat.txt`` in ``build/synth-ea9b0fd`` and ``build/synth-ca8d65b``).

=====================  ===========  ===========
Item                   ea9b0fd      ca8d65b
=====================  ===========  ===========
Cells                  19,168       17,656
Flip-flops             2,552        2,450
Buffers                2,756        2,489
Cell area              295,713 um2  277,633 um2
=====================  ===========  ===========

The hierarchical synthesis gives the groups below (``build/groups-ea9b0fd.log``
and ``build/groups-ca8d65b.log``). Groups whose source did not change moved
by up to 21 cells, which is the scatter of the mapping.

========================  ==========  ==========  ==========  ==========
Group                     Cells       Cells       Flip-flops  Flip-flops
                          ea9b0fd     ca8d65b     ea9b0fd     ca8d65b
========================  ==========  ==========  ==========  ==========
rx_offset_cal             3,270       2,155       374         272
rx_prbs                   2,532       2,419       277         277
rx_train                  1,923       1,902       241         241
rx_fifo, data (128 bits)  1,592       1,592       661         661
rx_deser2, eight          1,543       1,543       288         288
rx_regs                   1,175       1,158       231         231
rx_loop                   1,040       1,032       97          97
rx_top, own logic         776         770         120         120
rx_decode                 456         456         187         187
rx_fifo, vote (10 bits)   177         177         71          71
rx_pd_vote                49          49          20          20
Total                     14,533      13,253      2,567       2,465
========================  ==========  ==========  ==========  ==========

The flow's area script (``ABC_AREA=1``) was tried once on ea9b0fd
(``build/synth-ea9b0fd-area``). It gave 20,211 cells on 277,000 um2, more
cells than the speed script, so it is no way to a smaller netlist.

3. Offset search
----------------

The search of ``rx_offset_cal`` tries the lowest and the highest code in
steps 0 and 1 and then halves the range from -32 to 31 in steps 2 to 7.
Five changes take out logic without changing a code or a flag.

- PD1's odd slicer runs on the even slicer's code, and its tally was loaded
  from the even slicer's tally, so its low, high and failed values equalled
  the even slicer's on every cycle. One search now serves both, and bit 17
  of ``CAL_FAIL`` repeats bit 16 as before.
- A tally sums at most 15 observations (``bursts`` is 1 to 15) of -4 to +4,
  so it needs 7 bits instead of 8.
- The six halvings narrow 63 codes to 1, so a slicer still
  searching spans 3 codes or more before step 7 and 1 or 2 at step 7. The
  compare of high - low against 1 is replaced by "not failed, and either
  not step 7 or low and high of equal parity".
- On every path of the search the midpoint (low + high) / 2, rounded down,
  equals the high code with the tested bit cleared and every bit below it
  set (step 2 gives -1). A failed slicer has low equal to high and keeps
  it. The 7-bit adder of each slicer is replaced by this masking.
- Once the trial comes from the high code, the low code is needed only for
  its parity at step 7. A failed slicer ends with low equal to high, so the
  result that was low or high by the failed flag is always the high code.
  Each slicer now keeps one bit of its low code instead of six.

The last three rules were checked against the former search on all 256
sequences of the eight decisions, failed slicers included. The trial code,
the result and the failed flag agreed after every step. The former and
present ``rx_offset_cal`` and ``rx_prbs`` were also run side by side in
Icarus for 40,000 cycles of random starts, cancels, observations and PRBS
words. The 90 searches in that run ended on
63 different codes, and no output differed on any cycle.

4. PRBS counters
----------------

The per-DQ counters and the error counter saturate. Each one used to
compare the count with its limit less the word's mismatches before it
added them. It now adds once with one more bit and saturates on the carry
out. A SAT proof in Yosys showed both forms equal for every count and
every mismatch value. The count of checked bits grows in steps of 16, so
its four low bits, always zero, are no longer stored. Synthesis had
already found them constant, so the step saves no cell.

The count path cannot be narrower. A DQ's mismatches (0 to 16) need 5 bits
and a word's total (0 to 128) needs 8, and the counters have the widths of
their register fields. A register stage after the eight mismatch counts
would add 40 flip-flops and show every count one word clock cycle later.
The carry-out form already shortens the path, as the table below shows.
The arrival times come from OpenSTA on the flow's synthesis netlist with
the slow Liberty (1.08 V, 125 C), the 5% late derate and the flow's SDC,
without wires or a clock tree, so they compare the two trees and are not
the routed figures.

============================  ==========  ==========
Endpoint group                ea9b0fd     ca8d65b
============================  ==========  ==========
``prbs.errors``               8.27 ns     8.08 ns
``prbs.dq_errors``            6.62 ns     6.46 ns
``prbs.word_errors``          6.58 ns     6.59 ns
============================  ==========  ==========

The path into ``prbs.errors`` stays the worst path of the word clock in both
netlists, and it gains 0.19 ns, more than the 0.10 ns that it missed after
global routing (``flow-prbs-count-path.rst``). No stage is added.

5. Read FIFO
------------

A BL16 burst gives one 16-bit word per DQ, and seamless bursts give one
every 10 ns at 1.6 Gb/s, the rate at which the 100 MHz word clock reads.
A word is committed one wclk edge after it is complete. Its Gray write
count passes two synchroniser stages, and the next edge reads it, so the
read comes at most 30 ns after the commit. Because writes come no faster
than reads, a word that waits for the word before it is still read within
30 ns. A slot is written again four words, or 40 ns, after its commit.
With three slots it would be written again at 30 ns, as the latest read
samples it, so four is the smallest depth. The output register cannot go
either, because the checker, the training and the offset search take the
word one cycle after the read, at up to 40 ns, when the slot may already
hold a new word. The width is one word of every DQ. The FIFO is therefore
unchanged, and ``rtl/rx_fifo.sv`` states this argument beside its depth.

At 2.0 Gb/s the words come every 8 ns, faster than the word clock reads
them, so a long seamless stream would overrun a FIFO of any depth. The
logic bench runs at 1.6 Gb/s only.

6. Logic bench
--------------

The logic bench (``signoff sim signoff/rx.toml logic``, under
``/usr/bin/time``) gives the same results on both trees. ``figures.txt``
and every case line are identical in every run below, including every
training, tracking and centring figure.

=====================================  ===================  ===================
Item                                   ea9b0fd              ca8d65b
=====================================  ===================  ===================
Cases                                  14                   14
Passed                                 12                   12
centring_with_duty_error_and_skew      -22.6 ps, missed     -22.6 ps, missed
tracking_ramp_stream                   44.4 ps, missed      44.4 ps, missed
Unknown outputs after reset            0                    0
training_time_us                       58.3                 58.3
CPU, user and system                   132 to 177 s         123 to 157 s
Runs                                   6                    3
=====================================  ===================  ===================

The runs of ea9b0fd are in ``build/signoff/logic-before``,
``logic-ea9b0fd`` and ``logic-ea9b0fd-2`` to ``-5``, and those of ca8d65b
in ``logic-ca8d65b``, ``logic-ca8d65b-4`` and ``-5``. Runs with the same
number ran one after the other. The machine was shared with other
simulations, and the CPU time of one tree scattered by a third from run to
run, so the two trees do not differ beyond that scatter. Both stay near a
quarter of the plan's 10 CPU minutes.

Full training of the lane's own byte (``tb/lane_training.py``, offsets of
4 and -3 mV, model cases of tt, ss and ff) gave identical registers, pins
and cycle counts on both trees, and the deliberate PRBS fault
(``tests/faults/prbs_word_count.patch``, moved to the new line numbers)
still fails its case with ``PRBS_ERRORS 8, injected 36``.

7. Flow budget
--------------

The changes remove 1,512 of the 19,168 cells of the flow's synthesis
(7.9%). The flow reached global routing only after 20 CPU minutes at
18,792 cells (``flow-cpu.rst``), so this cut alone does not bring it within
30 CPU minutes. No further logic that does no work was found in the groups
left. The FIFO is at its smallest depth, the PRBS path at its smallest
widths, the eight ``rx_deser2`` stages are the lane's own cosimulated block,
and the decoders drive the analog selects from flip-flops on purpose. A cut
large enough for the budget must remove function (a serial offset search
or fewer counters, for example) or change the flow's settings.
