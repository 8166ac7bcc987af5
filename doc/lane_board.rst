=====================================
Read Lane on Other Boards
=====================================

1. Board of a lane run
======================

The board of a lane run is the DQ launch time less the DQS launch time at the
bench DRAM, and the channel that every pin runs through. The lane bench
(``rx/lane.py``) reads it once and hands the same board to each part of the
run:

- the transistor lane deck, whose DQ source is launched late by the skew and
  whose DQ and strobe pins run through the board's channel,
- the front and path decks of the block fits, whose strobe pins run through
  the board's channel,
- the model that rx_top trains on (``tb/lane_training.py``) and the model
  figures of the lane, with the pulse response of the board's channel from
  an .ac run and the DQ pulse launched late by the skew, while the strobe
  pulse is not.

The logic therefore trains on the board that the transistor lane runs on. A
board is a file in ``channel/boards/`` that holds the keys in the table below,
all of them required.

==============  ===========================================================
Key             Meaning
==============  ===========================================================
``name``        lower-case identifier of the board
``dq_skew_ps``  DQ launch time less DQS launch time, within +-150 ps (late
                when positive)
``channel``     channel subcircuit of every pin, ports ``in`` and ``out``
``deck``        file that defines it, relative to the project's root
==============  ===========================================================

``LANE_BOARD`` names the board file of a lane run. When it is not set, the
run takes ``channel/boards/locked.toml``, the sign-off board, on which every
deck is the same text as before boards existed. Only the lane bench reads
``LANE_BOARD``, and every other bench stays on the locked board. A missing,
empty or garbled board file stops the run with an error. The lane prints its
board as a comment line ahead of its figures and writes it to
``figures.json``.

2. Boards
=========

The boards in ``channel/boards/`` are listed below. The other channels are
in ``channel/board_channels.sp`` and are built from the ladder section of
``channel/channel.sp``.

==========  ====  =========================================================
Board       Skew  Channel
==========  ====  =========================================================
locked      0     ``channel``: 20 ladder sections and a 120 ps 40 ohm line
skew40      +40   ``channel``, DQ launched 40 ps after its place
long        0     ``channel_long``: 28 ladder sections and the same line
pad_line    0     ``channel_pad_line``: ``channel`` and a 30 ps 50 ohm line
                  at the pad
==========  ====  =========================================================

The long channel loses 5.63 dB at 800 MHz against 4.01 dB for the sign-off
channel, and the line at the pad adds 30 ps with a reflection at each end
and no loss (4.00 dB). The figures come from the .ac run of each lane's
model (``channel/ac.txt`` in its run folder).

3. Runs
=======

Each run is the lane bench at tt and 1.6 Gb/s through ``signoff sim`` on the
schematic of the cells, on the product code of commit 7117fab. The runs were
made on 21 December 2026 between 20:08 and 21:00 UTC, one after the other.
The make target and run folder of each are given below.

==========  ========================  ==================================
Board       Target                    Run folder
==========  ========================  ==================================
locked      ``make lane``             ``build/signoff/lane-tt``
skew40      ``make lane-skew``        ``build/signoff/lane-skew``
long        ``make lane-long``        ``build/signoff/lane-long``
pad_line    ``make lane-pad-line``    ``build/signoff/lane-pad-line``
==========  ========================  ==================================

``make lane`` is run here with ``--out build/signoff/lane-tt``. ``make
lane-boards`` runs the other three one after the other.

4. Results
==========

Every run was error-free over its 272 bits, and its trained codes are given
below. N1, the stage 1 code, the segments a to d, the reference tap and the
slip are as the logic trained them on the model of the same board. The
trims were 5, 4 and 5 (even, odd, PD1) in every run.

==========  ==  ======  ==============  ===  ====  ================
Board       N1  Stage1  Segments a-d    Tap  Slip  Training
==========  ==  ======  ==============  ===  ====  ================
locked      2   58      25 21 25 21     24   6     58.3 us
skew40      2   58      28 18 28 18     24   6     58.3 us
long        3   145     26 20 26 20     23   5     64.1 us
pad_line    2   58      25 21 25 21     24   6     58.3 us
==========  ==  ======  ==============  ===  ====  ================

