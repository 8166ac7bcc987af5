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
schematic in the clean-clone CI run of commit 0fef209 unless another run is named
(delay-line, offset and lane figures on transistors, tracking, dither and
centring figures from the model).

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
       eye centre at every corner (+5 and +6 ps at tt, +2 and 0 ps at ss,
       +8 and +16 ps at ff at the codes trained on the model), and the model
       bench reports the tracking figure of either phase (row tracking,
       missed at tt and ss, see RV-18).
     - yes
   * - DR-2
     - Bit 0 of a burst was never sampled, and the word alignment moved with
       N1.
     - serious
     - A 2 tCK toggling preamble, the gate open from the first preamble edge,
       and a bit slip in rx_deser2 set from N1.
     - The lane sends a BL16 burst, a gap and a 256-bit burst and compares
       both at the predicted slip. The logic-bench case bit_zero_alignment
       trains the slip at N1 of 2, 3 and 4 and compares isolated and
       seamless bursts and bursts at the shortest gap, and
       lock_points_n1_and_polarity trains rising and falling lock points.
     - yes
   * - DR-3
     - The gate could not be closed from the word clock, and the last bits of
       a burst were stranded when ``open`` reset the divider.
     - serious
     - dqs_gate closes itself after a programmed edge count, a 1.5 tCK
       postamble flushes the pipeline, the divider release is retimed by
       clk_e, and the read logic resets it one word cycle after the gate
       closes.
     - The lane's BL16 burst is isolated and must deliver its 16 bits. The
       dqs_gate bench counts 11 edges for an isolated read. The divider is
       now cleared by the gate's closing (RV-10). A logic-bench sweep of the
       strobe phase across a word-clock period is not built.
     - partly
   * - DR-4
     - A coarse select changed while the line input was high could add or
       drop an edge and slip the divider.
     - serious
     - Fine codes change at any time, coarse codes only while the gate is
       closed.
     - The dcdl_edge bench makes nine fine-code steps, 100 ps later in each
       strobe period, so that some land inside a rising edge in the tail, and
       counts 10 of 10 output edges at ss and ff. Every model case of the
       logic bench fails if a coarse select changes while a burst is in
       flight. That check found the sequencer loading a coarse code two
       cycles after the arm, so read_arm now closes the gap at once.
     - yes
   * - DR-5
     - The coarse step was half its real size, so eight fine positions gave
       14 to 21 ps against the 15 ps row.
     - serious
     - 15 thermometer fine loads (16 positions) and, after the second review
       below, 32 coarse cells.
     - The dcdl bench (``rx/dcdl_bench.py``) in sign-off at tt, ss and ff
       gives a largest step of 8.50, 14.29 and 5.83 ps, a least step of
       1.37, 6.27 and 2.44 ps and a range of 3,556, 5,076 and 2,552 ps
       (schematic, fine loads with hold devices), so rows fine_step,
       monotonic and range are met. The plan's 10 ps at ss is missed at the
       coarse boundaries.
     - yes
   * - DR-6
     - With 31 single-ended trim steps behind a gain of 1.8 to 2.5 the range
       at the highest gain fell below the 45 mV row, and the last steps
       compressed.
     - serious
     - A differential trim that moves unit capacitors from one integrating
       node to the other, sized for 60 mV at the highest gain.
     - The one-run offset bench in sign-off gives a trim range of 82.7,
       81.0 and 75.5 mV at tt, ss and ff and a worst residual of 3.38 mV over
       the 30-sample mismatch run at tt (extracted dq_sampler, clean-clone CI
       run of c94ea3f). The same deck is the sampler bench of
       signoff/dq_sampler.toml. It no longer prints the
       offset at all 64 codes, so the largest step is not measured.
     - partly
   * - DR-7
     - Strobe centring by the split alone could not reach the eye edges.
     - serious
     - Centring and the margin scan step dcdl open-loop across half a UI each
       side of the lock point; the split takes the offset, limited to 8 steps.
     - Logic-bench case centring_with_duty_error_and_skew (24 ps duty error,
       every DQ 40 ps late) lands -3.0 ps from the model's eye centre, within
       one fine step. The margin scan is not built.
     - yes
   * - DR-8
     - Two bang-bang loops with sampling latency dithered by three steps, and
       idle gaps fed stale samples.
     - serious
     - One vote per burst for each PD, marked fresh by a toggle, with the two
       stages updated in alternate bursts.
     - Logic-bench case stream_dither and the model bench at each corner: a
       100% read stream for 20 us gives 6.7, 8.3 and 5.4 ps peak to peak at
       tt, ss and ff (one step of each stage, clean-clone CI run of c94ea3f),
       since the model's line tables follow the strobe train
       (doc/notes/model-line-tables.rst). The 100 us run is not made.
     - partly
   * - DR-9
     - Drift during a 1 us idle gap was not tracked.
     - serious
     - A keep-alive read after 1 us of idle.
     - Logic-bench case tracking_ramp_bursty and the model bench at each
       corner: 30.4, 38.6 and 29.0 ps at tt, ss and ff in the CI run of
       c94ea3f, met.
     - yes
   * - DR-10
     - The CPU budget was undercounted.
     - minor
     - A per-bench CPU table and a measured cost per simulated bit.
     - The lane prints ``cpu_s_per_bit``. The first transistor lane ran at
       about 45 CPU s per simulated ns, and 19 s/ns after the changes of the
       note on lane CPU time, against about 1.6 s/ns estimated. With the
       hand-written deserialiser and gate and the lane's own truncation
       check it takes 4.8 CPU s a bit at tt in the sign-off run of 3fe671a.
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
       with no gated pulse shorter than 600 ps. The gate is now hand-written
       (155 devices in place of 344).
     - yes
   * - SR-2
     - An isolated BL16 read has too few strobe edges to deliver its last bits
       when N1 = 1, and rx_deser2 gets no wclk edge after its second group.
     - serious
     - The first group is loaded on the third clk_o edge and every burst has
       3 + 8n edges, so the postamble edge loads the last group and an
       isolated BL16 read fills exactly three groups for N1 of 0 to 8, with a
       slip of 8 - N1. No flush of a partial group is needed.
     - The deser decks (benches/deser.sp, deser_n3.sp and deser_n4.sp, run
       through ``signoff sim``) deliver an isolated read, a seamless pair and
       another isolated read at N1 of 2, 3 and 4 at tt, ss and ff with no
       wrong bit.
       The lane delivers the isolated BL16 word at every corner, at the N1
       that the logic trains (2 at tt and ff, 3 at ss).
     - yes
   * - SR-3
     - A calibration switch that ties a driven pad to Vref leaves up to 14 mV
       across the switch, which the trim cancels as offset.
     - serious
     - A break-before-make changeover disconnects the pad from the preamp
       input before Vref is connected.
     - The offset bench searches through cal_en with the pad toggling and
       measures the residual from the pad with cal_en low (worst 3.38 mV over
       30 mismatch samples at tt, extracted dq_sampler, CI run of c94ea3f). The lane's trim search also runs through
       cal_en with the pad driven.
     - yes
   * - SR-4
     - In a seamless read stream a due coarse carry waits for a gap that never
       comes, and the odd sampling point drifts 78 ps.
     - serious
     - The sequencer requests a read gap when a carry is pending, and the
       tracking figure includes a 100% read stream.
     - The loop raises gap_request after a carry has waited 200 ns, and the
       logic-bench case tracking_ramp_stream runs the ramp under a 100% read
       stream: 44.5, 46.5 and 34.4 ps at tt, ss and ff, missed at tt and ss
       (doc/notes/logic-centring-and-stream.rst).
     - yes
   * - SR-5
     - A 950 ps line cannot step 312 ps each side of a lock point that lies
       162 ps from its end, so centring moves the split by a false 31 ps.
     - serious
     - dcdl has 32 coarse cells for at least 1,250 ps at ff, and the logic
       flags a passing window that reaches the end of the line.
     - The dcdl bench gives a range of 2,552 ps at ff. The logic-bench case
       centring_window_at_line_end trains with HEADROOM 0 at 1.26 V and
       -40 C, and the window from code 0 to 60 sets the line-end and
       split-limited flags while training ends done. The end at code 511 is
       not driven, because a lock at N1 of 4 or less lies near code 240 or
       below at tt.
     - yes

