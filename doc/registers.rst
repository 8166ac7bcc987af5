=======================================
Read Receiver Logic and Register Map
=======================================

1. Design
=========

The logic of the receiver is synthesisable SystemVerilog in ``rtl/``, one module
a file, for eight DQs and one strobe. ``rx_top`` holds all of it. Two clock
domains meet in it. The strobe domain runs on ``wclk`` from the transistor
deserialiser and only during bursts. The word domain runs on the controller's
100 MHz ``clk``, which also clocks the APB port.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Module
     - Domain
     - Function
   * - rx_deser2
     - strobe
     - 2:1 word stage with bit slip, one instance a DQ
   * - rx_pd_vote
     - strobe
     - one vote of each phase detector for every two wclk edges, tagged with
       both stages' update counts at its first edge
   * - rx_fifo
     - both
     - words and votes into the word clock, two instances
   * - rx_loop
     - word
     - loop filter of both stages, carry into coarse codes, gap and
       keep-alive requests
   * - rx_offset_cal
     - word
     - trim search of every slicer through cal_en
   * - rx_train
     - word
     - training sequencer with time-outs and status codes
   * - rx_prbs
     - word
     - PRBS7 generator, and a checker with error and bit counters for each DQ
   * - rx_decode
     - word
     - registered one-hot and thermometer decoders for the analog codes
   * - rx_regs
     - word
     - APB register block

Every path between the domains passes a two-stage synchroniser, a Gray count,
or a FIFO entry that is read only after its synchronised write pointer. The
last word and vote of a burst have no wclk edge after them. They are read from
the strobe-domain registers once ``gate_arm`` and the gate's open flag have
been low for three word cycles, when no edge can come.

2. Ports
========

The ports of ``rx_top`` are listed below in groups. A bus that serves several
samplers or segments is packed with sampler or segment ``k`` at bits
``[width*k +: width]``. DQ ``d`` is sampler ``d`` and PD1 is sampler 8. Segments
0 to 3 are dcdl_q a to d. Word bit 0 is the first bit of a burst in time.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 52

   * - Port
     - Dir
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - word clock, asynchronous active-low reset
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 12, 32
     - APB requester side
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - APB completer side, pready always high, pslverr always low
   * - read_arm
     - in
     - 1
     - controller's arm for the next burst, word domain
   * - read_request
     - out
     - 1
     - training wants reads
   * - keepalive_request
     - out
     - 1
     - read path idle for 1 us while tracking
   * - gap_request
     - out
     - 1
     - a coarse carry has waited 20 ns, or stage 1 has reached its cell end
   * - read_data, read_valid
     - out
     - 128, 1
     - received word of DQ ``d`` at ``[16*d +: 16]``, valid for one cycle
   * - prbs_step, prbs_word
     - in, out
     - 1, 16
     - PRBS7 generator, next 16 bits, advanced by prbs_step
   * - wclk
     - in
     - 1
     - deserialiser word clock, shared by all eight rx_deser2
   * - gate_open
     - in
     - 1
     - dqs_gate open flag, rx_deser2 run and the vote window
   * - d_even, d_odd
     - in
     - 32, 32
     - deserialiser outputs, DQ ``d`` at ``[4*d +: 4]``
   * - pd1, pd2
     - in
     - 1, 1
     - PD1 even slicer output and pd2 q
   * - gate_arm, gate_len
     - out
     - 1, 4
     - dqs_gate arm (read_arm one cycle later) and edge count
   * - odt_en
     - out
     - 1
     - termination enable of every dq_pad
   * - dcdl_sel, dcdl_fine
     - out
     - 32, 15
     - stage 1 one-hot coarse select and thermometer fine loads
   * - segment_sel, segment_fine
     - out
     - 16, 60
     - stage 2, four segments of 4 and 15 bits
   * - vref_sel
     - out
     - 64
     - vref_ladder one-hot tap select
   * - cal_en, te, to
     - out
     - 9, 54, 54
     - calibration changeover and two's complement trims of each sampler

Every analog control output comes from a flip-flop, so no decoder glitch
reaches a select line. The strobe-domain
registers reset on the falling edge of ``rst_n`` alone, because wclk is stopped
in reset.

3. Read Interface
=================

