Model strobe path against the transistors
=========================================

1. Design
---------

The strobe travels from the bench DRAM through the channel and the pads to
dqs_rx, dqs_gate and the stage 1 line (dcdl), whose output dqs_edge feeds PD1
through a clock buffer and stage 2. Stage 2 is four dcdl_q segments (a to d)
with a clock buffer on every tap. The buffer on tap a gives clk_e, the one
on tap c gives clk_o, and tap d goes to PD2 against the next dqs_edge. A
slicer samples the preamp output t_s after its clock edge.

The model (rx/model.py) adds one figure for each stage. Before the change
described here it took one segment table for all four places and one clock
buffer delay for PD1, clk_e and clk_o, all fitted in decks whose drive and
loads differed from the lane's.

2. Strobe path bench
--------------------

rx/strobe_bench.py builds a deck from the lane's own pieces: the DRAM drivers
and channels, the pads, dqs_rx, dqs_gate, dcdl and PD1 as rx/lane.py has
them, then four segments with their own codes, the four tap buffers, PD2,
the data sampler on a static input and the deserialiser on clk_e and clk_o.
The strobe is the 16-bit training burst after a 2 ns idle lead-in. The deck
starts from its operating point with the lane's calibration options (trtol
40, reltol 5e-3, KLU) and a 5 ps step ceiling.

Every node is timed at its rising crossing, the pad at its differential zero
crossing and every logic node at half the supply. Edges are paired by count
from the first source edge, so a line longer than the strobe period is still
timed on its own edge. Source edges 2 to 6 are used, and their stage delays
differ by less than 1 ps. The bench fails when a node has fewer edges than
its input or an edge comes before its input, and when a code that is higher
in one code set than in another does not lengthen its stage. The same run
fits the model at the corner (rx.fits.fit_corner) on the same netlist, so
both sides always see one tree state.

The bench was run by ``signoff sim`` at tt, ss and ff with a development
configuration that adds it as a command bench beside signoff/rx.toml (not
committed), at two code sets:

- dcdl 65 with all four segments at 21, the tt lane codes of the last
  sign-off run;
- dcdl 132 with segments a to d at 9, 40, 24 and 56, which puts each segment
  in another coarse cell and at fine codes 8 and 9.

3. Sampling instants
--------------------

The lane (lane_figures) and the model (Plant.strobe_delays) place an instant
against the preamp eye centre from the terms in the table below.

.. list-table::
   :header-rows: 1

   * - Term
     - Lane, transistors
     - Model
   * - strobe source to pad
     - in the transient
     - pad crossing of the model strobe (linear channel, 40 ohm driver,
       fitted termination)
   * - pad to dqs_edge
     - in the transient
     - rx_gate_s plus the line table at the dcdl code
   * - dqs_edge to tap a (even) or tap c (odd)
     - in the transient
     - segment table at each code, with the place terms of section 5
   * - tap to clk_e or clk_o
     - in the transient
     - tap clock buffer at the tap's fine code
   * - clock edge to sampling instant
     - slicer_delay_s: in the last sign-off run N1 UI plus the PD1 preamp
       delay less the PD1 clock delay at the first late dcdl code, now the
       sampler vernier at the corner
     - slicer_instant_s from the sampler vernier at 1.2 V and 27 C, with
       its drift
   * - eye centre
     - widest gap of the preamp zero crossings over the steady window of the
       256-bit burst
     - centre of the peak-distortion eye of the model's preamp pulse
   * - supply and temperature
     - the corner's own, in the transient
     - every delay fitted at 1.2 V and 27 C and moved to the corner by its
       alpha_V and alpha_T, now from drift points at the corner's own supply
       and temperature
   * - step ceiling
     - 20 ps in the lane deck, 5 ps in the training decks
     - 20 ps in the block decks, 10 ps in the path deck

Note that the model's time zero is the start of the source ramp, while the
stimulus times an edge at its middle. The pad crossing therefore reads 75 ps
(half the 150 ps ramp) later in the model, and the eye centre moves by the
same amount, so the difference drops out of strobe_delays. The tables below
give the model's pad stage from the middle of the ramp.

4. Results before the change
----------------------------