3. Review of the first lane
===========================

The first transistor lane at tt was reviewed by reading its netlists, benches,
lane script and sign-off files, and by running it from a clean clone. Its
waveforms were read afterwards (RV-12 and RV-13). The revised plan was then
reviewed once more with the measured figures (RV-8 to RV-11). The table gives
the state of each finding in this landing. Its figures come from the
schematic in the sign-off run of commit 3fe671a unless a bench run is named,
and tracking, dither and centring figures come from the model.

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
     - Hand-written flip-flops and latches in the deserialiser (264 devices)
       and the gate (155), the lane's own truncation check (ngspice had cut
       trtol to 1 in a deck with XSPICE bridges), KLU, and shorter training
       searches. The codes now come from rx_top trained on the model at the
       corner, which takes 32 to 39 CPU s.
     - The lane prints ``cpu_s_per_bit``, the CPU of each phase and its run
       statistics: 2.0 s a bit at tt, 1.9 at ss and 2.4 at ff, within the
       plan's 2.5 s after the repairs of RC-9.
     - yes
   * - RV-2
     - Four dcdl_q segments take 1,430 ps at ss and 1,009 ps at tt at their
       lowest code, so stage 2 has no lock point at ss or at 2.0 Gb/s.
     - serious
     - Cell 0 returns straight onto the fine-loaded output, so the fixed path
       is two gates.
     - benches/dcdl_q.sp through ``signoff sim crossed/crossed.toml`` on the
       segment of RC-1: 182.0 ps at tt and 257.2 ps at ss at the lowest code,
       418.2 ps at ff at the highest. That bench times the first edge from
       rest, which is 1.7 to 6.3 ps slow at odd coarse codes, so its least
       step is -2.13 ps at ff and -0.47 ps at ss. In a strobe train (the dcdl
       bench of RC-1) the segment steps up at every one of its 64 codes at
       every corner. The lanes at tt, ss, ff and 2.0 Gb/s lock stage 2 on it.
     - yes
   * - RV-3
     - benches/dcdl.sp never moved its fine code, so it could not fail.
     - serious
     - ``rx/dcdl_bench.py`` measures the coarse part at every coarse code and
       the fine profile, argues the decomposition from the circuit, checks
       17 codes directly, and fails unless every pulse passes and the delay
       rises.
     - Rows fine_step, monotonic and range in sign-off at every corner, met
       (see DR-5).
     - yes
   * - RV-4
     - Loose transient tolerances are unproven for timing.
     - serious
     - The 20 ps step ceiling moved the lock-point delays by 4 to 5 ps, so
       the calibration decks now run with a 5 ps ceiling (within 0.3 ps of
       the defaults). The lane's own deck keeps 20 ps and is listed.
     - doc/notes/lane-tolerances.rst.
     - yes
   * - RV-5
     - The lane script runs two ngspice processes on the one core that
       sign-off gives a bench.
     - minor
     - One ngspice at a time in every bench.
     - None beyond the sign-off time.
     - not needed
   * - RV-6
     - One offset run takes 9 CPU minutes, so its 30-sample run cannot enter
       sign-off.
     - serious
     - The trim search and the pad bisections in one stopped transient, 42 to
       44 CPU s a sample. The solver changes of
       doc/notes/offset-bench-cpu.rst cut its iterations by a fifth.
     - Row offset_residual with its 30 samples at tt (worst 3.38 mV on the
       extracted dq_sampler, CI run of c94ea3f) and trim_range at every
       corner, met.
     - yes
   * - RV-7
     - A hand-written gate and deserialiser that passed their benches lived
       on a branch and were lost.
     - minor
     - Work is committed on main; a trial is removed once decided, and its
       note cites the last commit that holds it (the standard-cell gate,
       cells/dqs_gate_stdcell.sp, up to c7e2f35).
     - None.
     - not needed
   * - RV-8
     - N1 = 1 lies below the line's floor, and N1 = 2 leaves no room for
       centring at ss.
     - serious
     - N1 from 2 to 4 chosen by training as the first crossing with half a
       UI plus HEADROOM codes on both sides, with a slip of 8 - N1.
     - The deser decks at N1 of 2, 3 and 4, and the logic-bench cases
       bit_zero_alignment and lock_points_n1_and_polarity (N1 of exactly 2,
       3 and 4 on the model). The lane runs at the N1 that the logic trains
       on the model (3 at tt and ss, 2 at ff in the runs of
       doc/notes/lane-trained-codes.rst), and the lane and model benches
       print the headroom below and above the lock code. The lane has not
       run at N1 = 4.
     - partly
   * - RV-9
     - In a back-to-back read stream every vote is stale.
     - serious
     - Votes carry their stage's update count, and a vote is fresh only if
       its stage has not moved in the two cycles before it.
     - Logic-bench case stream_dither (7.2 ps peak to peak at tt) and
       tracking_ramp_stream (see SR-4).
     - yes
   * - RV-10
     - A short gap lets the divider reset from the word clock land inside
       the next burst.
     - serious
     - The gate's closing holds the divider cleared once the burst's last
       edge has arrived, and the next opening releases it.
     - The deser decks carry two bursts at the stated shortest gap of
       5.625 ns (4.5 tCK) and deliver every bit at every corner and N1.
     - yes
   * - RV-11
     - The plan named no change that brings the lane to 5 s a bit.
     - serious
     - Device count and iterations a step, as in RV-1.
     - The lane prints its CPU a bit and its run statistics.
     - yes
   * - RV-12
     - Vref still settles when the first burst arrives.
     - minor
     - vref and the inner node of its MIM capacitor start at the tap
       voltage, and the Vref search waits at least two word cycles (20 ns)
       after each step.
     - The lane prints vref's shortfall at the first preamble (1.7 mV at tt).
     - yes
   * - RV-13
     - Slicer kickback shows at the preamp output.
     - minor
     - The model's preamp and slicer fits run with both slicers clocked
       (transient gain 1.91 against 2.09 small signal at tt).
     - Row eye_agreement, which the lane now prints. The datasheet statement
       of the kickback is not written.
     - partly

