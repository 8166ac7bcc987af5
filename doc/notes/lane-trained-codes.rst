Lane codes from the logic trained on the model
==============================================

1. Design
---------

The lane bench (``rx/lane.py``) first runs the block fits of ``rx.fits`` at
its own corner and writes ``model_fit.json`` into its run folder. It then
trains ``rx_top`` in Icarus through cocotb (case ``train_byte_lane`` of
``tb/lane_training.py``) on a plant built from that fit, held at the corner's
supply and temperature. DQ 0 of that plant is the transistor lane's DQ. It has
no skew, and its two slicers and PD1 take the slicer offsets of the fit's
``sampler_nominal`` run, because the transistor lane has no mismatch. DQs 1 to
7 keep skews and offsets drawn from seed 31. Training runs all five steps.
The case then reads the registers and decodes the analog control pins, and
writes both to ``logic/training.json``.

The lane maps the registers of DQ 0 to its codes, checks them against the
pins, writes ``codes.json`` with the source of every code and runs the whole
transistor deck with them. The block searches that the lane used to run on
transistors (reference tap, trims, stage 1 and stage 2) are gone. The ladder
tap is still run at an operating point, only to start vref at its voltage.

2. Register mapping
-------------------

The table below gives the register fields that set each code of the deck and
the pins they reach. Codes of a delay line are 16 coarse + fine, with a
one-hot select ``sel<coarse>`` and thermometer loads ``fine0`` to
``fine<fine - 1>`` high, as ``rx_decode`` drives them. Trims are two's
complement on ``te5`` to ``te0`` and ``to5`` to ``to0``.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Code
     - Register field
     - Deck pins
   * - Vref tap
     - VREF [5:0]
     - vref_ladder ``sel<code>``
   * - DQ 0 trims
     - TRIM 0 [5:0] even, [13:8] odd
     - xsamp ``te``, ``to``
   * - PD1 trim
     - TRIM 8 [5:0]
     - xpd1 ``te``, its odd slicer at 0
   * - stage 1
     - STAGE1 [20:16] coarse, [27:24] fine, equal to [8:0]
     - xdcdl ``sel``, ``fine``
   * - segments a to d
     - STAGE2 base B [5:0], split S [12:8], turn T [17:16], d from base L
       [22:20]: a = B + S + (T > 0), b = B - S + (T > 1), c = B + S + (T > 2),
       d = B - S + L
     - xseg_a to xseg_d ``sel``, ``fine``
   * - gate count
     - SLIP [19:16]
     - xgate ``len3`` to ``len0``
   * - bit slip
     - SLIP [3:0]
     - rx_deser2 ``slip3`` to ``slip0``
   * - N1, polarity
     - 8 - SLIP [3:0], STATUS [11]
     - none, printed

N1 is taken from the trained slip, because the deserialiser drops 8 - N1
bits. The crossing count in STATUS [10:8] counts from the line floor, which
lies between 1 and 2 UI after the strobe crossing in the model fitted at tt
and beyond 2 UI in the one fitted at ss, so it gives N1 only with the floor
known. At N1 = 3 the count was 2 at tt and 1 at ss. The lane exits non-zero when the training file or the cocotb
results are missing or unreadable, a register is missing, the status is not
done, a carry is pending, CAL_FAIL flags DQ 0 or PD1, N1 lies outside 2 to
4, the polarity disagrees with N1 (odd N1 is a falling crossing), or a code
differs from the pins.

The slicer's sampling instant after its clock edge, which places the
transistor sampling instants, is the mean of both slicers in the fits'
``sampler_nominal`` run when the corner is at 1.2 V and 27 C. At any other
supply or temperature the lane runs its own wide and narrow sampler verniers
at the corner (``slicer/``).

3. Results
----------

