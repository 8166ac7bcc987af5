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

The tables give the figures of a whole `signoff run signoff/rx.toml` from a
clean clone of commit 3fe671a on 8 cores, which ended SIGNOFF OPEN after 51
minutes of specification check (53 minutes for the whole CI run). Lane,
offset and delay-line figures come from transistors (schematic, with junction
areas and estimated wire loads, no block drawn yet). Tracking and training
figures come from the model, whose parameters each bench fits from its own
block runs at the corner. Every row not met is listed in `signoff/pending`.

The lane carries PRBS7 from the bench DRAM driver through the channel and the
pads to the words of rx_deser2, with the codes that its own block runs found
at each corner.

| Figure | tt | ss | ff | tt, 2.0 Gb/s | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word (BL16 burst and 256-bit burst) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | 272 | 272 | 272 | 272 | 254 or more |
| energy, one DQ path and the strobe path, pJ/bit | 3.44 | 2.87 | 4.24 | 3.23 | 7 at tt |
| eye width at the preamp output, transistors | 570 ps | 554 ps | 579 ps | 427 ps |  |
| eye width at the preamp output, model | 553 ps | 502 ps | 544 ps | 414 ps |  |
| model against transistors | 3.0% | 9.5% | 6.1% | 3.0% | 20% |
| even sampling instant from the preamp eye centre, transistors | +67 ps | +111 ps | +64 ps | +95 ps |  |
| odd sampling instant from the preamp eye centre, transistors | +69 ps | +145 ps | +72 ps | +130 ps |  |
| the same two instants from the model at the lane's codes | +51, +48 ps | +79, +79 ps | +3, -15 ps | +46, +38 ps |  |
| codes: N1, dcdl, dcdl_q, reference tap, slip | 2, 65, 21, 26, 6 | 2, 15, 9, 29, 6 | 2, 132, 40, 23, 6 | 2, 29, 14, 26, 6 |  |
| CPU of the transistor run | 4.8 s a bit | 4.5 s a bit | 5.2 s a bit | 4.0 s a bit | 5 (plan) |
| CPU of the training runs and of the model fits | 808 s, 207 s | 1,058 s, 236 s | 1,229 s, 222 s | 985 s, 226 s |  |

Every burst arrives whole, including the isolated BL16 read. The sampling
instants that the lane's own training leaves are 64 to 145 ps late, which
the error count does not show. The model bench trains and tracks the logic
on the model, and the other benches measure the blocks.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| full read training at 100 MHz, model | 63.6 us | 57.2 us | 72.6 us | 500 us |
| tracked sampling point from the eye centre, model, worst | 71.1 ps | 63.1 ps | 44.9 ps | 40 ps |
| of which settled grid, bursty ramp, stream ramp | 56.6, 63.7, 71.1 ps | 54.9, 50.2, 63.1 ps | 31.2, 41.1, 44.9 ps |  |
| loop dither in a 100% read stream, peak to peak, model | 7.0 ps | 8.6 ps | 24.7 ps |  |
| offset trim range at the pad | 92.4 mV | 73.2 mV | 87.2 mV | 45 mV |
| residual offset at the pad, worst of 30 mismatch samples | 3.70 mV |  |  | 10 mV |
| delay-line largest step | 8.33 ps | 13.35 ps | 5.77 ps | 15 ps |
| delay-line least step | 2.31 ps | 7.84 ps | 2.37 ps | above 0 |
| delay-line range | 3,556 ps | 5,072 ps | 2,553 ps | 700 ps |

The logic bench ran 13 cases with no unknown output after reset. Three cases,
the tracking ones, miss their 40 ps limit for the cause given in
`signoff/pending` (the dcdl_q fine range is shorter than its coarse step). A
simulated PRBS run proves no low error rate, and ngspice's devices are silent
in transient, so the error count above is a count over the bits simulated,
not a rate.

The first plot below is the eye at the preamp output over the 256-bit burst
of that run at tt, which the lane bench writes (`rx/plots.py`) into its run
folder. The second sets the model's statistical eye at tt beside a transistor
lane eye, as `python -m rx.model --plot` draws it (doc/notes/model-fits.rst
names its runs).

![Eye at the preamp output](doc/plots/eye_tt.png)

![Model eye beside the transistor eye](doc/plots/model_eye_tt.png)

## Use

The project needs the `signoff` command on the PATH, ngspice 45 with XSPICE
and Icarus support for d_cosim, Icarus Verilog, Python 3.11 and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off, and only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set-up, the tests and sign-off on every configuration in `signoff/`:

    make test

Other targets are listed below.

| Target | Action |
|---|---|
| `make lane` | the lane at the typical corner and 1.6 Gb/s alone, through `signoff sim` |
| `make model-case` | the model bench at tt, and its fit copied to `tests/cases/model_fit_tt.json` for the logic bench |
| `make lint` | Verilator `-Wall` and Yosys `read_slang` on every module and on `rx_top` |
| `make logic-smoke` | a self-checking Icarus run of `rx_top` on its own small lane model |
| `make flow` | the kit's ORFS flow of `rx_top` (takes over 100 CPU minutes, not in sign-off) |
| `make crossed` | each block's shortest bench at the crossed corners, results in `doc/crossed_corners.rst` |

The lane script simulates the blocks at the corner to find its codes
(reference tap, trims, N1, both line codes and the bit slip), writes them with
how each was found to `codes.json` in its run folder, runs the whole
transistor deck, and then fits the model at the same corner to compare the
eyes. The model bench fits the model from block runs at its corner and trains
and tracks the real logic (Icarus through cocotb) on it at eight DQs. The
logic bench runs the same logic around the model's typical parameters in
`tests/cases/`.

The shortest gap between two non-seamless reads is 5.625 ns (4.5 tCK) at the
pads, from the end of the postamble to the next first preamble edge. The
gate's arm may rise from 3 ns after the end of the postamble until 1 ns before
the first preamble edge. The logic raises arm on the 100 MHz word clock two
cycles ahead of the burst, so it needs a gap of at least 14 ns.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, with trial cells beside them |
| benches/ | plain ngspice decks of the blocks |
| channel/ | the bench channel and DRAM driver |
| rtl/ | SystemVerilog logic, its Icarus build and lint |
| tb/ | the logic and model benches (cocotb on Icarus) and a smoke run |
| rx/ | the lane script, model, fits, stimulus, channel model and measurements |
| flow/ | the ORFS flow script of the logic and its report parser |
| crossed/ | the crossed-corner configuration and runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, crossed corners, register map, design notes and plots |

## Packages

Python packages are pinned in `pyproject.toml` and installed into `.venv` by
the Makefile. scikit-rf builds the channel's S-parameters and the inverse FFT
that checks its pulse, and cocotb drives the logic in Icarus.
