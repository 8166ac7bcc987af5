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
the Vref code in use before the sweep and then run on.

The checker in ``rtl/rx_prbs.sv`` now refuses a seed of seven zeros, so a DQ
stuck low stays unlocked and PRBS_LOCKED shows it. Every logic-bench case that
reads error-free words after training also requires all eight checkers to be
locked. The case ``prbs_stuck_dq_stays_unlocked`` holds DQ 5 at 0 for eight
reads and expects PRBS_LOCKED = 0xdf, no error and the bits of seven DQs. On
the checker before the change it failed with PRBS_LOCKED = 0xff, and with the
change the whole logic bench gave the same results as before (run
``build/logic-prbs``, 18 cases, one listed miss).
