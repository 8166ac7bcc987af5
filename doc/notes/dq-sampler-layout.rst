dq_sampler layout: implant gaps and via stacks
==============================================

1. Design
---------

The input pair of the preamplifier is drawn as four PCells of six fingers
each (A B B A), 0.6 um apart, with a one-finger dummy at each end. The
slicers' ports and supply rails are reached by via stacks from Metal1 or
Metal2 up to the Metal3 risers of the channel between the preamplifier and
the slicers.

2. Cause
--------

The first drawing failed two rules of the kit's deck that no single PCell
shows. Each pmos PCell draws its own pSD 0.18 um beyond its Activ, so PCells
0.6 um apart leave pSD gaps of 0.24 um, under the 0.31 um of pSD.b. A via
stack from Metal1 to Metal3 leaves a Metal2 pad of 0.29 by 0.29 um on its
own, which is under the 0.144 um^2 of M2.d.

3. Fix
------

One pSD rectangle now covers the whole pair row, dummies included. Every
intermediate metal of a via stack is drawn 0.4 by 0.4 um. Via and wire centres
are also snapped to the 5 nm grid, because the standard cells' pin centres
fall between grid points.
