Delay-line operating point at ss_cold
=====================================

The dcdl bench (``rx/dcdl_bench.py``) gave no figure at the ss_cold crossing
(ss devices, 1.14 V, -40 C, wcs passives). Its first deck, the probe of
arrivals along the line at the top code, failed its operating point. Dynamic
gmin stepping, true gmin stepping, source stepping and the transient
operating point all failed, every node ended at NaN, and ngspice stopped with
"timestep too small" after about 7 minutes of CPU. This happened on the line
of commit a4c060b and again on that of commit 927d201 (schematic,
``make crossed``, run ``build/crossed/dcdl-ss_cold``). The same bench ran and
met its rows at ff_hot_low.

On the line of commit a4c060b, the line alone with its input held low and no
strobe AND failed the same way at ss_cold. With ``.option rshunt=1e12``
(1 pS from every node to ground) that operating point converged in dynamic
gmin stepping. Some node of the line therefore has no DC path other than
device leakage, which is smallest for slow devices at -40 C.

The line is not changed here. The bench can start its transients with
``uic`` after an idle lead-in, as the lane decks do, or the node without a
DC path can be found and tied in the cell. Until then the range, step and
monotonicity rows are not measured at ss_cold.
