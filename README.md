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

The tables give the figures of the whole `.ci/run` from a clean clone of
commit 0fef209 on 8 cores, which ended SIGNOFF OPEN with every failing row
listed. It took 25.4 minutes of wall time and 98.9 CPU minutes of user and
system time (`time bash .ci/run`), of which the specification check took 17
minutes of wall time and the faults check 8. Lane, offset and delay-line
figures come from transistors (schematic, with junction areas and estimated
wire loads, no block drawn yet). Tracking and training figures come from the
model, whose parameters each bench fits from its own block runs at the
corner. Every row not met is listed in `signoff/pending`, and
doc/notes/signoff-cpu.rst gives where the CPU time goes. A second clean-clone run of
commit 7c8c60e, whose decks are the same, gave the same figures in 90.6 CPU
minutes and 23.0 minutes of wall time.

The lane carries PRBS7 from the bench DRAM driver through the channel and the
pads to the words of rx_deser2. Its codes are the ones that rx_top found for
DQ 0 when trained on the model fitted at the same corner.

| Figure | tt | ss | ff | tt, 2.0 Gb/s | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word (BL16 burst and 256-bit burst) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | 272 | 272 | 272 | 272 | 254 or more |
| energy, one DQ path and the strobe path, pJ/bit | 3.40 | 2.85 | 4.19 | 3.18 | 7 at tt |
| eye width at the preamp output, transistors | 560 ps | 514 ps | 578 ps | 407 ps |  |
| eye width at the preamp output, model | 548 ps | 543 ps | 544 ps | 398 ps |  |
| model against transistors | 2.1% | 5.7% | 5.9% | 2.3% | 20% |
| even and odd sampling instants from the preamp eye centre, transistors | +5, +6 ps | +2, 0 ps | +8, +16 ps | -5, -9 ps |  |
| the same two instants from the model at the trained codes | -1, -4 ps | -1, -6 ps | 0, 0 ps | +4, +4 ps |  |
| trained codes: N1, dcdl, segments a to d, reference tap, slip | 2, 58, 25 21 25 21, 24, 6 | 3, 73, 9 9 8 9, 24, 5 | 2, 125, 42 41 41 41, 23, 6 | 3, 96, 15 12 14 13, 23, 5 |  |
| line delay below and above the lock code, model | 406, 3,182 ps | 720, 4,381 ps | 634, 1,960 ps | 670, 2,918 ps |  |
| CPU of the transistor run | 2.0 s a bit | 1.9 s a bit | 2.4 s a bit | 1.7 s a bit | 2.5 (plan) |
| CPU of the model fits and of the logic training | 164 s, 21 s | 269 s, 20 s | 167 s, 19 s | 146 s, 25 s |  |

Every burst arrives whole, including the isolated BL16 read. PD1 and PD2
read constant values in the noiseless transistor run, so their ones
fractions do not show how close each stage sits to its transition. The model
bench trains and tracks the logic on the model, and the other benches
measure the blocks.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| full read training at 100 MHz, model | 58.3 us | 57.2 us | 69.4 us | 500 us |
| tracked sampling point from the eye centre, model, worst | 44.5 ps | 46.5 ps | 34.4 ps | 40 ps |
| of which settled grid, bursty ramp, stream ramp | 29.1, 37.7, 44.5 ps | 26.7, 35.9, 46.5 ps | 32.0, 29.7, 34.4 ps |  |
| loop dither in a 100% read stream, peak to peak, model | 7.2 ps | 31.1 ps | 5.7 ps |  |
| lock point N1 and line delay below and above it, model | 2, 406, 3,182 ps | 3, 859, 3,558 ps | 2, 549, 2,362 ps |  |
| offset trim range at the pad | 92.4 mV | 73.2 mV | 87.2 mV | 45 mV |
| residual offset at the pad, worst of 30 mismatch samples | 3.69 mV |  |  | 10 mV |
| delay-line largest step | 8.50 ps | 14.29 ps | 5.83 ps | 15 ps |
| delay-line least step | 1.37 ps | 6.27 ps | 2.44 ps | above 0 |
| delay-line range | 3,556 ps | 5,076 ps | 2,552 ps | 700 ps |

The logic bench ran 14 cases with no unknown output after reset. Two miss at
tt on the model of the present cells, the ramp under a 100% read stream
(44.4 ps) and centring with a duty error and skew (-22.6 ps against one fine
step), for the causes given in `signoff/pending` and
doc/notes/logic-centring-and-stream.rst. A simulated PRBS run proves no low
error rate, and ngspice's devices are silent in transient, so the error
count above is a count over the bits simulated, not a rate.

The first plot below is the eye at the preamp output over the 256-bit burst
of that run at tt, which the lane bench writes (`rx/plots.py`) into its run
folder. The second sets the model's statistical eye at tt beside a transistor
lane eye, as `python -m rx.model --plot` draws it (doc/notes/model-fits.rst
names its runs).

![Eye at the preamp output](doc/plots/eye_tt.png)

![Model eye beside the transistor eye](doc/plots/model_eye_tt.png)

The third plot gives the stage 1 code and the four segment codes against
time while rx_top trains on the model case at tt (`make training-plot`, which
generates it from the trace of full_training). Stage 1 locks first, then
stage 2, then centring sweeps stage 1 half a UI each side of the lock and
hands the offset to the split, which moves a and c against b and d.

![Training trace on the model](doc/plots/training_tt.png)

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
| `make training-plot` | the trace of full training on the model case at tt, drawn as `doc/plots/training_tt.png` |
| `make lint` | Verilator `-Wall` and Yosys `read_slang` on every module and on `rx_top` |
| `make logic-smoke` | a self-checking Icarus run of `rx_top` on its own small lane model |
| `make flow` | the kit's ORFS flow of `rx_top` (takes over 100 CPU minutes, not in sign-off) |
| `make crossed` | each block's shortest bench at the crossed corners, results in `doc/crossed_corners.rst` |

The lane script fits the model from block runs at its corner, trains rx_top
on it at eight DQs (Icarus through cocotb), and reads DQ 0's codes from the
registers (reference tap, trims, N1, the stage 1 code, four segment codes,
gate count and bit slip). It writes them with how each was found to
`codes.json` in its run folder and runs the whole transistor deck with them.
`rx/strobe_bench.py` times every stage of the strobe path on transistors
against the model at the same codes. It reads its corner from `signoff sim`
and needs a configuration that names it as a command bench, which
`signoff/rx.toml` does not yet do. The model bench fits the model from block runs at its corner and trains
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
