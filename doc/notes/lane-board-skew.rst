Lane training and the lane's own board
======================================

1. Cause
--------

The lane bench trains rx_top on a model fitted from the block decks and then
runs the transistor lane at the trained codes. The model took its channel
from ``channel/channel.sp`` and launched DQ and DQS together, while the lane
deck took its launch times from ``rx/stimulus.py``. A DQ launch skew put into
the lane deck alone therefore reached the transistors and not the model: the
trained codes stayed as they were and both sampling instants moved by the
whole skew. Training on silicon sees the board it runs on, so the lane's
board must be a parameter that the lane deck, the fits and the model of the
same run all take.

2. Fix
------

A board file in ``channel/boards/`` gives the DQ launch time less the DQS
launch time at the DRAM (``dq_skew_ps``) and the channel subcircuit of every
pin (``channel`` in ``deck``). ``LANE_BOARD`` names the file for a lane run,
and the locked board (``channel/boards/locked.toml``) is used when it is not
set. The board reaches the following:

- the lane deck, whose DQ source is launched late by the skew and whose
  three pins run through the board's channel (``rx/stimulus.py``,
  ``rx/deck.py``),
- the front and path decks of the fits, whose strobe pins run through the
  board's channel (``rx/fits.py``),
- the model that the logic trains on (``tb/lane_training.py``) and the
  model figures of the lane, whose channel comes from an .ac run of the
  board's channel and whose DQ pulse is launched late by the skew, while the
  strobe pulse is not (``rx/model.py``).

On the locked board every deck is the same text as before. A missing, empty
or garbled board fails the run (``tests/test_board.py``).

3. Runs
-------

doc/lane_board.rst gives the lane at tt on the locked board and with DQ
launched 40 ps late.