4. Review of this landing
=========================

The work of this landing changed the loop filter and found the faults below.
Each has its test or run, or stays listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RV-14
     - The dcdl_q fine range (71 ps at tt) is shorter than its coarse step
       (108 ps), so near a quarter period that falls in the gap clk_e and
       clk_o sit up to 37 ps off, and the tracked sampling point misses
       40 ps at every corner in the model.
     - serious
     - The fine loads of each bit sit on both inputs of cell 0's return
       gate, so the segment output keeps one edge rate, and the fine range is
       97 to 108% of the coarse step at tt, ss and ff. The loop lets segment
       d take the stage 2 dither, so the taps cross a coarse boundary only
       when they must.
     - benches/dcdl_q.sp at tt, ss and ff gives boundary steps of -5.6 to
       4.2 ps (doc/notes/dcdl-q-fine-range.rst). Tracking on the model is
       given under RV-18.
     - yes
   * - RV-15
     - With stages updated in alternate votes, each got about 3.8 updates a
       microsecond at 25% reads, against 3.3 to 3.6 that the 60 mV ramp
       needs, and a vote taken within two cycles of an update was still
       counted as fresh.
     - serious
     - Both stages update on any vote fresh for both, stage 2 never
       double-steps, and the carry-gap request comes after 200 ns. This
       departs from the plan's alternate updates and 1 us request.
     - Logic-bench cases stream_dither and the tracking cases.
     - yes
   * - RV-16
     - A coarse change from code c to c+1 while fwd(c) is high (every odd c
       with the gate closed) puts a runt of 0.45 V at ss on ret(c).
     - minor
     - None yet. No output edge followed in a static run.
     - A decoder order that drops the old select first is not run; listed.
     - no
   * - RV-17
     - The rx_top flow of the kit's ORFS takes over 100 CPU minutes and
       misses setup by 0.10 ns at the slow corner on the PRBS error count.
     - serious
     - Not fixed. The count can be registered a cycle later.
     - ``make flow``; rows setup_slack, hold_slack and route_violations are
       listed.
     - partly
   * - RV-18
     - The model's strobe path was fitted in decks with other drive, loads
       and stimulus than the lane's. The tap clock buffers were 50 to 96 ps
       short at tt and ss and the receiver and gate 43 to 72 ps long, which
       cancelled to within 31 ps in the sums but not stage by stage.
     - serious
     - A path deck with the lane's strobe path, segment delays taken in
       their places, tap clock buffers that follow the tap's fine code, and
       drift points at the corner's own supply and temperature. The logic
       bench's plant takes the same instants.
     - rx/strobe_bench.py puts every stage within 10.4 ps of the schematic at
       tt, ss and ff (doc/notes/model-strobe-path.rst). On this model the
       stream ramp misses 40 ps at tt and ss, and centring with duty error
       and skew lands 22.6 ps early at tt (logic bench), both listed.
     - partly
   * - RV-19
     - The capacitor node of an idle fine load in dcdl and dcdl_q had only
       leakage as its DC path, so the dcdl bench found no operating point at
       ss with 1.14 V and -40 C.
     - serious
     - A 0.15 um NMOS holds each capacitor at vss while its load is off, and
       the dcdl bench's decks accept smaller pivots.
     - The dcdl bench meets its rows at ss_cold (13.61 ps largest step,
       7.09 ps least, 4,988 ps range, doc/crossed_corners.rst).
     - yes
   * - RV-20
     - The lane read N1 from the lock-crossing count in STATUS, which gave 2
       at tt and 1 at ss for the same N1 of 3.
     - minor
     - The lane takes N1 as 8 less the trained slip, checks it against the
       lock polarity, and prints the crossing count beside it.
     - tests/test_lane_codes.py and the lane runs at tt, ss and ff.
     - yes