The tables below compare the model fitted by the previous rx/fits.py and
rx/model.py (as of e83b0bb) with the strobe path bench in the same run
(model and schematic). The runs are build/h3-strobe-tt-1 and
build/h3-strobe-ss-1 on the tree of e83b0bb, and build/h3-strobe-ff-old on
the cells of build/h3-strobe-ff-4, with dcdl_q's fine loads on the inputs of
cell 0's return gate. At ss the first bench version paired dcdl 132 with the
strobe edge before its own, so the line and the sums of that column are
given with the period (1,250 ps) added back. Each entry gives bench, model
and model less bench in ps.

The first table is at dcdl 65 with all four segments at 21.

==================  ======================  ======================  ======================
Stage               tt                      ss                      ff
==================  ======================  ======================  ======================
pad                 426.1  424.5  -1.6      427.1  424.5  -2.6      425.3  424.5  -0.8
dqs_rx and gate     345.5  403.1  +57.6     446.9  519.3  +72.4     274.2  317.0  +42.8
line                715.3  693.3  -22.0     1017.5  995.3  -22.2    511.8  490.2  -21.6
segment a           298.1  310.8  +12.8     416.6  443.0  +26.4     219.4  214.9  -4.5
segment b           313.5  310.8  -2.7      442.1  443.0  +0.9      217.9  214.9  -3.0
segment c           313.5  310.8  -2.7      442.2  443.0  +0.8      217.9  214.9  -3.0
segment d           328.0  310.8  -17.2     464.5  443.0  -21.5     230.3  214.9  -15.4
clkbuf to clk_e     182.9  130.8  -52.1     256.7  182.5  -74.2     103.9  94.6  -9.3
clkbuf to clk_o     180.3  130.8  -49.5     253.2  182.5  -70.7     102.0  94.6  -7.4
clkbuf to clk_pd1   138.2  130.8  -7.4      189.8  182.5  -7.4      100.5  94.6  -5.9
source to clk_e     1967.9  1962.5  -5.4    2564.8  2564.5  -0.3    1534.6  1541.2  +6.6
source to clk_o     2592.3  2584.2  -8.1    3445.6  3450.5  +4.9    1968.4  1970.9  +2.5
four segments       1253.1  1243.4  -9.7    1765.3  1772.0  +6.6    885.4  859.4  -26.0
==================  ======================  ======================  ======================

The second table is at dcdl 132 with segments a to d at 9, 40, 24 and 56.

==================  ======================  ======================  ======================
Stage               tt                      ss                      ff
==================  ======================  ======================  ======================
pad                 426.1  424.5  -1.6      427.2  424.5  -2.7      425.3  424.5  -0.8
dqs_rx and gate     345.6  403.1  +57.5     446.9  519.3  +72.4     274.1  317.0  +42.9
line                1180.7  1161.5  -19.2   1683.8  1668.9  -14.9   845.2  816.2  -29.0
segment a           209.4  221.5  +12.1     287.1  312.4  +25.3     167.4  160.2  -7.2
segment b           442.8  430.6  -12.3     624.8  615.9  -8.9      310.0  300.2  -9.8
segment c           332.0  325.1  -6.9      466.5  462.2  -4.3      233.3  228.2  -5.1
segment d           560.5  548.4  -12.1     768.9  784.1  +15.2     393.9  383.8  -10.1
clkbuf to clk_e     198.1  130.8  -67.2     278.2  182.5  -95.7     105.7  94.6  -11.1
clkbuf to clk_o     191.2  130.8  -60.4     268.8  182.5  -86.3     103.0  94.6  -8.4
clkbuf to clk_pd1   136.8  130.8  -6.0      188.4  182.5  -5.9      99.7  94.6  -5.1
source to clk_e     2359.9  2341.5  -18.4   3123.1  3107.5  -15.5   1817.8  1812.6  -5.2
source to clk_o     3127.9  3097.1  -30.8   4205.0  4185.6  -19.4   2358.4  2341.0  -17.5
four segments       1544.8  1525.6  -19.2   2147.3  2174.5  +27.2   1104.6  1072.4  -32.2
==================  ======================  ======================  ======================

