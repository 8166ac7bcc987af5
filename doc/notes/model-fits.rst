Lane model and its block fits
=============================

1. Design
---------

The model (rx/model.py) predicts the eye at the preamp output and the
sampling instants of both slicers from figures that short transistor benches
(rx/fits.py) fit at the sign-off corner. Every bench reads the cells through
the sign-off netlist, so a resized line or gate changes the model on its next
run. ``python -m rx.model`` runs the fits, prints each figure with the deck
that made it, and prints the model's eyes. It exits non-zero when a run fails
or an output is missing, truncated or garbled.

The pulse response at the pad is the inverse transform of the driver (40 ohm,
150 ps linear edges, 200 fF), the channel's S21 from scikit-rf and the pad
(fitted termination, 200 fF) for one UI. The preamp is a gain and a single
pole, and the slicer averages the preamp output over its aperture. The
peak-distortion eye, the statistical eye and the PD decisions follow the
equations of the plan. Each block delay drifts as
D = D_0 (1 + alpha_V (V - 1.2 V) + alpha_T (T - 27 C)), with D_0 and both
coefficients fitted at the corner's process from runs at 1.2 V 27 C,
1.14 V 27 C and 1.2 V 105 C.

2. Benches
----------

The benches are written by rx/fits.py into the run folder. Each starts from
its operating point, runs one ngspice at a time with num_threads=1, and steps
nothing that it does not check.

.. list-table::
   :header-rows: 1

   * - Deck
     - Conditions
     - Figures
   * - front
     - all three
     - pad-to-gate delay of dqs_rx and dqs_gate (rx_gate), dcdl_q delay at
       coarse 0 to 3 with a segment before and after each
   * - line
     - all three
     - dcdl coarse table from one pass through all 32 cells, clkbuf delay
   * - pd2
     - all three
     - PD2 decision instant t_p2 by bisection to 0.6 ps
   * - fine
     - nominal
     - fine tables of dcdl and dcdl_q, one fine code a clock edge
   * - check
     - nominal
     - dcdl at code 5/11 and dcdl_q at code 2/7, to hold the tables to
   * - preamp
     - nominal
     - ladder ends, pad high level (termination), small-signal gain and pole,
       output noise from a .noise run
   * - sampler
     - all three, plus a wide run and a trimmed run at nominal
     - preamp gain and pole from the transient with both slicers clocked,
       aperture, sampling instant t_s and offset of each slicer, trim step

The coarse table comes from one run at the last coarse cell. For code c the
edge passes c forward gates, turns in cell c and comes back through c return
gates, so the forward arrival at cell c, the turn of the last cell (for the
same edge polarity) and the return from cell c add up to the delay at code c.
The check deck holds this to a direct run.

The sampler deck places a data transition near every slicer clock edge and
steps its offset from the clock by a few ps from edge to edge. Each slicer
sees rising and falling transitions in turn, so an instant and an offset
follow from its decisions. The preamp output is taken from the same run, with
the kickback of both slicers in it.

3. Figures at the typical corner
--------------------------------

The table below gives the figures of the run made at tt from the schematic
netlist of the last lane sign-off run (development run, model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - preamp gain, pole (transient fit)
     - 1.91, 1.99 GHz
   * - preamp gain, pole (small signal, slicers idle)
     - 2.09, 3.02 GHz
   * - preamp output noise
     - 0.85 mV rms
   * - slicer sampling instant t_s after its clock
     - 168 ps
   * - slicer aperture
     - 57 ps
   * - dqs_rx and dqs_gate, pad to gated
     - 434 ps
   * - clkbuf
     - 129 ps
   * - dcdl at coarse 0 and 31
     - 242 ps and 3,733 ps
   * - PD2 decision instant t_p2
     - 20 ps
   * - peak-distortion eye at the preamp output, Vref code 26
     - 553 ps (transistor lane 571 ps, 3.1% below)
   * - statistical eye width at 1e-12
     - 538 ps
   * - CPU of the fits
     - 206 s

The statistical eye is an estimate under exactly its assumptions: the
.noise figure of the preamp as Gaussian noise, 2 ps rms random jitter and a
residual slicer offset of half a trim step each way. It leaves out the
slicer's own noise.

4. Limits of the fits
---------------------

The aperture cannot be read from the decisions, because the preamp's pole
smooths the input more than any aperture up to 100 ps does. It is taken
instead as the rise of the integrating nodes' common mode from 5% to 30% of
the supply after the clock, which ends where the latch PMOS turn on.

The sampler vernier resolves the sampling instant to about +-10 ps and the
offset to about +-30 mV at the preamp output, so the fitted schematic offset
(-25 mV) is not distinguishable from zero and the trim step (7.9 mV a code at
the preamp output, from codes +-16) carries the same uncertainty. The offset
bench gives the trim figures that sign-off holds.

The dcdl_q table puts the gate's output in front of the measured segments,
which loads it as the line does in the lane. The coarse-0 segment of the
first run was driven by the gate itself and read 280 ps; a driving segment now
stands in front of it.
