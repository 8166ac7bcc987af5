Delay-line operating point at ss_cold
=====================================

The dcdl bench (``rx/dcdl_bench.py``) gave no figure at the ss_cold crossing
(ss devices, 1.14 V, -40 C, wcs passives). Its first deck, the probe of
arrivals along the line at the top code, failed its operating point. Dynamic
gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, and ngspice stopped with "timestep too small"
after about 7 minutes of CPU. This happened on the line of commits a4c060b
and 927d201 (schematic, ``make crossed``, run ``build/crossed/dcdl-ss_cold``).
With ``.option rshunt=1e12`` (1 pS from every node to ground) the operating
point converged, so some node had no DC path other than device leakage.

Cause
-----

Each fine load (``dcdl_fine``) switches a PMOS capacitor onto the tail
through a transmission gate. While the load is off, the capacitor node is
held only by the leakage of the two off switches and the capacitor's gate,
which at ss and -40 C is far below the solver's pivot and gmin levels. In
the probe deck all 15 loads are off.

The nodes were found by giving each group in turn 1 Tohm to ground, in the
probe deck with ``op`` in place of its transient, on the cell of commit
e83b0bb (schematic, run ``build/h4-op/pop``). The results are given below.

==================================================  =========================
Resistors added                                     Operating point
==================================================  =========================
none                                                every method failed, still
                                                    running at 900 s
on the 15 capacitor nodes of the line               converged, 36 s
on the 128 NAND stack nodes of the coarse cells     every method failed, 366 s
==================================================  =========================

The capacitor nodes are therefore the cause. The stack node of a NAND with
both inputs low also floats, as in any static gate, and these nodes slow the
transient (below) but do not stop the operating point.

The stage 2 segment (``cells/dcdl_q.sp``) had the same structure at commit
e83b0bb, as its ``dcdl_q_fine`` loads also left the capacitor node floating
when off. In the probe deck 7 of its 15 loads were off, and the operating
point converged once the line's own capacitor nodes were held, so they did
not stop it here. Its loads hold their capacitor nodes from commit df7c72a.

Fix
---

An NMOS of 0.15 by 0.13 um from the capacitor node to vss, driven by the
inverted enable, holds the node at vss while the load is off. The probe deck
then converged in dynamic gmin stepping in 35 s of CPU, without rshunt.

Its drain junction adds a fixed capacitance to every load. With the old
capacitors the fine range at coarse code 3 rose from 107.6 to 123.4 ps at tt
in static runs of the line with the bench's loads (schematic, run
``build/h4-op/char``), which would have left the line non-monotonic at the
coarse boundaries. The capacitors on ret0 were shortened from 0.5 to 0.23 um
and those on the tail's first inverter output narrowed from 0.265 to
0.227 um. The ret0 loads end slightly stronger than before, because at ss and
-40 C the loads on the inverter output fall furthest behind the coarse step.
A first cut with 0.19 um on ret0 kept every load's step at tt, ss and ff
within 0.1 ps, but missed the fine-step row at ss_cold with a boundary step
of 16.2 ps (run ``build/h4-crossed/dcdl-ss_cold-edfa12e``).

A load that is switched on now brings its capacitor up from vss, so a load on
ret0 switched while ret0 is high shares its charge with the node. The
dcdl_edge deck, which moves all 15 fine bits together nine times at different
points of the strobe period, counted 10 of 10 output edges at ss and at ff
(schematic, ``signoff sim`` of a configuration that adds
``benches/dcdl_edge.sp``, runs ``build/h4-edge/ss`` and ``build/h4-edge/ff``).

Transient run time
------------------

With the operating point mended, the bench at ss_cold still passed its
15-minute limit. Its transient cost about 7 times as much CPU as at ss, and
almost all of it went to matrix factoring (74.6 of 91 s over the first 3 ns of
the probe deck, run ``build/h4-op/pop``). The floating NAND stack nodes leak
less than the default pivot tolerance of 1e-13, so Sparse rejected those
pivots and refactored with fill-in. The bench now sets
``.option pivtol=1e-20``, which brought the same 3 ns to 10.4 s.

Results
-------

The dcdl bench met its three rows at every corner on the final cell, as the
table below shows. Every run is on the schematic, with the line of commit
06cda44 and the dcdl_q load of commit b928063. The runs at tt, ss and ff are
``signoff sim signoff/rx.toml dcdl`` in ``build/h4-dcdl-CORNER``, and the run
at ss_cold is ``crossed/run.py`` on the tree of b928063 in
``build/h4-crossed/dcdl-ss_cold``.

========================================  =====  =====  =====  =======
Figure                                       tt     ss     ff  ss_cold
========================================  =====  =====  =====  =======
largest step (ps)                          8.53  14.29   5.83    13.61
smallest step (ps)                         1.37   6.28   2.46     7.09
largest coarse boundary step (ps)          4.50  10.88   3.96    13.61
range (ps)                                3,557  5,076  2,553    4,988
largest direct code against the sum (ps)   0.41   2.43   0.60     1.67
CPU (s)                                     628    562    594      550
========================================  =====  =====  =====  =======

The largest step at ss is not at a coarse boundary. It is the last fine step
of coarse code 31, onto the code (31, 15), which the bench measures directly.
At ss every direct code (c, 15) with c from 1 to 31 reads 1.6 to 2.4 ps above
the sum of its coarse part and the fine profile of coarse code 3, against
0.85 ps at most on the line before the change. The fine profile itself
agrees within 0.4 ps with a static run at coarse code 3 (run
``build/h4-op/char2``). The cause of the
offset is not found. The direct codes are reached by switching all 15 loads
on at once, and the profile one load at a time.
