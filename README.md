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

The table gives the lane's figures at the typical corner. Each comes from the
run named beside it, on transistors (schematic with junction areas and
estimated wire loads). No figure here comes from the model, which is not built
yet, and no block is drawn yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, pad to word, tt | see `signoff run` | 0 | lane bench at tt, transistors |
| PRBS7 bits compared, tt | see `signoff run` | 254 or more | lane bench at tt, transistors |
| energy, one DQ and the strobe path, tt | see `signoff run` | 7 pJ/bit or less | lane bench at tt, transistors |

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
first, then runs `signoff sim signoff/rx.toml lane --corner tt`. The lane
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