The table below gives the even and odd sampling instants from the eye
centre at the preamp output, as the mean over the 256-bit burst from the
transistors and at the trained codes from the model, and the eye widths.
The tracking row of the specification allows 40 ps from the eye centre.

==========  ============  ============  ===========  ===========
Board       Transistors   Model         Eye, trans.  Eye, model
==========  ============  ============  ===========  ===========
locked      +4.7, +6.3    -1.3, -4.0    560 ps       548 ps
skew40      -13.9, -12.9  -22.5, -25.6  559 ps       548 ps
long        +5.4, +6.7    +2.3, -0.5    493 ps       477 ps
pad_line    +5.0, +6.0    -1.8, -4.7    560 ps       548 ps
==========  ============  ============  ===========  ===========

On the locked board the codes and figures are those of the sign-off lane
at tt before boards existed (README): 0 of 272 errors, +5 and +6 ps from
the transistors, -1 and -4 ps from the model, and the same codes. The
lanes at ss and ff on the locked board (``build/signoff/lane-ss`` and
``lane-ff``, same code, 21:05 to 21:27 UTC) also matched their earlier
figures, as the table below gives.

======  ==  ======  ==============  ===  ====  ============  ============
Corner  N1  Stage1  Segments a-d    Tap  Slip  Transistors   Model
======  ==  ======  ==============  ===  ====  ============  ============
ss      3   73      9 9 8 9         24   5     +1.9, +0.3    -0.9, -5.9
ff      2   125     42 41 41 41     23   6     +7.6, +15.9   -0.1, +0.3
======  ==  ======  ==============  ===  ====  ============  ============

Both were error-free over 272 bits, with eyes of 514 and 578 ps on
transistors and 543 and 544 ps in the model.

5. DQ launch skew
=================

With DQ launched 40 ps late the logic moved the split from +2 to +5, so
segments a and c went up three steps and b and d down three, and both
transistor instants came within 14 ps of the eye centre. Codes trained
without the skew would leave them about 40 ps early, at about -35 and
-34 ps (the locked board's instants less the skew, not run). The reference
tap, the trims, stage 1 and the slip are unchanged, because none of them
depends on the data's timing against the strobe.

The split moved three steps (about 19 ps) for a skew of 40 ps. Centring
sweeps stage 1 across half a UI each side of the lock code (WINDOW register,
codes 23 to 97 on the locked board and 28 to 98 with the skew). The early
edge of the error-free window moved by five codes, about the skew, while
the late edge is held by the end of the sweep, so the centre found moved by
three. This is the cut of the error-free window by the centring sweep that
``signoff/pending`` gives under ``logic_failures``. A sweep that covers the
whole eye would put the split about six steps up.

6. Other channels
=================

Every deck of the lane and its fits reached its start on both other
channels, and both lanes were error-free. On the long channel the eye at the
preamp output closes to 493 ps, and the model follows it within 3.3%
(477 ps). Its strobe reaches the pads about 120 ps later (group delay of
the .ac run), so the logic
locked stage 1 at N1 = 3 and code 145 with slip 5, where the lane deck
frames N1 of 2 to 4. The line at the pad delays strobe and data alike, so
the codes are those of the locked board.

7. CPU time
===========

The CPU time of each run is given below in seconds (user and system time of
the bench's own processes). The machine was shared with other work, so the
same deck varied by up to 35% between runs, while the transistor lanes took
the same number of time points (10,984) and iterations within 4%.

==========  =====  ======  ==========  =====  =====
Board       Fits   Path    Logic       Lane   Lane,
                   deck    training           a bit
==========  =====  ======  ==========  =====  =====
locked      164    44.7    24          531    1.95
skew40      154    45.0    24          513    1.89
long        126    34.2    18          498    1.83
pad_line    120    32.7    21          408    1.50
==========  =====  ======  ==========  =====  =====

The path deck now starts from ``uic`` after a 3 ns lead-in
(doc/notes/path-deck-start.rst), which costs the fits about 3 s more at tt
and about 72 s less at ss. In the lanes at ss and ff the fits took 142.7 s
and 133.5 s, of which 38.9 s and 32.9 s for the path deck, against 269 s
and 167 s in the lanes of the clean-clone CI run of 0fef209.
