Lane CPU time
=============

The first transistor lane took about 45 s of CPU for each simulated
nanosecond at the typical corner, against the one second a bit (about 1.6 s/ns)
of the plan's estimate. The lane holds about 2,170 devices after flattening,
and the kit's PSP model costs 15 to 18 us of CPU for each device and Newton
iteration, whether or not the device switches. The deserialiser (736 devices)
and the gate (344) were built from the kit's standard cells, whose flip-flops
carry scan, reset and output buffers.

Three changes were made. The operating point of the whole lane (150 s) was
replaced by ``uic`` with an idle lead-in, the time-step ceiling went from 10 to
20 ps, and the truncation check was relaxed (trtol 40, reltol 5e-3). The lane
then ran at about 19 s/ns. Hand-written flip-flops in the deserialiser and the
gate are the next step, because the device count sets the cost of every
iteration.

The deserialiser now uses hand-written single-phase flip-flops, 296 devices
in place of 736, and the lane's transistor run at tt fell from 12.2 to
8.5 CPU s a bit (2,302 CPU s for the 213.75 ns deck of the schematic, in
the lane bench of ``signoff sim signoff/rx.toml lane --corner tt``). The gate is next.
