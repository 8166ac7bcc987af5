Lane model and its block fits
=============================

1. Design
---------

The model (rx/model.py) predicts the eye at the preamp output, the sampling
instants of both slicers and the decisions of both phase detectors from
figures that short transistor benches (rx/fits.py) fit at the sign-off
corner. Every bench reads the cells through the sign-off netlist, so a
resized line or gate changes the model on its next run.
``python -m rx.model`` runs the fits, prints each figure with the deck that
made it, and prints the model's eyes and its own lock codes. It exits
non-zero when a run fails or an output is missing, truncated or garbled.
``python -m rx.model --fit FIT --lane RUN --plot PNG`` draws the model's
statistical eye beside the eye of a transistor lane run
(doc/plots/model_eye_tt.png).

The pulse response at the pad is the inverse transform of the driver (40 ohm,
150 ps linear edges, 200 fF), the channel's S21 from scikit-rf and the pad
(fitted termination, 200 fF) for one UI. The preamp is a gain and a single
pole, and the slicer averages the preamp output over its aperture. The
peak-distortion eye, the statistical eye and the PD decisions follow the
equations of the plan. Each block delay drifts as
D = D_0 (1 + alpha_V (V - 1.2 V) + alpha_T (T - 27 C)), with D_0 and both
coefficients fitted at the corner's process from runs at 1.2 V 27 C and two
drift points. At tt these are 1.14 V 27 C and 1.2 V 105 C. At a corner of
another supply or temperature they are the corner's supply at 27 C and the
corner's own supply and temperature (1.14 V 27 C and 1.14 V 105 C at ss,
1.26 V 27 C and 1.26 V -40 C at ff), so the model meets the corner exactly.
A line's code adds its fine table to its coarse table and takes the drift of
its coarse cell. The strobe path terms that depend on the place of a segment
and on the fine code of a tap are described in
doc/notes/model-strobe-path.rst.

2. Interface for testbenches
----------------------------

``Plant(fit, gbps, vddq, faults, duty_error_s, pd1_offset_v)`` holds one
corner. ``plant_from_file(path)`` builds it from a fit file such as
tests/cases/model_fit_tt.json. Times are in seconds and voltages in volts.
The methods below are what a logic bench needs.

.. list-table::
   :header-rows: 1

   * - Method
     - Result
   * - ``strobe_delays(codes, vdd, temp)``
     - per DQ, even and odd sampling instants less the eye centre, wrapped
       to half a UI, positive when late
   * - ``sampling_instants(codes, vdd, temp)``
     - absolute even and odd instants after the rising source edge
   * - ``pd1_vote(codes, vdd, temp)``
     - 1 when PD1 samples the strobe high
   * - ``pd2_vote(codes, vdd, temp)``
     - 1 when the end of segment d leads the next dqs_edge by more than t_p2
   * - ``eye(vref_code)``
     - centre and width of the peak-distortion eye at the preamp output
   * - ``statistical_eye(vref_code, residual_offset_v)``
     - centre and width at 1e-12
   * - ``slicer_decision(dq, phase, trim_code)``
     - decision with the calibration switch closed (1 while the trimmed
       offset is below zero), or on a bit stream when ``bits`` is given
   * - ``decide(bits, dq, phase, codes, vdd, temp)``
     - one decision per bit at that phase's sampling instant
   * - ``lock(n1, vdd, temp)``
     - codes at both PD transitions, as training on the model finds them

``Codes`` carries dcdl, dcdl_q (base), split, vref, the sixteen trim codes
and the PD1 trim. ``DqFault`` carries one DQ's skew from DQS at the source
and the raw offsets of its two slicers referred to the pad. An offset beyond
the trim reach never flips ``slicer_decision``.

3. Benches
----------

The benches are written by rx/fits.py into the run folder. Each starts from
its operating point, runs one ngspice at a time with num_threads=1, and fails
when an edge it measures is missing or a table does not rise with its code.

.. list-table::
   :header-rows: 1

   * - Deck
     - Conditions
     - Figures
   * - path
     - nominal
     - the lane's strobe path from the DRAM driver to clk_e, clk_o, clk_pd1
       and tap d with every lane load: receiver and gate, dcdl at 4/15,
       PD1 buffer, tap buffer, segments a to d in their places
   * - front
     - all three
     - drift of the receiver and gate, dcdl_q delay at coarse 0 to 3 with
       each segment driven and loaded by segments, drift of a tap buffer
   * - line
     - all three
     - dcdl coarse table from one pass through all 32 cells, drift of the
       PD1 buffer
   * - pd2
     - all three
     - PD2 decision instant t_p2 by bisection to 0.6 ps
   * - fine
     - nominal
     - fine tables of dcdl and dcdl_q from static codes 0, 5, 10 and 15, and
       the tap buffer and next segment (at coarse 0 and 1) behind each code
   * - check
     - nominal
     - dcdl at code 4/15 and dcdl_q at code 1/15, run directly
   * - preamp
     - nominal
     - ladder ends, pad high level (termination), small-signal gain and
       pole, output noise from a .noise run
   * - sampler
     - all three, plus a wide run and a trimmed run at nominal
     - preamp gain and pole from the transient with both slicers clocked,
       aperture, sampling instant t_s and offset of each slicer, trim step