The controller issues a read whenever ``read_request`` or ``keepalive_request``
is high, and none while ``gap_request`` is high. It raises ``read_arm`` at least
two word cycles before the first preamble edge reaches the pads, holds it over
seamless bursts, and drops it so that ``gate_arm`` is low at the gate's decision
point of the last burst. A gap needs ``read_arm``, ``gate_arm`` and the
synchronised open flag low for five word cycles. Coarse codes and the slip
change only in a gap. The gate's open flag falls before the wclk edge of a
burst's last group, and that edge must follow within 20 ns, because the word
it completes is read three word cycles after the synchronised flag falls.

The phase detectors are sampled on every rising wclk edge. The first two edges
after the gate opens make one vote, the next two the next vote, and a single
edge left at the end of a burst is dropped. A vote holds the number of high
samples of each detector (0 to 2), and the loop takes only votes of 0 or 2.
PD1 reads high behind a rising strobe crossing. pd2 reads high while the four
segments are shorter than one strobe period and longer than half of it, which
calls for more delay.

During read-gate training (status step 3) the DRAM sends the PATTERN register
on every DQ in every burst, bit 0 first. At all other times the checker expects
PRBS7 on each DQ that runs on from burst to burst. The polynomial is
x^7 + x^6 + 1 as in ``rx/prbs.py``. The first word after a clear seeds each DQ's
checker and is not counted, and from then on every wrong bit counts once. A
wrong bit among the last seven of the seed word puts the checker out of step,
so errors must be injected after it.

An isolated BL16 read fills three groups of eight bits, and a word is complete
once 16 bits beyond the slip have come, so a slip above 8 never gives a word
and the gate step stops at 8. A burst that ends without a word is a miss like a
wrong word, so a DQ that no slip aligns ends with the no-slip status and a
missing strobe, which gives neither a vote nor a word, with the gate time-out.

4. Training
===========

Writing CONTROL with bit 0 set starts training. The steps run in the order
below, and a step whose bit in CONTROL is clear is skipped. Each step has a
budget in word cycles and ends with a time-out at four times that budget.

.. list-table::
   :header-rows: 1
   :widths: 6 18 10 10 56

   * - Step
     - Name
     - Budget
     - Time-out
     - Action
   * - 1
     - offset
     - 600
     - 2,400
     - cal_en high on all nine samplers, trims at -32 and +31 and then a
       six-step bisection, BURSTS bursts a trial
   * - 2
     - lock
     - 2,000
     - 8,000
     - stage 1 swept a coarse cell at a time for PD1 crossings, then stage 1
       tracks alone until it reverses three times. Stage 2 is swept up in
       steps of four from base 0 past the first high PD2 vote to the first low
       one, then both stages track until stage 2 reverses three times
   * - 3
     - gate
     - 500
     - 2,000
     - slip from 0 to 8 until all eight words equal PATTERN, one word a
       slip, and a burst that leaves no word by the next gap is a miss
   * - 4
     - centring
     - 6,000
     - 24,000
     - split cleared, both loops tracking until stage 1 reverses twice, then
       frozen. Stage 1 stepped one code at a time over half a UI plus 8 codes
       each side of the lock point, BURSTS words a code. The split bisected
       at two probe codes for both eye edges, 16 words a split, and
       set to the middle of the edges
   * - 5
     - Vref
     - 6,000
     - 24,000
     - every Vref code from 0 up, SETTLE word cycles after each change, BURSTS
       words a code, the middle of the longest error-free run kept

The lock step takes the first crossing that leaves half a UI plus HEADROOM
codes on both sides, with the UI measured as the distance to the next
crossing. Its count from the line floor and its polarity go to STATUS. A
falling crossing inverts the sense of PD1. The Vref wait is at least two word
cycles (20 ns), more than five time constants of the ladder tap. A slicer whose
offset is beyond trim reach is left at the limit nearest its offset and flagged
in CAL_FAIL, and training goes on.

Centring measures the split in its own steps, because a stage 1 code and a
split step differ (7.25 and 6.2 ps at tt) and the split steps of dcdl_q are
not all equal. The lock point is the middle of the last reversal pair of
stage 1, in half codes. The longest error-free run of the stage 1 sweep, taken
with the split at 0, places two probe codes, one near each end of the run,
whose sum is twice the lock point. At the lower probe the lowest split from -8
to 8 that reads no error is found by bisection, and at the upper probe the
highest. The split is set to the middle of the two. A middle halfway between
two splits goes away from the edge whose failing neighbour read more errors,
and equal counts round toward 0. A probe reads 16 words at each split, two periods
of PRBS7 on each DQ, so that a rare pattern near either edge is seen alike.

