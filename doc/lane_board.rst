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
schematic of the cells. The skew40, long and pad_line runs were made on the
product code of commit eb04384 on 21 December 2026 between 22:21 and 22:41
UTC. The locked board's figures come from the lane at tt of the clean-clone
.ci/run of commit 0921697, whose cells, benches and logic are those of
eb04384. The make target and run folder of each are given below.

==========  ========================  ==================================
Board       Target                    Run folder
==========  ========================  ==================================
locked      ``make test`` (sign-off)  ``build/signoff/rx/spec/lane/tt``
skew40      ``make lane-skew``        ``build/signoff/lane-skew``
long        ``make lane-long``        ``build/signoff/lane-long``
pad_line    ``make lane-pad-line``    ``build/signoff/lane-pad-line``
==========  ========================  ==================================

``make lane-boards`` runs the other three one after the other.

4. Results
==========

Every run was error-free over its 272 bits, and its trained codes are given
below. N1, the stage 1 code, the segments a to d, the reference tap and the
slip are as the logic trained them on the model of the same board. The
trims were -1 (even, odd and PD1) in every run.

==========  ==  ======  ==============  ===  ====  ================
Board       N1  Stage1  Segments a-d    Tap  Slip  Training
==========  ==  ======  ==============  ===  ====  ================
locked      2   56      24 21 23 22     24   6     79.0 us
skew40      2   56      32 15 31 16     24   6     82.2 us
long        3   142     25 19 25 19     23   5     77.9 us
pad_line    2   56      24 21 23 22     24   6     79.0 us
==========  ==  ======  ==============  ===  ====  ================

The table below gives the even and odd sampling instants from the eye
centre at the preamp output, as the mean over the 256-bit burst from the
transistors and at the trained codes from the model, and the eye widths.
The tracking row of the specification allows 40 ps from the eye centre.

==========  ============  ============  ===========  ===========
Board       Transistors   Model         Eye, trans.  Eye, model
==========  ============  ============  ===========  ===========
locked      -1.8, +2.8    -3.5, -5.8    560 ps       548 ps
skew40      +2.7, +15.3   +6.2, +4.0    558 ps       548 ps
long        -1.1, +3.7    -10.1, -11.9  493 ps       477 ps
pad_line    -0.9, +3.5    -4.4, -6.7    560 ps       548 ps
==========  ============  ============  ===========  ===========

5. DQ launch skew
=================

With DQ launched 40 ps late the logic moved segments a and c up by eight
steps and b and d down by six, about 44 ps of split, and both transistor
instants stayed within 16 ps of the eye centre. Codes trained without the
skew would leave them about 40 ps early, at about -42 and -37 ps (the locked
board's instants less the skew, not run). The reference tap, the trims,
stage 1 and the slip are unchanged, because none of them depends on the
data's timing against the strobe.

On the logic before the centring repairs of RC-7 (commit 7117fab) the split
moved only three steps for the same skew, because the centring sweep cut
the error-free window. The sweep now covers half a UI plus 8 codes on each
side and the split is bisected in its own steps, so the split follows the
skew. The odd instant is 11 ps later on transistors than in the model at
these codes, where segment a has just crossed a dcdl_q coarse boundary.

6. Other channels
=================

Every deck of the lane and its fits reached its start on both other
channels, and both lanes were error-free. On the long channel the eye at the
preamp output closes to 493 ps, and the model follows it within 3.3%
(477 ps). Its strobe reaches the pads about 120 ps later (group delay of
the .ac run), so the logic locked stage 1 at N1 = 3 and code 142 with
slip 5, where the lane deck frames N1 of 2 to 4. The line at the pad delays
strobe and data alike, so the codes are those of the locked board.

7. CPU time
===========

The CPU time of each run is given below in seconds (user and system time of
the bench's own processes). The machine was shared with other work.

==========  =====  ==========  =====  =====
Board       Fits   Logic       Lane   Lane,
                   training           a bit
==========  =====  ==========  =====  =====
locked      121    18          433    1.59
skew40      124    18          416    1.53
long        134    19          439    1.62
pad_line    125    18          419    1.54
==========  =====  ==========  =====  =====

The path deck starts from ``uic`` after a 3 ns lead-in
(doc/notes/path-deck-start.rst), which costs the fits about 3 s more at tt
and about 72 s less at ss.