The coarse table comes from one run at the last coarse cell. For code c the
edge passes c forward gates, turns in cell c and comes back through c return
gates, so the forward arrival at cell c, the turn of the last cell (for the
same edge polarity) and the return from cell c add up to the delay at code c.

The sampler deck places a data transition near every slicer clock edge and
steps its offset from the clock from edge to edge. Each slicer sees rising
and falling transitions in turn, so an instant and an offset follow from its
decisions, and the run fails unless the decisions of both edge polarities
bracket the instant. The preamp output is taken from the same run, with the
kickback of both slicers in it. The runs at low supply and hot are placed by
the clock buffer's drift.

4. Figures
----------

The table below gives the fitted figures at the three corners before the
path deck and the corner drift points were added. They come from
``python -m rx.model`` run by ``signoff sim`` at each corner on the schematic
netlist of the cells as they stand with this note (model). The fit files are
tests/cases/model_fit_tt.json, model_fit_ss.json and model_fit_ff.json.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preamp gain, transient fit
     - 1.91
     - 1.81
     - 2.03
   * - preamp pole, transient fit (GHz)
     - 1.99
     - 1.85
     - 2.21
   * - preamp gain, small signal
     - 2.09
     - 2.03
     - 2.20
   * - preamp pole, small signal (GHz)
     - 3.02
     - 2.80
     - 3.27
   * - preamp output noise (mV rms)
     - 0.85
     - 0.85
     - 0.86
   * - pad termination (ohm)
     - 61.3
     - 66.4
     - 56.9
   * - slicer sampling instant t_s (ps)
     - 168
     - 212
     - 136
   * - slicer aperture (ps)
     - 57
     - 71
     - 46
   * - trim step at the preamp output (mV)
     - 6.0
     - 7.0
     - 8.6
   * - dqs_rx and dqs_gate, pad to gated (ps)
     - 403
     - 457
     - 357
   * - clkbuf (ps)
     - 131
     - 159
     - 107
   * - PD2 decision instant t_p2 (ps)
     - 20
     - 29
     - 17
   * - dcdl at codes 0, 16 and 496 (ps)
     - 241, 354, 3,723
     - 298, 437, 4,584
     - 195, 286, 3,022
   * - dcdl fine range (ps)
     - 105
     - 129
     - 84
   * - dcdl_q at codes 0, 16, 32 and 48 (ps)
     - 180, 288, 393, 511
     - 222, 356, 485, 631
     - 143, 231, 318, 413
   * - dcdl_q fine range (ps)
     - 71
     - 82
     - 59
   * - alpha_V of dcdl, cell 16 (1/V)
     - -2.03
     - -2.36
     - -1.75
   * - alpha_T of dcdl, cell 16 (1/K)
     - 0.344e-3
     - 0.336e-3
     - 0.428e-3
   * - alpha_V of t_s (1/V)
     - -2.01
     - -1.49
     - -1.53
   * - turn offset taken off dcdl cells 1 to 30 (ps)
     - 15.2
     - 16.7
     - 14.2
   * - table less direct run, dcdl_q 1/15 (ps)
     - 0.5
     - 0.5
     - -0.3
   * - CPU of the fits (s)
     - 174
     - 216
     - 206
   * - peak-distortion eye, Vref at the pad mid-level (ps)
     - 553
     - 554
     - 562
   * - peak-distortion eye, widest Vref (ps)
     - 564
     - 559
     - 562
   * - statistical eye at 1e-12, widest Vref (ps)
     - 539
     - 534
     - 537
   * - model lock, dcdl code (N1 = 2)
     - 56
     - 25
     - 93
   * - model lock, dcdl_q base code
     - 23
     - 16
     - 32
   * - even instant from the eye centre at the model lock (ps)
     - 0.6
     - 35.5
     - -5.3
   * - odd instant from the eye centre at the model lock (ps)
     - 16.3
     - 122.1
     - 5.8

The peak-distortion eye at tt is 3% narrower than the transistor lane's
571 ps (last lane sign-off run, tt, Vref code 26), and at ff 3% narrower than
its 579 ps. The statistical eye is an estimate under exactly its assumptions:
the .noise figure of the preamp as Gaussian noise, 2 ps rms random jitter and
a residual slicer offset of half a trim step each way. It leaves out the
slicer's own noise.

5. Limits of the fits
---------------------

The aperture cannot be read from the decisions, because the preamp's pole
smooths the input more than any aperture up to 100 ps does. It is taken
instead as the rise of the integrating nodes' common mode from 5% to 30% of
the supply after the clock, which ends where the latch PMOS turn on.

The sampler vernier resolves the sampling instant to about +-10 ps and the
offset to about +-30 mV at the preamp output. The fitted schematic offset is
therefore not distinguishable from zero, and the trim step (from codes +-10)
carries the same uncertainty. The offset bench gives the trim figures that
sign-off holds.

The pass through every cell times each turn as the last cell's. Against
direct runs of the whole line at tt, that read 16 to 17 ps long at codes 16,
192 and 384 alike, and 4 ps long at code 0. The fit therefore takes the
difference at the check code (4/15, 14 to 17 ps over the corners) off coarse
cells 1 to 30, which leaves the tt table within 2 ps of those three direct
runs. The check is then a calibration for dcdl and no longer a test of it.
The last cell keeps its own direct figure, so the step into it reads about
16 ps longer than the others. The table of dcdl_q meets its direct run within
1 ps at every corner.