A passing strobe window that reaches the first or last code of the sweep sets
the window-at-end flag, whether the sweep ended there or at code 0 or 511 of
the line. An edge that no split within 8 steps reaches sets the split-limited
flag and counts as 9 steps (or -9), so the split stops at 8 when both edges lie
beyond reach. Neither flag stops training. Centring can run alone after
training, and it gives the same split within a step because it starts from a
cleared split.

The lock step checks the room at the boundary of a coarse cell, and the tracked
lock code lies within 8 codes of that boundary. The centring sweep of a trained
lock therefore stays at least HEADROOM - 16 codes, less the dither of stage 1,
clear of both ends of the line. A window at the line's end is expected only with
a HEADROOM below about 18 codes or after stage 1 has moved from its lock point.

Training ends with one of the status codes in the table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Code
     - Name
     - Meaning
   * - 0
     - idle
     - no training since reset
   * - 1
     - busy
     - training in progress, step in STATUS
   * - 2
     - done
     - every enabled step passed
   * - 3
     - offset time-out
     - offset calibration exceeded 2,400 cycles
   * - 4
     - lock time-out
     - lock of both stages exceeded 8,000 cycles
   * - 5
     - gate time-out
     - read-gate training exceeded 2,000 cycles
   * - 6
     - centring time-out
     - strobe centring exceeded 24,000 cycles
   * - 7
     - Vref time-out
     - Vref search exceeded 24,000 cycles
   * - 8
     - no stage 1 lock
     - no PD1 crossing with enough room over the line
   * - 9
     - no stage 2 lock
     - no PD2 transition up to base 60
   * - 10
     - no slip
     - no slip from 0 to 8 made every DQ match PATTERN
   * - 11
     - no strobe window
     - every centring code had errors
   * - 12
     - no Vref window
     - every Vref code had errors, the previous code is kept

5. Tracking
===========

After training the loop runs while TRACK is set and FREEZE is clear. A vote
counts for a stage only if its tag equals that stage's update count, which
changes in the cycle that the decoded code reaches the analog block, so a
vote taken before the last update is dropped. With both stages enabled a vote
is used only when it is fresh for both, and it then updates both. PD1 sees
only the stage 1 code and PD2 compares two edges of the same dqs_edge, so the
two loops do not disturb each other. A stage 1 update is one fine step, or two
after four agreeing votes. A stage 2 update is always one fine step of one
segment.

Stage 2 keeps segment d within one step of the mean level of a, b and c, and
d takes the bang-bang dither, because it moves neither clk_e nor clk_o. A vote
in the direction of the last stage 2 update moves one of a, b and c while d
stays within that step, so that in a drift the taps lead and d trails. Any
other vote moves d, or one of a, b and c where d has reached its limit. The
group moves one segment an update. Segment a leads in the direction of the
drift and b follows it, c then comes level with both, and after a reversal
the last segment to lead steps back first. Segments a to c differ by at most
one step, apart from the split (a and c at base plus split, b and d at base
minus split, where the base is the level of c). In a steady drift neither tap
trails the locked end of the line by more than one step.

Fine codes change at once. A position that crosses into the next coarse cell
holds the fine code at its end and waits for a gap. Stage 1 moves no further
meanwhile. In stage 2, segment d waiting for its carry may only step back into
its cell. A step of a, b or c that stays inside its own cell goes ahead while
another segment waits for its carry, and a step out of the cell waits until
no carry is pending. ``keepalive_request`` rises after 1 us (100 cycles) with
``gate_arm`` and the gate low. ``gap_request`` rises after a carry has waited
20 ns (2 cycles), because a read stream leaves no gap of its own, and once
when stage 1 reaches the last code of its cell in the direction of its last
step, because a controller may finish a series of seamless bursts before it
leaves the gap.

6. Register Map
===============

