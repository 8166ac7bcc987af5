=============================
Read Receiver Design Review
=============================

1. Findings
===========

The plan of the receiver was reviewed before design work by reviewers who had
only the requirements and the plan. Each finding below was shown with a failing
case and the plan was changed. The table gives the failing case, its severity,
the fix, and the test or run that covers it. The last column says whether that
run exists in the project yet. Figures quoted in the runs are from the
schematic at the typical corner unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - DR-1
     - Stage 2 locked to the falling strobe edge, so the 20 to 40 mV receiver
       offset shortened the high time and pulled both sampling points early,
       by 42 to 48 ps at ss against the 40 ps row.
     - serious
     - Four equal segments locked over a whole strobe period, rising edge to
       rising edge, with slicers clocked from rising edges at UI/2 and 3UI/2.
     - The lane prints ``sample_even_ps`` and ``sample_odd_ps`` against the
       eye centre at every corner. The tracking figure of the model is not
       built.
     - lane: yes. model: no
   * - DR-2
     - Bit 0 of a burst was never sampled, and the word alignment moved with
       N1.
     - serious
     - A 2 tCK toggling preamble, the gate open from the first preamble edge,
       and a bit slip in rx_deser2 set from N1.
     - The lane sends a BL16 burst, a gap and a 256-bit burst and compares
       both at the predicted slip. The logic-bench case with N1 of 1 and 2 is
       not built.
     - lane: yes. logic: no
   * - DR-3
     - The gate could not be closed from the word clock, and the last bits of
       a burst were stranded when ``open`` reset the divider.
     - serious
     - dqs_gate closes itself after a programmed edge count, a 1.5 tCK
       postamble flushes the pipeline, the divider release is retimed by
       clk_e, and the read logic resets it one word cycle after the gate
       closes.
     - The lane's BL16 burst is isolated and must deliver its 16 bits. The
       dqs_gate bench counts 11 edges for an isolated read. The logic-bench
       sweep of strobe phase and gap is not built.
     - lane, dqs_gate: yes. logic: no
   * - DR-4
     - A coarse select changed while the line input was high could add or
       drop an edge and slip the divider.
     - serious
     - Fine codes change at any time, coarse codes only while the gate is
       closed.
     - The dcdl_edge bench steps all 15 fine loads at once near a passing
       edge and counts output edges (10 of 10 at tt, not yet timed onto a
       rising edge). The logic assertion is not built.
     - dcdl_edge: yes. logic: no
   * - DR-5
     - The coarse step was half its real size, so eight fine positions gave
       14 to 21 ps against the 15 ps row.
     - serious
     - 15 thermometer fine loads (16 positions) and, after the second review
       below, 32 coarse cells.
     - The dcdl bench over every code at tt, ss and ff (rows fine_step,
       monotonic, range). Its first cut ran only codes 0 to 31 at tt (fine
       steps 6.9 to 8.5 ps, a boundary step of -4.2 ps). The bench now steps
       the fine code inside one transient per coarse code and still needs
       about 65 CPU minutes a corner, so no full run has finished and the rows
       stay pending.
     - partly
   * - DR-6
     - With 31 single-ended trim steps behind a gain of 1.8 to 2.5 the range
       at the highest gain fell below the 45 mV row, and the last steps
       compressed.
     - serious
     - A differential trim that moves unit capacitors from one integrating
       node to the other, sized for 60 mV at the highest gain.
     - The offset bench prints the preamp gain and the pad-referred offset at
       all 64 codes of both slicers. Nominal run at tt: gain 2.07, range
       -99.8 to +92.8 mV (even) and -98.9 to +95.7 mV (odd), largest step
       5.08 mV against the 4 mV of the plan, residual 2.7 mV. Mismatch, ss and
       ff are not run yet.
     - tt only
   * - DR-7
     - Strobe centring by the split alone could not reach the eye edges.
     - serious
     - Centring and the margin scan step dcdl open-loop across half a UI each
       side of the lock point; the split takes the offset, limited to 8 steps.
     - Logic-bench case with a strobe duty error and a DQ to DQS skew.
     - no
   * - DR-8
     - Two bang-bang loops with sampling latency dithered by three steps, and
       idle gaps fed stale samples.
     - serious
     - One vote per burst for each PD, marked fresh by a toggle, with the two
       stages updated in alternate bursts.
     - Logic closed around the model for 100 us at each corner.
     - no
   * - DR-9
     - Drift during a 1 us idle gap was not tracked.
     - serious
     - A keep-alive read after 1 us of idle.
     - Model tracking figure over a 60 mV ramp with 25% read bursts.
     - no
   * - DR-10
     - The CPU budget was undercounted.
     - minor
     - A per-bench CPU table and a measured cost per simulated bit.
     - The lane prints ``cpu_s_per_bit``. The first transistor lane ran at
       about 45 CPU s per simulated ns, and 19 s/ns after the changes of the
       note on lane CPU time, against about 1.6 s/ns estimated. With the
       hand-written deserialiser it takes 8.8 CPU s a bit in sign-off.
     - yes
   * - DR-11
     - Budget arithmetic errors in the half-eye margin, loop slew and range.
     - minor
     - Tables recomputed.
     - None beyond the rows that the figures feed.
     - not needed