5. Review of the lane trained on the model
==========================================

The lane trained by the logic on the model was reviewed at every corner, and
the findings are RC-1 to RC-11 of that review. The table below gives the
state of each. Unless another run is named, circuit figures come from the
schematic in the ``signoff sim`` runs of commit eb04384 (``build/signoff/dcdl-*``,
``model-*`` and ``lane-*``), and logic figures from the whole logic bench on
the model case regenerated from the fits of that commit. Findings that stay
open are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RC-1
     - The dcdl_q fine range was 106 to 108% of its coarse step at ff, so
       every coarse boundary stepped back by 4.2 to 5.6 ps. In a 1.25 ns
       strobe train at ss the loaded nodes did not settle between edges, and
       the boundary steps were 12.0 to 28.7 ps. No row judged stage 2.
     - serious
     - The fine capacitors are the drain junctions of the hold devices
       (0.74 and 0.87 um), which track the coarse step over the corners,
       with wider pull-ups on the loaded nodes (doc/notes/dcdl-q-monotonic.rst).
       The dcdl bench measures all 64 codes of segment b between a and c in
       a strobe train (rx/dcdl_segment.py) for the rows segment_fine_step and
       segment_monotonic.
     - dcdl bench at tt, ss and ff: largest segment step 11.41, 13.49 and
       5.90 ps, least 5.73, 8.08 and 1.69 ps. The fault
       dcdl_q_short_fine_caps now runs the segment sweep at tt (11.27 ps
       clean, 46.35 ps patched).
     - yes
   * - RC-1b
     - With one segment moving, segment a stepped 24.6 ps at ss.
     - serious
     - Output buffer, each segment swept alone
       (doc/notes/dcdl-q-own-step.rst).
     - dcdl bench, CI run of 50c39fa: 14.95 ps at most at ss. Tracking at
       ss and ss_cold open.
     - partly
   * - RC-2
     - The sampling clocks carried one DQ's deserialiser, not eight. With
       eight on the taps clk_e lagged PD1's clock by 35 ps at tt and 47 ps
       at ss, and clk_o lagged clk_e by 19 to 25 ps, which the split cannot
       train out.
     - serious
     - The deserialisers are clocked from a branch of their own on taps a
       and c (cells/clkbuf_deser.sp) into the lane's deserialiser and
       stand-ins for seven more. Every clkbuf carries the branch's first
       stage, so the five slicer clock copies keep one delay, every tap one
       load, and each drives exactly eight slicers. The lane, the path deck
       and the energy carry the eight-DQ load.
     - benches/clkbuf.sp at tt, ss and ff: clk_e less clk_pd1 0.09, 0.10 and
       0.06 ps, clk_o less clk_e 0.00 ps; in the path deck -0.50, -0.93 and
       -0.80 ps and -1.88, -1.88 and -1.72 ps
       (doc/notes/clkbuf-eight-dq.rst). The lane is error-free at every
       corner with the eight-DQ load (README).
     - yes
   * - RC-3
     - Centring a second time replaced the trained split with what it
       measured from there (split +2 to 0, worst error 16.9 to 29.2 ps).
     - serious
     - Centring clears the split when it starts and measures from split 0.
     - Logic-bench case centring_twice: split 4 both times, each phase
       moved 0.7 ps.
     - yes
   * - RC-4
     - Slips 9 to 15 never give a word from an isolated BL16 read, so a DQ
       one UI late ended as a gate time-out after 2,017 cycles.
     - serious
     - The search covers slips 0 to 8, and a burst whose word did not come
       by the next gap counts as a miss (doc/notes/gate-slip-search.rst).
     - Logic-bench case gate_search_without_slip: the no-slip status at
       slip 8 after 215 cycles (one DQ one UI late) and 162 cycles
       (two-group bursts).
     - yes
   * - RC-5
     - full_training recorded its training time before its checks, and the
       model bench printed a failed case as a comment and exited 0.
     - serious
     - Each case records its figures in a file of its own, and the model
       bench reads only those of passing cases
       (doc/notes/model-bench-case-figures.rst).
     - tests/test_model_figures.py applies tests/faults/vref_past_window.patch
       (398 PRBS errors after a training that reports done) to a copy and
       checks that full_training fails and no training time is printed.
     - yes
   * - RC-6
     - Segment d took each stage 2 vote first, so both sampling taps trailed
       a drift by up to 1.9 steps, and a carry held the group for about
       1 us. The stream ramp gave 44.5, 46.5 and 34.4 ps at tt, ss and ff.
     - serious
     - d stays within one step of the mean of a to c and holds the dither.
       A vote in the direction of the last update moves a to c, and a step
       inside a segment's own cell goes ahead while another waits for its
       carry. The gap request follows a carry after 20 ns, and stage 1 asks
       once on reaching its cell end (doc/notes/logic-stage2-drift.rst).
     - Model bench at tt, ss and ff in the clean-clone CI run of c94ea3f,
       with the extracted dq_sampler in the fits and the model's line tables
       held to the strobe train (doc/notes/model-line-tables.rst): tracking
       36.55, 39.53 and 33.77 ps (even 33.09, 32.01, 30.32 ps and odd 36.55,
       39.53, 33.77 ps), the reverse ramp at 35.41, 32.91 and 25.87 ps. The
       row is met at every corner, with 0.5 ps to spare at ss.
     - yes
   * - RC-7
     - Centring converted stage 1 codes to split steps one for one, from one
       sample of the stage 1 dither, over a sweep that cut the window.
     - serious
     - The lock code is the middle of the last reversal pair, the sweep is
       half a UI plus 8 codes, and the split is bisected in its own steps at
       two probe codes symmetric about the lock point, a middle halfway
       between two splits going away from the deeper edge
       (doc/notes/logic-centring-split.rst, logic-centring-halfway.rst).
     - Logic-bench cases centring_split_near_six (split 6, even -1.7 ps and
       odd -3.8 ps) and centring_with_duty_error_and_skew (split 8, +7.6
       and +5.4 ps) both miss half a split step (3.3 ps) on the model case
       of eb04384 and are listed misses. On the model case of the earlier
       cells the first passed (+2.3 and -1.0 ps).
     - partly
   * - RC-8
     - One shared strobe cannot centre DQ-to-DQ skews of 15 ps each way, so
       the tracking floor is about 22.6 ps before any loop error.
     - architecture
     - Not built: a per-DQ clock trim set from each DQ's own window, for
       after the specification is built.
     - The stretch row tracking_25 misses at every corner (36.55, 39.53 and
       33.77 ps, CI run of c94ea3f).
     - no
   * - RC-9
     - A whole .ci/run took 305 CPU minutes from a clean clone, so a
       two-core machine needs at least 153 minutes against CI's 120. The
       model's block fits ran in every lane and model bench at 428 to 504
       CPU s a corner, the lane's transistor run took 4.6 to 5.9 CPU s a
       bit, and each circuit fault reran a long bench at three corners.
     - serious
     - Delay lines cut after the turn's neighbour in the lane, the fits and
       the dcdl bench (rx/lines.py), fewer breakpoints and looser Newton
       tolerances where a run showed no figure moving, shorter fit decks, a
       14 ns gap between the lane's bursts, and both circuit faults aimed at
       one short run at the corner where they show.
     - The clean-clone .ci/run of 0fef209 took 98.9 CPU minutes and 25.4
       minutes of wall time on 8 cores. With the drawn dq_sampler extracted in
       the lane and its own configuration, that of c94ea3f took 104.4 CPU
       minutes and 24.6 minutes, and that of 0e13806 120.3 CPU minutes and
       29.0 minutes (README). The fits took 135 to 269
       CPU s a corner, still over the plan's 150 s at ss and in the lanes,
       and the transistor run 1.7 to 2.4 CPU s a bit
       (doc/notes/signoff-cpu.rst).
     - yes
   * - RC-10
     - The model that rx_top trains on took neither the lane's DQ-to-DQS
       launch timing nor its channel, so a skew in the lane's DQ driver left
       every trained code unchanged and moved both sampling instants by the
       whole skew.
     - serious
     - The lane's board (DQ launch skew and channel, channel/boards/, named
       by LANE_BOARD) is taken by the lane deck, the front and path fit
       decks and the model that the logic trains on (rx/board.py,
       doc/lane_board.rst).
     - tests/test_board.py, and ``make lane-skew`` at tt with DQ launched
       40 ps late: 0 of 272 errors, segments 32 15 31 16 against 24 21 23 22
       on the pad-line board, whose codes are those of the locked board, and
       instants +2.7 and +15.3 ps on transistors.
     - yes
   * - RC-11
     - With a longer ladder of the channel's own sections, or a lossless
       line section at the pad, the strobe path deck of the fits stopped at
       its first time point, so the lane could not run.
     - serious
     - The path deck starts from uic after a 3 ns idle lead-in with both
       strobe legs low, so every channel node starts at zero
       (doc/notes/path-deck-start.rst).
     - ``make lane-long`` (28 sections, 5.63 dB at 800 MHz) and ``make
       lane-pad-line`` (a 30 ps 50 ohm line at the pad) at tt: 0 of 272
       errors on both, instants -1.1 and +3.7 ps and -0.9 and +3.5 ps. The
       front fit deck keeps its operating-point start through the channel,
       which started on every channel tried.
     - yes
   * - RC-m1
     - benches/dcdl_edge.sp printed edges_lost but never failed and was in
       no configuration, while DR-4 cites its run.
     - minor
     - The bench is in crossed/crossed.toml, and crossed/run.py fails it
       unless 10 edges enter and none is lost.
     - ``make crossed`` at the four crossings: 10 of 10 edges at each
       (doc/crossed_corners.rst).
     - yes
   * - RC-m2
     - The review's other minor findings: the slicer's slow resolution at
       ss, PD1's idle odd slicer, the standard-cell AND that drives the dcdl
       bench, PD2's clock in that bench, the asynchronous release of the
       strobe-domain reset and the drift that an idle read path holds.
     - minor
     - Not acted on. The slicer's aperture at ss and the idle drift are for
       the datasheet.
     - None.
     - no
   * - RC-m3
     - A DQ stuck low passed the PRBS check, because a word of zeros seeded
       the checker with state 0, which PRBS7 never leaves.
     - serious
     - The checker refuses a seed of seven zeros, and every case that reads
       error-free words requires all eight checkers locked
       (doc/notes/prbs-zero-seed.rst).
     - Logic-bench case prbs_stuck_dq_stays_unlocked: PRBS_LOCKED = 0xdf with
       DQ 5 held at 0 (0xff on the checker before).
     - yes

