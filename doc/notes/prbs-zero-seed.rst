A DQ stuck low passes the PRBS check
====================================

The first word after a clear seeds each DQ's checker with its last seven
bits. PRBS7 never holds seven zeros in a row, but a word of zeros still
seeds the checker with state 0, from which x^7 + x^6 + 1 gives zeros for
ever. A DQ whose slicers always decide 0 therefore counts no error after a
clear.

It showed in a trial planted bug that left the Vref code at 63, the last
code of the sweep, in place of the middle of the error-free run (9 to 39).
On a patched copy with the model case ``tests/cases/model_fit_tt.json``,
every one of the 40 words after training was zero on all eight DQs, and
``full_training`` passed with no error in 4,992 checked bits. The bug that
``tests/faults/vref_past_window.patch`` plants instead keeps code 40, where
the decisions are mixed and the check counts 398 errors.

The Vref sweep itself is not affected, because its checkers are seeded at
the Vref code in use before the sweep and then run on. The checker in
``rtl/rx_prbs.sv`` is unchanged so far. A checker that takes no seed of
seven zeros would stay unlocked on a stuck DQ, which PRBS_LOCKED then shows,
and ``full_training`` could check that register beside the error count.