Registers are 32 bits wide at word-aligned offsets. Code registers read back
the codes in use. A write to them stores the value that OVERRIDE forces.
Offsets 0x080 to 0x0fc are reserved for the margin scan and read as zero.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 66

   * - Offset
     - Name
     - Access
     - Fields (reset value)
   * - 0x000
     - CONTROL
     - rw
     - [0] START, self-clearing. [5:1] steps offset, lock, gate, centring,
       Vref (0x1f). [8] TRACK (1). [9] FREEZE (0). [10] ODT_EN (1).
       [11] PRBS_CLEAR, self-clearing, also reloads the generator seed.
       [12] PRBS_ENABLE (1). [16] REQUESTS, keep-alive and gap requests (1)
   * - 0x004
     - STATUS
     - ro
     - [3:0] status code. [6:4] step. [7] busy. [10:8] crossing count from
       the line floor. [11] falling lock point. [12] split limited.
       [13] window at sweep end. [14] carry pending. [24:16] UI in dcdl codes
   * - 0x008
     - CAL_FAIL
     - ro
     - [17:0] slicer beyond trim reach, bit 2s even and 2s+1 odd of sampler s
   * - 0x00c
     - OVERRIDE
     - rw
     - [0] stage 1. [1] stage 2. [2] Vref. [3] trims. [4] slip (0)
   * - 0x010
     - STAGE1
     - rw
     - [8:0] position (0). [20:16] coarse, read only. [27:24] fine, read
       only. [31] falling (0)
   * - 0x014
     - STAGE2
     - rw
     - [5:0] base, the level of c (0). [12:8] split, two's complement (0).
       [17:16] leading segments (a, then b) one step from base, read only.
       [18] leaders below base, read only. [22:20] segment d from base,
       two's complement, read only
   * - 0x018
     - VREF
     - rw
     - [5:0] code (26)
   * - 0x01c
     - SLIP
     - rw
     - [3:0] slip (0). [19:16] gate edge count (10)
   * - 0x020 + 4s
     - TRIM s
     - rw
     - [5:0] even trim, [13:8] odd trim of sampler s, 0 to 8 (0)
   * - 0x044
     - TRAIN_CONFIG
     - rw
     - [7:0] HEADROOM in codes (24). [11:8] BURSTS, at least 1 (2).
       [15:12] SETTLE in word cycles, at least 2 (2)
   * - 0x048
     - PATTERN
     - rw
     - [15:0] read-gate pattern (0x50c1)
   * - 0x04c
     - PRBS_SEED
     - rw
     - [6:0] generator seed, 0 taken as 0x7f (0x7f)
   * - 0x050
     - PRBS_ERRORS
     - ro
     - errors of all DQs, saturating
   * - 0x054
     - PRBS_BITS_LO
     - ro
     - checked bits [31:0]
   * - 0x058
     - PRBS_BITS_HI
     - ro
     - checked bits [47:32] in [15:0]
   * - 0x05c
     - PRBS_LOCKED
     - ro
     - [7:0] checker seeded, one bit a DQ (a word ending in seven zeros
       seeds no checker, so a DQ stuck low stays clear)
   * - 0x060 + 4n
     - DQ_ERRORS n
     - ro
     - errors of DQ 2n in [15:0] and DQ 2n+1 in [31:16], saturating, n = 0
       to 3
   * - 0x070
     - WINDOW
     - ro
     - [8:0] first and [24:16] last passing code of the strobe window
   * - 0x074
     - VREF_WINDOW
     - ro
     - [5:0] first and [13:8] last passing Vref code
   * - 0x078
     - REQUESTS
     - ro
     - [0] read_request. [1] keepalive_request. [2] gap_request

The default PATTERN (0x50c1) is 16 bits of PRBS7 that differ from every copy
of themselves shifted by 1 to 15 bits except 14. Its bit 0 is high, so idle
low bits ahead of a burst never complete a match.

7. Lint and Smoke Run
=====================

``make lint`` runs Verilator on every module alone and on ``rx_top`` with all
of them, then Yosys with the built-in slang front end on ``rx_top``:

.. code-block:: sh

   verilator --lint-only -Wall rtl/lint.vlt rtl/MODULE.sv --top-module MODULE
   verilator --lint-only -Wall rtl/lint.vlt rtl/rx_top.sv rtl/rx_*.sv --top-module rx_top
   TMPDIR=/tmp yosys -p "read_slang rtl/rx_top.sv ... --top rx_top; hierarchy -check -top rx_top; proc; check -assert"

``rtl/lint.vlt`` waives one warning, the oldest group of rx_deser2's window,
which is shifted out unread.

``make logic-smoke`` runs ``tb/rx_top_smoke.sv`` in Icarus. It first checks
that every output is known in reset with unknown inputs, and the offset and
read-gate time-outs with no strobe. It then trains
``rx_top`` on a behavioural lane at a falling and a rising lock point, checks
the trims, the flagged slicer, the slip, the Vref code and clk_e against the
lane's eye centre, counts injected PRBS errors, and tracks 300 ps of drift
through keep-alive reads and then a stream of seamless reads with gaps only on
request. It prints PASS or each failure. The lane is a few lines of behaviour
in the testbench, not the project's model.
