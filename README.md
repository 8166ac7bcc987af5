# gondola-strobe

gondola-strobe is the read-path receiver of a memory controller's LPDDR4-style
DRAM interface on IHP SG13G2 1.2 V CMOS (sg13_lv devices). Each DQ receives
1.6 Gb/s against a forwarded 800 MHz differential strobe, is sampled at half
rate, and leaves as a 16-bit word at 100 MHz. The strobe path tracks voltage
and temperature with a two-stage strobe DLL that uses strobe edges alone. The
first stage delays the received strobe to a lock point N1 unit intervals after
its source edge, and the second stage splits one strobe period into four equal
segments whose taps at UI/2 and 3UI/2 clock the even and odd slicers.

```
 DQ ── dq_pad ──────────────────────────► dq_sampler ── q_even, q_odd ──► deser ──► rx_deser2 (RTL) ──► word[15:0]
                     vref_ladder ─vref──►  preamp, two slicers, trim      ▲  ▲
                                                    ▲ clk_e  ▲ clk_o      │  │
 DQS_t, DQS_c ── dq_pad x2 ─┬─► dqs_rx ─► dqs_gate ─► dcdl ─┬─► clkbuf ─► PD1 (dq_sampler on DQS_t, DQS_c)
                            │   (stage 1)               dqs_edge
                            └── pad-level strobe ──────► PD1
                                                        └─► dcdl_q a ─► b ─► c ─► d ─► pd2 (against dqs_edge)
                                                          a ─► clkbuf ─► clk_e    c ─► clkbuf ─► clk_o
```

## Results

The table gives the lane's figures at the typical and fast corners, on
transistors (schematic, with junction areas and estimated wire loads). They
come from the lane bench in a whole `signoff run signoff/rx.toml` of this
landing on 8 cores (60 minutes for the specification check, ending SIGNOFF
OPEN), with the codes that the lane's own training found at each corner. No
figure comes from the model, which is not built yet, and no block is drawn
yet. The slow corner and the 2.0 Gb/s stretch run stop in training, because
the four dcdl_q segments take more than one strobe period at their lowest code
(1,430 ps at ss and 1,009 ps at 2.0 Gb/s). Every row not met is listed in
`signoff/pending`.

| Figure | tt | ff | Limit |
|---|---|---|---|
| PRBS7 errors, pad to word (BL16 burst and 256-bit burst) | 0 | 0 | 0 |
| PRBS7 bits compared | 272 | 272 | 254 or more |
| words delivered | 17 | 17 |  |
| energy, one DQ path and the strobe path, pJ/bit | 3.49 (1.08 DQ, 2.41 strobe) | 4.27 (1.26 DQ, 3.01 strobe) | 7 at tt |
| eye width at the preamp output | 571 ps | 579 ps |  |
| eye width at the DQ pad | 583 ps | 587 ps |  |
| even sampling instant from the preamp eye centre | +24 ps | +10 ps |  |
| odd sampling instant from the preamp eye centre | +9 ps | -7 ps |  |
| slicer sampling delay behind its clock, from stage 1 training | 181 ps | 127 ps |  |
| PD1 and PD2 fraction of ones at the chosen codes | 1.00, 1.00 | 1.00, 1.00 |  |
| codes: N1, dcdl, dcdl_q, reference tap, trims, slip | 2, 55, 8, 26, +1 +1, 0 | 2, 121, 25, 23, +1 +1, 0 |  |
| CPU time of the transistor run | 8.8 s a bit | 10.7 s a bit |  |
| CPU time of the training runs | 999 s | 1,021 s |  |

The isolated BL16 burst arrives whole at both corners, and the sampling
instants lie within 25 ps of the eye centre. CPU times vary by a few percent
from run to run with the load on the machine.

The plot below is the eye at the preamp output over the 256-bit burst of that
run. It is written by the lane bench (`rx/plots.py`) into its run folder.

![Eye at the preamp output](doc/plots/eye_tt.png)

A simulated PRBS run proves no low error rate, and ngspice's devices are
silent in transient, so the error count above is a count over the bits
simulated, not a rate.

## Use

The project needs the `signoff` command on the PATH, ngspice 45 with XSPICE
and Icarus support for d_cosim, Icarus Verilog, Python 3.11 and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Set-up and the lane at the typical corner, which prints its figures:

    make lane

Set-up, the tests and sign-off on every configuration in `signoff/`:

    make test

`make lane` builds the Python environment and the d_cosim image of the logic
first, then runs `signoff sim signoff/rx.toml lane --corner tt --at gbps=1.6`, the
typical corner at 1.6 Gb/s alone. The lane
script simulates the blocks at the corner to find its codes (reference tap,
trims, N1, both line codes and the bit slip), writes them with how each was
found to `codes.json` in its run folder, and then runs the whole transistor
deck.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block |
| benches/ | plain ngspice decks of the blocks |
| channel/ | the bench channel and DRAM driver |
| rtl/ | SystemVerilog logic and its Icarus build |
| rx/ | the lane script, stimulus, channel model and measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code |
| doc/ | design review, design notes and plots |

## Packages

Python packages are pinned in `pyproject.toml` and installed into `.venv` by
the Makefile. scikit-rf builds the channel's S-parameters and the inverse FFT
that checks its pulse.