2. Second review
================

A second reading of the plan against the specification found the cases below.
Each was checked with the shortest run that shows it, or kept open where the
part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - SR-1
     - With a fixed count of 11 edges, two seamless reads (19 edges) left the
       gate open with 3 counts, which cut the next isolated read short.
     - serious
     - The gate decides at preamble plus BL/2 edges. With arm high it counts
       BL/2 more and decides again, with arm low it passes the postamble edge
       and closes.
     - The dqs_gate bench passes 11, 19 and 11 edges for an isolated read,
       two seamless reads and a following isolated read, at tt, ss and ff,
       with no gated pulse shorter than 600 ps.
     - yes
   * - SR-2
     - An isolated BL16 read has too few strobe edges to deliver its last bits
       when N1 = 1, and rx_deser2 gets no wclk edge after its second group.
     - serious
     - wclk rises from the last clk_o edge of each group, and rx_deser2 writes
       a word on the edge of its second group. The divider's release passes
       two clk_e flip-flops, so at N1 = 2 the first group starts with bit 0
       and the 16 bits fill exactly two groups. N1 = 1 still needs a third,
       partial group.
     - The deser bench delivers the isolated BL16 word and four words of a
       longer burst with no error at tt, ss and ff. The lane delivers the
       isolated BL16 word at tt and ff. The flush of a partial group is not
       built and is listed.
     - lane, deser: yes. flush: no
   * - SR-3
     - A calibration switch that ties a driven pad to Vref leaves up to 14 mV
       across the switch, which the trim cancels as offset.
     - serious
     - A break-before-make changeover disconnects the pad from the preamp
       input before Vref is connected.
     - The offset bench searches through cal_en with the pad driven to
       0.36 V and measures the residual from the pad with cal_en low (2.7 mV
       at tt, nominal). The lane's trim search also runs through cal_en with
       the pad driven.
     - yes
   * - SR-4
     - In a seamless read stream a due coarse carry waits for a gap that never
       comes, and the odd sampling point drifts 78 ps.
     - serious
     - The sequencer requests a read gap when a carry is pending, and the
       tracking figure includes a 100% read stream.
     - Logic and model, not built.
     - no
   * - SR-5
     - A 950 ps line cannot step 312 ps each side of a lock point that lies
       162 ps from its end, so centring moves the split by a false 31 ps.
     - serious
     - dcdl has 32 coarse cells for at least 1,250 ps at ff, and the logic
       flags a passing window that reaches the end of the line.
     - The dcdl bench prints the range at ff. Stage 1 training measured
       750 to 4,318 ps from the pad edge to the PD1 clock over the line at tt,
       a range of 3,570 ps. The logic flag is not built.
     - dcdl: partly. logic: no

