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
commit 0921697 on 8 cores, which ended SIGNOFF OPEN with every failing row
listed (17 of 21 specification items met, 3 of 3 faults caught). It took
21.5 minutes of wall time and 81.0 CPU minutes of user and system time
(`time bash .ci/run`, 80.2 user and 0.7 system), with the specification
check at 17 minutes of wall time and the faults check at 4. The crossed-corner
runs, made outside CI, were running on the same machine during part of it.
Lane, offset and delay-line figures come from transistors (schematic, with
junction areas and estimated wire loads, no block drawn yet). Tracking and
training figures come from the model, whose parameters each bench fits from
its own block runs at the corner. Every row not met is listed in
`signoff/pending`, and doc/notes/signoff-cpu.rst gives where the CPU time
went in the earlier runs. Two later clean-clone runs gave the same figures
with nothing else running. The run of a610d8d, which adds these documents
and a fix to the training plot's trace reader, took 77.1 CPU minutes and
18.5 minutes of wall time. The run of 5f2a2f5, after a clean-up of the bench
code with the same figures, took 75.7 CPU minutes (75.1 user, 0.7 system)
and 18.0 minutes of wall time.

The lane carries PRBS7 from the bench DRAM driver through the channel and the
pads to the words of rx_deser2. Its codes are the ones that rx_top found for
DQ 0 when trained on the model fitted at the same corner. The sampling clocks
carry the slicers and deserialisers of eight DQs (doc/notes/clkbuf-eight-dq.rst).

| Figure | tt | ss | ff | tt, 2.0 Gb/s | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word (BL16 burst and 256-bit burst) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | 272 | 272 | 272 | 272 | 254 or more |
| energy, one DQ path and the strobe path, pJ/bit | 4.29 | 3.62 | 5.22 | 4.07 | 7 at tt |
| of which the deserialiser clocks of eight DQs, pJ/bit | 0.81 | 0.70 | 0.94 | 0.80 |  |
| eye width at the preamp output, transistors | 560 ps | 514 ps | 565 ps | 423 ps |  |
| eye width at the preamp output, model | 548 ps | 543 ps | 559 ps | 414 ps |  |
| model against transistors | 2.1% | 5.6% | 1.1% | 2.1% | 20% |
| even and odd sampling instants from the preamp eye centre, transistors | -2, +3 ps | -20, +3 ps | +9, +19 ps | -10, +7 ps |  |
| the same two instants from the model at the trained codes | -4, -6 ps | -10, -3 ps | -2, +1 ps | -11, -3 ps |  |
| trained codes: N1, dcdl, segments a to d, reference tap, slip | 2, 56, 24 21 23 22, 24, 6 | 3, 70, 9 9 9 9, 24, 5 | 2, 123, 44 41 43 42, 24, 6 | 3, 92, 15 13 15 13, 24, 5 |  |
| line delay below and above the lock code, model | 392, 3,196 ps | 692, 4,409 ps | 624, 1,970 ps | 643, 2,945 ps |  |
| CPU of the transistor run | 1.6 s a bit | 1.4 s a bit | 1.9 s a bit | 1.2 s a bit | 2.5 (plan) |
| CPU of the model fits and of the logic training | 121 s, 18 s | 132 s, 18 s | 118 s, 20 s | 116 s, 20 s |  |