6. Review of the drawn lane
===========================

The drawn lane was reviewed again (RE-1 to RE-10 and RP-1 to RP-5). The rows
below are the findings that the mended stage 2 segment touches; the others
have no row yet and are not acted on. Figures come from the clean-clone CI
run of 50c39fa: lane figures from the transistors with the extracted
dq_sampler, tracking figures from the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RE-1, RP-4
     - The model's trained sampling instants sit far from the transistors'.
     - serious
     - Not made. Row sampling_agreement is locked and listed in
       signoff/pending.
     - Lane bench: model against transistors 7.1 and 8.9 ps at tt, 11.3 and
       9.9 ps at ss, 19.3 and 18.2 ps at ff; no figure printed yet.
     - partly
   * - RE-6
     - A tracking case over 40 ps drops its figure.
     - serious
     - Not made; the skews are still one draw a case.
     - Model bench at ss: bursty and stream ramps 44.1 and 41.1 ps, read
       from the cases' own files; row tracking in signoff/pending.
     - partly
   * - RP-5
     - The CPU budget is 135 minutes before the flow.
     - serious
     - Not met: 174.2 CPU minutes (signoff/pending, ci_cpu;
       doc/notes/signoff-cpu.rst).
     - ``time bash .ci/run`` on a clean clone, recorded in README.
     - yes
   * - RE-m1
     - Superseded dcdl_q cells, the standard-cell gate and a logic trial
       patch in the tree; crossed delay lines not rerun.
     - minor
     - Removed; their notes cite 1fb7369 (dcdl_q) and c7e2f35. dcdl and
       dcdl_q rerun at the four crossings (doc/crossed_corners.rst).
     - ``make crossed CROSSED_BENCH=dcdl,dcdl_q``, runs build/crossed-q3.
     - yes
