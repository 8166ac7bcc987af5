Offset bench in one transient
=============================

The offset bench (``benches/offset.sp``) simulates the dq_sampler with its pad
and the Vref ladder at tap 26, clocked at 800 MHz through two clkbuf copies,
with q_even and q_odd loading the deserialiser's first flip-flops. The pad is
driven through 40 ohm and 200 fF with 120 ps edges, and every UI carries its
own level, centred on the sampling edge of its slicer. One transient runs from
start to end, and the control section stops it after every decision to read
the slicer and set its next level and trim code, so the operating point is
solved once and the mismatch sample stays the same throughout.

Each slicer first approximates its trim code in six decisions with cal_en
high, while the pad toggles between the DRAM's low and high levels. cal_en then
falls, and four bisections of the pad level find the trip point at the
calibrated code, at code 0 and at codes -32 and +31. The residual is the trip
point at the calibrated code less vref, both taken at the sampling edge, and
the trim range is the smaller shift from code 0 to either extreme code. Both
slicers decide in every cycle, as in the lane, so the kickback of each onto
the shared preamplifier outputs is part of the other's trip points. A run
takes 41 clock cycles, and its cost is given in offset-bench-cpu.rst.

The earlier bench ran a separate transient, with its own operating point, for
every search step and took 9 CPU minutes a run, so its 30-sample mismatch run
could not enter sign-off.

1. Results
----------

The nominal runs gave the following calibrated codes, offsets at code 0,
worst residuals and trim ranges, all referred to the pad (schematic,
``signoff sim`` of bench offset, one run per corner). The bisections end
within 0.25 mV at the calibrated code and 0.5 mV at the other codes.

======  =============  ================  ========  ==========
Corner  Codes (e/o)    Code 0 (e/o)      Residual  Trim range
======  =============  ================  ========  ==========
tt      0 / 0          0.55 / 0.57 mV    0.55 mV   92.4 mV
ss      -1 / 0         -2.22 / 1.11 mV   0.64 mV   73.2 mV
ff      -1 / -1        -0.03 / -0.02 mV  3.22 mV   87.2 mV
======  =============  ================  ========  ==========

The 30-sample mismatch run at tt gave residuals of 0.54 mV to 3.70 mV, the
worst at sample 9, with offsets at code 0 from -12.5 mV to 9.4 mV and trim
ranges from 88.9 mV to 96.0 mV (schematic, ``signoff sim signoff/rx.toml
offset --corner tt``). A run took 42 to 44 CPU s at tt, the kit's models
included. These figures come from the bench before the changes of
offset-bench-cpu.rst, which gives the present bench's figures beside them.

2. Checks
---------

A run prints no residual_mv or trim_range_mv, and reports an error instead,
when a decision was taken at another code than the one set on the trim nodes,
when a bracket end never saw its decision (the trip point lay outside the
bracket), when a bisection ended with the pad at the same level on both sides
or wider than 2 mV, when an extreme code moved the trip point by less than
5 mV, or when the search did not finish in 60 cycles. Any failed measure voids
the run in sign-off.

Two altered copies of the tt deck were run outside sign-off. With the even trim
sources never altered, the run reported 23 decisions at another code than the
one set and an extreme code that moved the trip point by less than 5 mV. With
the even level never altered, it reported four bracket ends that never saw
their decision. Neither printed a figure.
