Sampling clocks of eight DQs' deserialisers
===========================================

1. Cause
--------

Every copy of clkbuf carries the clock inverters of seven more DQs' slicers,
so with the one real slicer at its output it drives the slicers of eight
DQs. The lane's deserialiser was clocked from clk_e and clk_o behind those
buffers, and nothing stood for the deserialisers of the other seven DQs. Each
one adds 14.7 um of gate and 6 fF of wire to clk_e (the clock inputs of seven
flip-flops) and 5.5 um and 4 fF to clk_o (two clock ANDs and an inverter).
With gate stand-ins for eight deserialisers on the taps, clk_e lagged PD1's
clock by 35 ps at tt and 47 ps at ss instead of 5 to 6 ps, and clk_o lagged
clk_e by 19 to 25 ps. Training moves clk_e and clk_o together through the
split, so this even-to-odd skew cannot be trained out.

2. Fix
------

The deserialisers now take their clocks from buffers of their own, and every
slicer clock copy (clk_e, clk_o, clk_b, clk_d and clk_pd1) drives exactly
eight slicers. On taps a and c the block clkbuf_deser holds clkbuf's devices
and loads unchanged for the slicers, and a branch of three stages (5 um,
20 um and 84 um) leaves clkbuf's mid node for the deserialiser clocks of
eight DQs. Each branch drives the lane's deserialiser and stand-ins for seven
more, which came within 1.1 ps (even) and 0.6 ps (odd) of eight real
deserialisers at tt. Every clkbuf carries the branch's first stage with the
next stage's gate as a 30 fF capacitor, so PD1's copy, the two dummies and
the two tap copies keep one delay, and every tap keeps the 6 um input it had.
The branch's first stage makes every slicer clock later, by 5 ps in the path
deck at tt and by 3 to 10 ps in the lane at ss (section 4), which the fits
take up.

A first version put a separate buffer with a 1.5 um input on every tap and on
the line output. A segment drives its tap from a 1.5 um return gate, so that
input alone slowed each segment by about 8 ps at tt (coarse 0 of the segment
table from 168.6 ps to 177.9 ps), and the delay-line benches, which load
their taps with a clkbuf alone, would no longer have matched the lane.

The deserialiser clocks come 75 ps (ff) to 137 ps (ss) after the slicer
clocks. A register takes each decision at the clock edge after the one that
made it, so it must not see the new decision at the delayed copy of that
edge. A slicer's output changes no sooner than about 270 ps after its edge
at ff with the lane's full pad swing, so the register still holds the
previous decision when its clock arrives. The hold figures of section 4 give
the margin that is left.

3. Energy
---------

The deserialiser clock branches of taps a and c, with the stand-ins, run
from their own supply in the lane (vdd_dcb) and belong to the strobe path.
The energy figure counts one DQ path and the whole strobe path, and the whole
strobe path serves eight DQs, so the branches' energy for all eight DQs'
deserialisers is charged in full to the bits of the one DQ simulated. Eight
DQs together would spend one eighth of that share on each bit. The internal
energy of the seven stand-in deserialisers is not counted, only the charge of
their clock gates.

4. Runs
-------

The clkbuf bench drives the line output and taps a and c alike, as a
segment's return gate drives its tap, and puts PD1, a data sampler at the
lane's pad swing and a real deserialiser behind the buffers. Its skews are
therefore those of the buffers alone. Its figures at each corner are given
below (schematic, commit 61af754, ``signoff sim crossed/crossed.toml clkbuf
--corner CORNER``). A run takes 21 to 25 CPU s, and the bench judges no row,
so it is a design bench run by hand and listed in crossed/crossed.toml only.

===========================================  ======  ======  ======
Figure                                         tt      ss      ff
===========================================  ======  ======  ======
clk_e less clk_pd1, buffers alone (ps)         0.09    0.10    0.06
clk_o less clk_e, buffers alone (ps)           0.00    0.00    0.00
tap a less line output (ps)                    0.00    0.00    0.00
deserialiser clock after slicer, even (ps)    100.5   137.4    75.1
deserialiser clock after slicer, odd (ps)      93.1   127.4    69.4
hold, even register (ps)                      354.7   509.9   243.2
hold, odd register behind its gate (ps)       201.9   295.0   134.2
deserialiser clock supply (mA)                 1.07    0.98    1.17
===========================================  ======  ======  ======