Every burst arrives whole, including the isolated BL16 read. PD1 and PD2
read constant values in the noiseless transistor run, so their ones
fractions do not show how close each stage sits to its transition. The model
bench trains and tracks the logic on the model, and the other benches
measure the blocks.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| full read training at 100 MHz, model | 77.4 us | 81.6 us | 91.7 us | 500 us |
| tracked sampling point from the eye centre, model, worst | 38.4 ps | 39.1 ps | 31.9 ps | 40 ps |
| of which even phase, odd phase | 30.8, 38.4 ps | 38.6, 39.1 ps | 28.1, 31.9 ps |  |
| of which settled grid, bursty ramp, stream ramp, reverse ramp | 27.9, 32.1, 38.4, 34.6 ps | 34.4, 29.9, 38.6, 39.1 ps | 27.7, 24.1, 31.9, 28.1 ps |  |
| loop dither in a 100% read stream, peak to peak, model | 6.7 ps | 38.2 ps | 10.4 ps |  |
| lock point N1 and line delay below and above it, model | 2, 392, 3,196 ps | 3, 850, 3,566 ps | 2, 544, 2,368 ps |  |
| offset trim range at the pad | 91.9 mV | 73.2 mV | 86.4 mV | 45 mV |
| residual offset at the pad, worst of 30 mismatch samples | 3.69 mV |  |  | 10 mV |
| delay-line largest step | 8.56 ps | 14.27 ps | 5.80 ps | 15 ps |
| delay-line least step | 0.80 ps | 5.41 ps | 2.01 ps | above 0 |
| delay-line range | 3,557 ps | 5,077 ps | 2,553 ps | 700 ps |
| stage 2 segment largest step, 64 codes in a strobe train | 11.41 ps | 13.49 ps | 5.90 ps | 15 ps |
| stage 2 segment least step | 5.73 ps | 8.08 ps | 1.69 ps | 0 or more |

The logic bench ran 19 cases with no unknown output after reset. Two miss at
tt on the model case of the present cells, both by less than one split step:
centring_split_near_six (odd phase -3.8 ps) and
centring_with_duty_error_and_skew (even phase +7.6 ps), against half a split
step of 3.3 ps, for the causes given in `signoff/pending`. A simulated PRBS
run proves no low error rate, and ngspice's devices are silent in transient,
so the error count above is a count over the bits simulated, not a rate.

The lane also runs on other boards of the project's own form, with a DQ
launch skew or another channel that the model of the same run takes, so
that the logic trains on the board it runs on (doc/lane_board.rst). With DQ
launched 40 ps late the trained split moved by about 44 ps and both
instants stayed within 16 ps of the eye centre. On a longer channel and on
one with a line section at the pad the lane was error-free at tt.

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
stage 2, then centring sweeps stage 1 across half a UI plus 8 codes each side
of the lock. It then holds stage 1 at two probe codes near the ends of the
error-free window, bisects the split at each for the eye edge in split steps,
and sets the split to the middle, which moves a and c against b and d.

![Training trace on the model](doc/plots/training_tt.png)

The last plot is the drawn dq_sampler in the kit's layer colours
(`make layout-plot`, which generates it from the GDS that `make layout`
writes). The preamplifier sits in its well and ring above the two slicers,
with the odd slicer mirrored about the block's axis.

![Layout of dq_sampler](doc/plots/dq_sampler_layout.png)

## Use

The project needs the `signoff` command on the PATH, ngspice 45 with XSPICE
and Icarus support for d_cosim, Icarus Verilog, KLayout, Python 3.11 and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off, and only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set-up, the tests and sign-off on every configuration in `signoff/`:

    make test

Other targets are listed below.

| Target | Action |
|---|---|
| `make lane` | the lane at the typical corner and 1.6 Gb/s alone, through `signoff sim` |
| `make lane-skew`, `make lane-long`, `make lane-pad-line` | the lane at tt on another board of `channel/boards/` (`make lane-boards` runs all three) |
| `make model-case` | the model bench at tt, and its fit copied to `tests/cases/model_fit_tt.json` for the logic bench |
| `make training-plot` | the trace of full training on the model case at tt, drawn as `doc/plots/training_tt.png` |
| `make layout` | the layout of dq_sampler from `layout/dq_sampler.py` and the slicer's `layout/sampler_slicer.py`, written to `build/layout/dq_sampler.gds` |
| `make layout-plot` | that layout drawn as `doc/plots/dq_sampler_layout.png` |
| `make sampler-compare` | dq_sampler's figures on the schematic and on its extraction at tt, ss and ff, written to `doc/dq_sampler_compare.rst` |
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
| layout/ | the klayout.db scripts of dq_sampler and its slicer, and the layout plot |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, crossed corners, register map, drawn sampler, design notes and plots |

## Packages

Python packages are pinned in `pyproject.toml` and installed into `.venv` by
the Makefile. scikit-rf builds the channel's S-parameters and the inverse FFT
that checks its pulse, and cocotb drives the logic in Icarus.