The lane ran once at each corner with ``signoff sim signoff/rx.toml lane``,
schematic: tt at both rates of the sign-off (run folder ``build/h2-lane-tt``),
then ss and ff at 1.6 Gb/s (``build/h2-lane-ss``, ``build/h2-lane-ff``). The
fits and the model changed between the runs, so each column comes from the
``rx/fits.py`` and ``rx/model.py`` of its own run, and the model instants from
the simple sum of stage 1, segments, clock buffer and slicer instant. The table
below gives the codes and figures. Sampling instants are from the preamp eye
centre, and headroom is the model's line delay below and above the stage 1
code at the corner's supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss
     - ff
     - tt, 2.0 Gb/s
   * - N1, polarity, crossing count
     - 3, falling, 2
     - 3, falling, 1
     - 2, rising, 1
     - 3, falling, 2
   * - stage 1, segments a to d
     - 144, 24 21 23 21
     - 70, 10 8 10 8
     - 125, 42 40 41 40
     - 91, 16 10 15 9
   * - Vref tap, trims even, odd, PD1
     - 24, +5 +4 +5
     - 24, +4 +4 +4
     - 23, +3 -2 +3
     - 23, +4 -1 +4
   * - training, word cycles
     - 6,360
     - 5,088
     - 6,996
     - 5,300
   * - errors, bits
     - 0, 272
     - 0, 272
     - 0, 272
     - 0, 272
   * - eye width, transistors, model
     - 559, 548 ps
     - 503, 543 ps
     - 578, 544 ps
     - 405, 398 ps
   * - sampling even, odd, transistors
     - +10.2, +22.9 ps
     - +42.9, +89.2 ps
     - +36.8, +60.8 ps
     - -1.9, +40.0 ps
   * - sampling even, odd, model
     - -5.2, +0.9 ps
     - -3.2, +5.4 ps
     - -2.2, +2.5 ps
     - +19.3, -4.0 ps
   * - slicer instant after its clock
     - 167.8 ps
     - 239.8 ps
     - 115.2 ps
     - 164.2 ps
   * - PD1, PD2 ones fraction
     - 1.00, 0.00
     - 0.00, 0.00
     - 1.00, 0.00
     - 0.00, 0.00
   * - headroom low, high
     - 1,007, 2,580 ps
     - 699, 4,462 ps
     - 633, 1,960 ps
     - 635, 2,952 ps
   * - CPU fits, logic, transistor run
     - 188, 38, 1,162 s
     - 443, 38, 1,082 s
     - 620, 45, 1,344 s
     - 189, 29, 1,065 s

The lane is error-free at every corner, at N1 = 3 at tt and ss and N1 = 2 at
ff. The lane now takes the model instants from Plant.tap_instants, which adds
the tap clock buffers and the places of the segments. On the ff run's fit it
gives +33.1 and +55.6 ps, within 5 ps of the transistors. The 2.0 Gb/s point at ss stopped in the fits (the even slicer
changed twice over the wide vernier) and was not run again.

4. Phase detectors off their transitions
----------------------------------------

Neither phase detector is at its transition on transistors at the trained
codes. The transistor deck has no noise and static codes, so each reads all
ones or all zeros. PD1 reads the strobe high at tt and ff and low at ss and at
2.0 Gb/s. Measured from ``lane.raw``, the four segments take 50 ps (tt), 88 ps
(ss) and 67 ps (ff) more than the 1,250 ps period, and 41 ps more than
1,000 ps at 2.0 Gb/s. That is more than the 17 to 29 ps by which d may trail
and still read short, so PD2 reads them long everywhere. Both come from the
model's strobe path differing from the transistors' at a given code, and the
codes will sit at the transitions only once the strobe-path fits agree with
the transistors.

The fit's slicer offsets are the middles of wide ranges, -30.4 to +3.4 mV
(even) and -30.4 to +6.0 mV (odd) at the pad at 1.6 Gb/s. The same odd slicer
came out at -12.2 mV in the 1.6 Gb/s fit and at +4.7 mV in the 2.0 Gb/s fit,
so the trims handed to the deck (+5 and +4) differ from the +1 that the
former calibration runs with the calibration switch closed found on
transistors (``doc/notes/lane-cpu.rst``).