The strobe path deck of the fits holds the lane's receiver, line, segments,
PD1, data sampler and deserialiser with their real loads, so the line output
and the taps keep their own edges there. Its buffer skews at 1.2 V and 27 C
are given below, from the lane runs that follow (``model_fit.json``, values
clk_e_less_pd1_s and clk_o_less_e_s of path_nominal).

===========================================  ======  ======  ======
Figure                                         tt      ss      ff
===========================================  ======  ======  ======
clk_e less clk_pd1 (ps)                       -0.50   -0.93   -0.80
clk_o less clk_e (ps)                         -1.88   -1.88   -1.72
===========================================  ======  ======  ======

The lane at 1.6 Gb/s (``signoff sim signoff/rx.toml lane --corner CORNER --at
gbps=1.6``, schematic) gave the figures below, at tt on commit e26bfe6 and at
ss and ff on commits 325a8bd and 5908212, which differ from it only in
comments and documents.

==============================================  ===========  ===========  ===========
Figure                                              tt           ss           ff
==============================================  ===========  ===========  ===========
PRBS7 errors and bits compared                   0 of 272     0 of 272     0 of 272
energy, pJ/bit                                   4.29         3.62         5.22
of which the deserialiser clocks, pJ/bit         0.81         0.70         0.95
even and odd sampling instants, transistors      -3.1, +0.5   -17.6, -9.5  +8.1, +17.0
the same from the model                          -6.5, -9.6   -6.1, -3.5   -2.5, -2.7
CPU of the transistor run, s a bit               2.00         1.69         1.80
CPU of the fits and of the logic training, s     144, 19      259, 19      108, 17
==============================================  ===========  ===========  ===========

At 2.0 Gb/s and tt (commit 7da8fb4, ``--at gbps=2.0``) the lane was
error-free over 272 bits at 4.08 pJ/bit, 0.81 pJ/bit of it the deserialiser
clocks, with sampling instants of -7.3 and -8.7 ps (model -2.7 and -3.4 ps)
and 1.32 CPU s a bit.

5. Against the parent commit
----------------------------

At ss the lane was also run on the parent commit 5005439 (the tree exported
by ``git archive`` to ``build/base``). It gave 0 errors in 272 bits,
2.85 pJ/bit, sampling instants of +1.9 and +0.3 ps, 1.27 CPU s a bit and
207 CPU s of fits, so the change adds 0.77 pJ/bit at ss. README gives the
parent 3.40 pJ/bit at tt and 4.19 pJ/bit at ff, so the change adds 0.89 and
1.03 pJ/bit there.

The CPU figures of the two ss runs differ by more than the change explains
(README gives 1.9 CPU s a bit at ss for the parent), because the machine was
shared. The transistor run took 38,657 Newton iterations against 37,890, 2 %
more, with 22 more devices (1 %), so the change costs about 3 % of the
lane's transistor run, some 15 CPU s a corner, and a few percent of the
fits.

The clock buffers added 10.5 ps to PD1's clock at ss and 3.2 ps to the path
from the line output to clk_e, which puts clk_e 7.3 ps earlier against PD1
now that it no longer carries a deserialiser. The model's strobe path stayed
within 1.2 ps (PD1), 3.1 ps (clk_e) and 5.5 ps (clk_o less clk_e) of the
transistors. The training chose stage 1 code 71 in place of 73, because the
model's PD1 instant moved by 18 ps, 10 ps of it the clock buffer and 8 ps the
slicer instant, which the fits at ss now put at 235.8 ps in place of
227.8 ps. The lane's own vernier at the corner read 236.8 ps in place of
239.8 ps. The even instant therefore moved by 19.5 ps and the odd one by
9.8 ps, and the model's prediction of them moved from 3.0 and 6.5 ps early
to 11.5 and 6.0 ps late. At ff the instants (+8.1 and +17.0 ps) are those
that README gives for the parent (+8 and +16 ps).

The trained trims moved from 5, 4 and 5 (even, odd, PD1) with the separate
buffers, whose clkbufs were unchanged, to -1 at tt, and from 4 to -1 at ss.
The fits take a slicer's offset as the middle of the range of offsets that
explains every decision of the sampler vernier, and that range is about
34 mV wide at the pad, so its middle moved by 16 to 18 mV at the pad with
the later slicer clock while the lane stayed error-free.