Single stages were out by up to 96 ps, but the largest errors had opposite
signs (the receiver and gate too slow, the tap clock buffers too fast at tt
and ss, the line too fast), so the sums from the source to clk_e and clk_o
were within 31 ps. With dcdl_q's fine loads moved off its output (ff), the
tap buffers were 7 to 9 ps fast and the sums within 7 ps at dcdl 65.

5. Cause and fix
----------------

The fits differed from the lane in six ways.

- The receiver and gate were timed on the first strobe edge after the
  preamble state at the operating point, with the gate driving a segment
  instead of dcdl. That deck read 403 ps at tt against 345 ps on the bench.
  In a deck with the lane's loads, the first edge from the preamble state
  read 376 ps, the third 355 ps, and the third edge of the lane's own burst
  from an idle strobe 345 ps (build/h3-dev, tree of e83b0bb).
- The clock buffer was fitted behind dcdl, whose output edge is fast. A tap
  of the dcdl_q of the tt and ss runs is the segment's return gate with the
  fine loads on it, and its slower edge adds 22 ps to the buffer at fine code 0 and about 3.5 ps for each
  fine load (tt). The model used the same figure for clk_e, clk_o and PD1.
- Segment a is driven by dcdl and reads 10 ps faster than a segment driven by
  a segment. Segment d drives PD2 instead of a segment and reads 19 ps
  slower. The fine loads of a tap also slow the segment after it, by 2.2 ps
  for each fine load when that segment is at coarse 0 and 1.7 ps above it,
  where the edge enters a forward gate instead of the turn gate.
- The line was fitted from a 200 ohm source with a 60 ps edge and loaded by
  one clock buffer. Behind the gate and with segment a, PD1's buffer and PD2
  on dqs_edge it reads 27 ps longer than the check deck's line at code 79.
- The fit decks run with a 20 ps step ceiling, which read the line in the
  path deck 4.5 ps long at code 79 against a 5 ps ceiling. A 10 ps ceiling
  was within 1 ps.
- Every delay was fitted at 1.2 V and 27 C and moved to the corner by
  separate supply and temperature coefficients from 1.14 V 27 C and
  1.2 V 105 C. At ss (1.14 V, 105 C) that read the line 2% long (20 ps at
  dcdl 65) and the segments 1.5% long, once the other terms were right.

The fits (rx/fits.py) now run a path deck at 1.2 V and 27 C that holds the
strobe path as the lane does: the training burst from an idle strobe through
the drivers, channels and pads, dqs_rx, dqs_gate, dcdl at code 79 (4/15),
segments at coarse 0 to 3 with the tap buffers, PD1, PD2, the data sampler
and the deserialiser. It times the second strobe edge with a 10 ps ceiling.
Its receiver-and-gate delay, PD1 buffer and tap buffer replace the block
figures, and the front and line decks still give their drift. The line
table is moved by the path deck's line less the check deck's at code 79,
and the table of segments b and c takes the path deck's figures. The fine
deck also times the clock buffer and the next segment behind each fine code,
the latter once at coarse 0 and once at coarse 1.

The drift points of every fit deck are now the corner's own supply at 27 C
and the corner's own supply and temperature (1.14 V 27 C and 1.14 V 105 C at
ss, 1.26 V 27 C and 1.26 V -40 C at ff), so the model meets the delays of
its decks at the corner exactly. At tt the points are unchanged.

The model (rx/model.py) gains the terms in the table below. A fit file
without them (such as tests/cases/model_fit_tt.json as it stands) reads as
before.

.. list-table::
   :header-rows: 1

   * - Fit figure
     - Model term
   * - tap_clkbuf_s, tap_clkbuf_fine_s
     - ``tap_clock_s(code)``: buffer delay from a tap at that segment code
   * - dcdl_q_first_s, dcdl_q_last_s
     - segment a after the line and d into PD2, in ``segment_delays``
   * - dcdl_q_drive_fine_s
     - a segment after a tap at fine code f, one row for coarse 0 and one
       above it, in ``segment_delays``
   * - clkbuf_s
     - PD1's buffer, as before, now from the path deck
   * - dcdl_drive_s
     - taken into dcdl_coarse_s

