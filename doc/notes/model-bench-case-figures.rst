Model bench figures from failed cases
=====================================

Every case of the logic bench appended its figures to one file as it went,
and ``full_training`` recorded ``training_time_us`` right after the status
check, ahead of its checks of calibration, N1, headroom, window flags,
error-free reads, the worst sampling error and coarse changes with the gate
open. The model bench printed every figure in that file, listed a failed
case only as a comment and exited with 0. At ss and ff no other bench judges
those checks, so the training row could pass on a broken training.

The planted bug ``tests/faults/vref_past_window.patch`` shows it. It keeps
the first Vref code above the error-free run in place of its middle. On a
patched copy of ``rtl/`` and ``tb/`` with the model case
``tests/cases/model_fit_tt.json``, ``full_training`` ended with status 2
(done), then failed on 398 PRBS errors in 4,992 bits (worst sampling error
69.9 ps), and its figures file still held ``training_time_us = 58.3``. The
bench before this change printed every line of that file.

Each case of the logic bench now records its figures in a file of its own,
named after the case whose body is on the call stack, and the model bench
reads the files of the cases that passed in the results file and of no
other. A garbled or missing figures file of a passing case, or one figure
from two cases, stops the bench. The figures of full training are required,
so a failed training ends the bench with code 1 and no figure. A failed
tracking case leaves ``tracking_error_ps`` unprinted, so the tracking row has
no figure at that corner and fails, and ``rx/model_row.py`` (then the run of
the ``dcdl_q_short_fine_caps`` fault) named the failed case and missed the
row. That fault now runs the segment sweep of the dcdl bench at tt
(dcdl-q-monotonic.rst), and ``rx/model_row.py`` was removed with the move.
On the patched copy the bench now exits with 1 and prints no
``training_time_us``, which ``tests/test_model_figures.py`` checks in about
20 CPU s.

A tracking case that misses its own 40 ps check now leaves the row without a
figure rather than with a value above the limit. At tt the ramp under a
100% read stream misses, so the model bench at tt prints no
``tracking_error_ps`` until that case passes. In ``signoff sim signoff/rx.toml
model --corner tt`` at commit 3edadaa (model, schematic fits) the stream
ramp failed at 44.5 ps, the tracking row had no figure, and the training row
was met at 58.3 us. The figures of the passing cases were 29.09 ps on the
settled grid, 37.68 ps on the bursty ramp and 7.246 ps of dither. The
logic part of that bench took 67.6 CPU s on the same fit, against 66.4 s
before the change.

The ``dcdl_q_short_fine_caps`` fault is still caught. With its patch,
``rx.model_row --corner ff`` reported the settled grid (40.3 ps) and both
ramps (42.5 and 43.2 ps) as failed and no ``tracking_error_ps``, and ended
with code 1 and "so the 40 ps of tracking is not met".
