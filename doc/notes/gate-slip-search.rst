Gate step stalled above slip 8
==============================

An isolated BL16 read fills three groups of eight bits, and rx_deser2
completes a word only once its fill reaches 16 plus the slip. Slips 9 to 15
therefore never give a word. The gate step stepped the slip from 0 to 15 and
waited for a word at each, so a DQ that no slip up to 8 aligns left the search
waiting at slip 9 until the gate time-out. A bad DQ then read as a missing
strobe.

The logic-bench case ``gate_search_without_slip`` shows it. With DQ 3 one UI
late at N1 = 2, on the logic bench's ideal plant (IdealAnalog, no circuit
model), the step before the change ended with status 5
(gate time-out) at slip 9 after 2,017 cycles and 198 reads. With N1 = 8, where
a burst fills only two groups and every slip above 0 gives no word, it ended
the same way at slip 1.

The search now stops at slip 8, which covers N1 from 0 to 8
(``deser-burst-framing.rst``). In the read phase a burst whose vote has come
counts as a miss when the next gap opens without its word, because the FIFO
delivers the last word of a burst before that gap. A missing strobe gives no
vote, so it still ends with the gate time-out. After the change both parts of
the case end with status 10 (no slip) at slip 8, after 215 and 162 cycles
(``.venv/bin/python tb/run.py --case gate_search_without_slip``), and
``read_gate_timeout_without_strobe`` and ``bit_zero_alignment`` pass.