``Plant.tap_instants(dcdl, segments, vdd, temp)`` gives both absolute
instants for four segment codes, and ``sampling_instants``,
``strobe_delays``, ``pd2_vote`` and ``lock`` use these terms. tb/analog.py
and lane.model_instants still add ``segment.delay``, ``clkbuf`` and
``instant`` themselves, so they must call ``tap_instants`` and
``segment_delays`` to follow the change.

6. Results after the change
---------------------------

The tables below compare the fitted model with the strobe path bench in the
same run (model and schematic). The runs are build/h3-strobe-tt-3 (fits of
5d3ef31), build/h3-strobe-ss-4 and build/h3-strobe-ff-4 (fits of 1c89d0c,
which differ from 5d3ef31 at tt only in the pad edge search, which finds
the same edges there). dcdl and dcdl_q were being resized while these ran,
so each run holds its own netlist (cells.spice in its folder), and the bench
figures differ from those of section 4 and between corners. The tt and ss
runs have dcdl_q with its fine loads on the output, and the ff run has them
on the inputs of cell 0's return gate, where the tap clock buffer moves by
only 4 ps over the fine codes. Each entry gives bench, model and model less
bench in ps.

The first table is at dcdl 65 with all four segments at 21.

==================  ======================  ======================  ======================
Stage               tt                      ss                      ff
==================  ======================  ======================  ======================
pad                 426.1  424.5  -1.6      427.1  424.5  -2.6      425.3  424.5  -0.8
dqs_rx and gate     345.5  344.2  -1.3      446.9  442.8  -4.1      274.2  273.5  -0.7
line                714.6  720.8  +6.2      1016.4  1023.9  +7.5    511.8  522.0  +10.2
segment a           302.5  301.8  -0.7      423.0  422.0  -1.0      219.4  219.6  +0.2
segment b           320.0  320.8  +0.8      451.5  452.9  +1.4      217.9  217.1  -0.8
segment c           320.0  320.8  +0.8      451.7  452.9  +1.2      217.9  217.1  -0.8
segment d           347.1  340.0  -7.2      476.0  468.9  -7.0      230.3  224.8  -5.5
clkbuf to clk_e     183.8  182.8  -0.9      258.1  256.8  -1.2      103.9  103.3  -0.6
clkbuf to clk_o     181.2  182.8  +1.7      254.5  256.8  +2.3      102.0  103.3  +1.2
clkbuf to clk_pd1   137.3  139.0  +1.6      188.6  191.2  +2.6      100.5  101.0  +0.5
source to clk_e     1972.5  1974.1  +1.6    2571.5  2570.0  -1.5    1534.6  1542.8  +8.3
source to clk_o     2609.8  2615.6  +5.8    3471.1  3475.7  +4.6    1968.4  1977.1  +8.6
four segments       1289.6  1283.3  -6.3    1802.1  1796.6  -5.5    885.4  878.6  -6.8
==================  ======================  ======================  ======================

The second table is at dcdl 132 with segments a to d at 9, 40, 24 and 56.

==================  ======================  ======================  ======================
Stage               tt                      ss                      ff
==================  ======================  ======================  ======================
pad                 426.1  424.5  -1.6      427.2  424.5  -2.7      425.3  424.5  -0.8
dqs_rx and gate     345.6  344.2  -1.4      446.9  442.8  -4.1      274.1  273.5  -0.6
line                1180.1  1189.1  +9.0    1683.2  1690.2  +6.9    845.2  858.8  +13.5
segment a           213.0  215.2  +2.2      291.3  296.5  +5.2      167.4  166.3  -1.1
segment b           452.1  452.2  +0.1      637.9  640.4  +2.5      310.0  308.1  -1.9
segment c           341.0  342.1  +1.0      479.6  482.0  +2.3      233.3  232.3  -1.1
segment d           570.5  574.7  +4.2      786.1  803.2  +17.0     393.9  390.5  -3.4
clkbuf to clk_e     200.5  198.2  -2.3      281.8  280.2  -1.6      105.7  104.7  -1.0
clkbuf to clk_o     193.3  194.4  +1.1      272.0  274.4  +2.4      103.0  104.4  +1.4
clkbuf to clk_pd1   136.5  139.0  +2.5      188.1  191.2  +3.1      99.7  101.0  +1.3
source to clk_e     2365.2  2371.1  +5.9    3130.4  3134.1  +3.8    1817.8  1827.8  +10.1
source to clk_o     3151.1  3161.6  +10.5   4238.1  4250.7  +12.6   2358.4  2367.8  +9.4
four segments       1576.6  1584.2  +7.6    2195.0  2222.0  +27.0   1104.6  1097.2  -7.5
==================  ======================  ======================  ======================

