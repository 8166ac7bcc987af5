Strobe loops on the model lane
==============================

The logic bench closed around the model at tt (``tests/cases/model_fit_tt.json``)
missed every tracking case. The settled grid reached 73.5 ps at 1.14 V and
105 C, the ramp 60.5 ps with 25% reads and 102 ps in a read stream, and the
stream dithered by 23.7 ps peak to peak against 15 ps. Traces of the votes and
codes of each burst (``tb/run.py --trace CASE``) showed five causes, one in the
bench, three in the logic and one in dcdl_q.

The plant read the codes once for a whole seamless series of up to 16 bursts,
so in a stream the PD levels and sampling instants of bursts 2 to 16 came from
codes that the loop had already changed. Those votes carried new tags and
passed as fresh. The plant now reads the codes on the pins before every group
of 8 bits, as the model's line follows a fine code at once. On the previous fit
this alone brought the stream dither to 14.4 ps.

A stage's update count follows its position by two clock cycles (decoder, then
Gray count). In a stream a vote arrives every cycle, so the two votes after an
update still matched the old count and were taken. Each update then came as
three, and with the double step after four agreeing votes stage 1 swung by
five codes (35 ps) within 400 ns. A vote is now fresh only when neither stage
has moved in the two cycles before it.

With 25% reads a fresh vote arrived about 7.7 times a microsecond, and the
alternate updates gave each stage half of them, while the ramp needs about 3.3
stage 1 steps and 3.6 segment steps a microsecond. Both stages now update on
every vote that is fresh for both. PD1 sees only the stage 1 code and PD2
compares two edges of the same dqs_edge, so the two loops do not disturb each
other. Stage 2 moves one fine step of one segment an update and has lost its
double step, so clk_o never moves by more than one step.

A carry needs a gap, and a stream leaves none until ``gap_request``. With the
request after 1 us, both stages stood still for up to 1 us at every coarse
boundary of the ramp. The request now comes after 200 ns (CARRY_CYCLES).

The dcdl_q fine range is shorter than its coarse step (70.9 ps against 108 ps
at tt in the present fit, 77 ps in the one before), so no segment delay
between fine 15 of one coarse cell and fine 0 of the next can be set. A
quarter period falls into that 37 ps gap near 1.14 V and near 1.26 V at -40 C.
With the earlier rule, which moved a, b, c and d in turn, the segment at the
turn toggled across the gap and moved a tap by the whole gap on every other
vote. Segment d now takes the votes while it stays within one step of a to c,
and a to c follow it one at a time, so the dither sits on d, which moves no
tap. While d waits for a carry, a to c take the votes only within their cells.
Segment a sets clk_e and d sets clk_o (clk_o is the locked end less d), so
when the quarter period lies inside the gap each of them, and the sum of a to
c, is still up to the whole gap from where it should be. That residue is the
cell's (see the note on the dcdl_q gap at ss), and the logic cannot remove it
without knowing the size of the gap.

The table gives the worst sampling error of any DQ and phase (ps) from the
model cases at tt. Before is the logic and plant as they were, on the fit of
that time (77 ps fine range). After is the present logic on the present fit
(``tests/cases/model_fit_tt.json``, regenerated from the present cells). The
last column runs the present logic on a copy of the present fit whose dcdl_q
fine loads are spread evenly over one coarse step. It is a check of the logic
alone and not a cell. The lane has seeded skews of up to 15 ps each way on
every DQ.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case (limit)
     - Before
     - After
     - Gap-free dcdl_q
   * - tracking_settled_grid (40)
     - 73.5
     - 56.6
     - 33.6
   * - tracking_ramp_bursty (40)
     - 60.5
     - 63.7
     - 33.3
   * - tracking_ramp_stream (40)
     - 102
     - 71.1
     - 45.9
   * - stream_dither, peak to peak (15)
     - 23.7
     - 7.0
     - 7.0
   * - centring_with_duty_error_and_skew, mean (one fine step)
     - -0.8
     - -3.0
     - -3.2

The figures come from the logic bench on the model, not from the schematic
(runs in ``build/work-loop/base``, ``final`` and ``nogap9``). Both the stream
dither and centring pass on the present fit, and the dither is one step of
each stage. The three tracking cases stay failed at tt until the dcdl_q fine
range covers its coarse step, as the delay-line budget already asks (a
boundary step of 10 ps or less). The stream ramp also misses by 5.9 ps with a
gap-free dcdl_q. Of its 45.9 ps the seeded DQ skews take about 15 ps, and clk_o
sits 5 to 10 ps later than clk_e because PD2 locks the line to two UI plus its
own decision instant. The rest is most likely lag at the coarse boundaries of
dcdl, where stage 1 waits up to 200 ns for a requested gap plus the rest of a
16-burst series, but that part has not been traced.