3. Review of the first lane
===========================

The first transistor lane at tt was reviewed by reading its netlists, benches,
lane script and sign-off files, and by running it from a clean clone. Its
waveforms were read afterwards (RV-12 and RV-13). The revised plan was then
reviewed once more with the measured figures (RV-8 to RV-11). The table gives
the state of each finding in this landing. Its figures are from the schematic
at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RV-1
     - The lane cost 12.2 CPU s a simulated bit, so three corners and the
       stretch run could not fit CI.
     - serious
     - Hand-written flip-flops, fewer static devices and lane codes from the
       logic on the model. The deserialiser now uses single-phase
       flip-flops (296 devices in place of 736). The gate is still built from
       standard cells, and the codes still come from block runs.
     - The lane prints ``cpu_s_per_bit``, 8.8 s at tt in the sign-off run
       of this landing against 5 (12.2 s before). The CPU of each phase and
       the run statistics are not printed yet.
     - partly
   * - RV-2
     - Four dcdl_q segments take 1,430 ps at ss and 1,009 ps at tt at their
       lowest code, so stage 2 has no lock point at ss or at 2.0 Gb/s.
     - serious
     - A short fixed path in the segment. Not built.
     - The dcdl_q bench and the lane at ss and at 2.0 Gb/s, which stop in
       training.
     - no
   * - RV-3
     - benches/dcdl.sp never moved its fine code, so it could not fail.
     - serious
     - A bench that counts the codes it ran and checks that the delay rises.
       Not built.
     - Rows fine_step, monotonic and range, listed as pending.
     - no
   * - RV-4
     - Loose transient tolerances are unproven for timing.
     - serious
     - Compare the stage 1 and dcdl_q decks at default and lane tolerances.
     - Not run.
     - no
   * - RV-5
     - The lane script runs two ngspice processes on the one core that
       sign-off gives a bench.
     - minor
     - One ngspice at a time. Not changed yet.
     - None beyond the sign-off time.
     - no
   * - RV-6
     - One offset run takes 9 CPU minutes, so its 30-sample run cannot enter
       sign-off.
     - serious
     - The trim search inside one ngspice run. Not built.
     - Row offset_residual, listed as pending.
     - no
   * - RV-7
     - A hand-written gate and deserialiser that passed their benches lived
       on a branch and were lost.
     - minor
     - Trial cells are kept on main beside the cells in use. The
       deserialiser was rebuilt on main.
     - None.
     - not needed
   * - RV-8
     - N1 = 1 lies below the line's floor, and N1 = 2 leaves no room for
       centring at ss.
     - serious
     - N1 from 2 to 4 chosen by training. The deserialiser's first group
       starts for N1 = 2, and the lane stops with an error at a larger N1,
       because bits 0 and 1 would be lost.
     - The lane prints N1; the headroom is not printed yet.
     - partly
   * - RV-9
     - In a back-to-back read stream every vote is stale.
     - serious
     - Votes carry their stage's update count. Logic not built.
     - Model tracking with a 100% read stream.
     - no
   * - RV-10
     - A short gap lets the divider reset from the word clock land inside
       the next burst.
     - serious
     - The gate's closing resets the divider in the strobe domain. In this
       lane the divider's release is a read-logic window from the bench.
     - Two bursts at the shortest gap, not run.
     - no
   * - RV-11
     - The plan named no change that brings the lane to 5 s a bit.
     - serious
     - Levers named: device count and iterations a step.
     - The lane prints its CPU a bit; the run statistics are not printed yet.
     - partly
   * - RV-12
     - Vref still settles when the first burst arrives.
     - minor
     - A lead-in of five time constants. Not changed yet.
     - The lane's lead-in.
     - no
   * - RV-13
     - Slicer kickback shows at the preamp output.
     - minor
     - The model's aperture and offset fits with both slicers clocked.
     - Model eye agreement, not built.
     - no