Every stage of the first code set is within 10.2 ps and both sums from the
source to clk_e and clk_o within 8.6 ps at the three corners. At the second
code set the sums are within 12.6 ps. The line reads 6 to 14 ps long, most
at ff and at the higher code, and segment d at ss (section 7) is the largest
single error.

The tt run was repeated on the cells of d8739d9, where dcdl_q holds its fine
loads on the inputs of cell 0's return gate (build/h3-strobe-tt-4, model and
schematic). The table below gives its figures in the same form.

==================  =====================  =====================
Stage               dcdl 65 / 21            dcdl 132 / 9 40 24 56
==================  =====================  =====================
pad                 426.1  424.5  -1.6     426.1  424.5  -1.6
dqs_rx and gate     345.5  344.2  -1.3     345.6  344.2  -1.4
line                715.2  722.4  +7.2     1180.5  1190.9  +10.4
segment a           302.1  300.2  -1.9     227.3  225.7  -1.6
segment b           299.7  298.6  -1.1     427.1  423.0  -4.2
segment c           299.7  298.6  -1.1     319.8  317.4  -2.4
segment d           316.2  318.1  +1.9     547.4  547.5  +0.0
clkbuf to clk_e     141.4  141.1  -0.3     143.7  141.9  -1.8
clkbuf to clk_o     138.9  141.1  +2.2     140.2  141.7  +1.5
clkbuf to clk_pd1   137.0  137.5  +0.5     135.3  137.5  +2.1
source to clk_e     1930.4  1932.3  +2.0   2323.2  2327.2  +4.0
source to clk_o     2527.2  2529.5  +2.3   3066.6  3067.4  +0.8
four segments       1217.7  1215.5  -2.2   1521.7  1513.6  -8.2
==================  =====================  =====================

Every stage is within 10.4 ps and the sums to clk_e and clk_o within 4.0 ps.

7. Limits
---------

The comparison covers the strobe path from the source edge to clk_e, clk_o,
clk_pd1 and tap d. It does not cover the slicer instant or the eye centre,
and so it does not reproduce the lane's model_instants row. The lane's own
figures also carry its 20 ps step ceiling (5.5 ps on dqs_edge and 10.5 ps on
tap d, doc/notes/lane-tolerances.rst). In the last sign-off run the lane took
its slicer delay from PD1 training (181 ps at tt in doc/notes/lane-cpu.rst)
and the model took the vernier's t_s (168 ps at tt in
doc/notes/model-fits.rst), so that row also holds about 13 ps between the two
definitions.

Segment d depends on where tap d lands against PD2's clock, because PD2's
input pair kicks back when its clock rises. The path deck lands tap d 115 ps
after the next dqs_edge at tt, and lock puts it about 20 ps after, so
dcdl_q_last_s carries PD2's kickback at another instant. At the second code
set at ss, where the four segments are 945 ps longer than the period, d
reads 17 ps long.

The fits now take more CPU than before, mostly in the path deck, as the
table below gives (schematic, the runs of section 6).

======  ==========  ==========  ==========
Corner  Fits (s)    Path deck   Fits
                    (s)         before (s)
======  ==========  ==========  ==========
tt      386         143         198
ss      422         174         229
ff      368         110         241
======  ==========  ==========  ==========

On the cells of d8739d9 the fits took 441 s at tt (build/h3-strobe-tt-4), of
which 135 s in the path deck and 80 s in the fine deck. That is over the
five minutes a corner that the model bench allows for its fits.

The figures before come from build/h3-strobe-tt-1, build/h3-strobe-ss-1 and
build/h3-strobe-ff-old. The path deck with a 20 ps ceiling and three edges
took 96 s at tt, and its line read 4.5 ps long.
