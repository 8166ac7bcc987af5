Delay-line step at the coarse boundary
======================================

A step of the delay line from fine position 15 of one coarse code to fine
position 0 of the next is the coarse step less the fine range. The first
full run of the dcdl bench at tt, on the first-cut cell, gave a smallest
step of -0.55 ps, at the boundary after an even coarse code. In static runs
of a six-cell line with the lane's loads, the coarse step at tt was 109.6 ps
after an even code and 113.3 ps after an odd one, against a fine range of
109.3 ps, so the line was not monotonic at tt. At ss the fine range was
151.1 ps against steps of 158.0 and 159.2 ps.

Two causes add up. A coarse step adds one forward gate, whose output rises
for one parity of the code and falls for the other, and the forward gate's
rise was slower than its fall, so the steps alternated by 3.7 ps at tt. The
fine range was also sized for 100% of the coarse step at tt, while it falls
about 3% further behind the step at ss than at tt and ff (the loads on the
falling tail node track the coarse step least well).

The forward gate's PMOS was widened from 0.35 to 0.36 um, which brings the
alternation at tt under 2 ps, and the fine loads were cut from 0.12 to
0.115 um on ret0 and from 0.28 to 0.27 um on the tail's first inverter
output. The stage 2 segment was then rebuilt with a shorter fixed path, and
its input raised the fine range at tt by 1.3% in the dcdl bench, which left
a smallest step of 1.37 ps at tt. The loads were cut once more, to 0.113 um
and 0.265 um. The table below gives the dcdl bench figures of that cell
(schematic, ``signoff sim signoff/rx.toml dcdl`` at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean coarse step (ps)
     - Fine range (ps)
     - Boundary steps (ps)
     - Largest step (ps)
   * - tt
     - 111.2
     - 107.4
     - 2.31 to 5.43
     - 8.33
   * - ss
     - 158.8
     - 147.1
     - 10.28 to 13.35
     - 13.35
   * - ff
     - 79.9
     - 76.8
     - 2.37 to 3.86
     - 5.77

Every step is positive and within the 15 ps row at every corner. The plan's
budget of 10 ps at ss is not met at the coarse boundary. It would need 2.3%
more fine range, which would bring the smallest boundary step at tt to about
0, because the fine range is 97% of the mean coarse step at tt, 96% at ff
and 93% at ss, and the coarse steps spread by about 1 ps at tt and 1.5 ps at
ss from one cell to the next. The largest step inside a coarse code at ss is
11.2 ps, on a load on ret0, because those loads add 11.0 to 11.2 ps each at
ss against 7.9 to 8.5 ps for those on the inverter output. Making the two
equal would move more of the range onto the inverter output, whose loads
track the coarse step least well, and widen the boundary step at ss again.

The fine load later gained a hold device on its capacitor node, whose
junction adds to every load. The capacitors became 0.113 by 0.23 um on ret0
and 0.227 by 0.5 um on the inverter output, and the smallest boundary step at
tt fell to 1.37 ps while the largest at ss fell to 10.88 ps. The note on the
delay-line operating point at ss_cold gives the figures of that cell.

The capacitors were then brought to sizes that the kit can draw, 0.15 by
0.16 um on ret0 and 0.225 by 0.505 um on the inverter output, with the
figures of doc/notes/dcdl-legal-sizes.rst.
