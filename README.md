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
commit 50c39fa on 8 cores, which ended SIGNOFF OPEN for `signoff/rx.toml`
with every failing row listed (24 of 30 specification items met, 3 of 3
faults caught) and SIGNOFF PASS for `signoff/dq_sampler.toml`. It took 37.4
minutes of wall time and 174.2 CPU minutes of user and system time
(`time bash .ci/run`, 173.1 user and 1.1 system), over the plan's 135
(`signoff/pending`, ci_cpu), with the specification check of rx at 32
minutes of wall time and its faults check at 3. dq_sampler is simulated
from the capacitance-only extraction of its drawn layout in every lane,
model and offset bench, PD1 included. Every other block is simulated from
its schematic, with junction areas and estimated wire loads. Tracking and
training figures come from the model, whose parameters each bench fits from
its own block runs at the corner. Every row not met is listed in
`signoff/pending`, and doc/notes/signoff-cpu.rst gives where the CPU time
went. The last clean-clone run, of db8ce52, whose changes after 50c39fa are
documents, pending text and the crossed-corner runner, gave the same figures
in 210.8 CPU minutes (209.3 user, 1.5 system) and 42.9 minutes of wall time,
every bench taking about a fifth more CPU than in the run of 50c39fa.

The lane carries PRBS7 from the bench DRAM driver through the channel and the
pads to the words of rx_deser2. Its codes are the ones that rx_top found for
DQ 0 when trained on the model fitted at the same corner. The sampling clocks
carry the slicers and deserialisers of eight DQs (doc/notes/clkbuf-eight-dq.rst).

| Figure | tt | ss | ff | tt, 2.0 Gb/s | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word (BL16 burst and 256-bit burst) | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | 272 | 272 | 272 | 272 | 254 or more |
| energy, one DQ path and the strobe path, pJ/bit | 4.59 | 3.86 | 5.48 | 4.33 | 7 at tt |
| of which the DQ path with the extracted dq_sampler, pJ/bit | 1.18 | 1.03 | 1.37 | 1.10 |  |
| of which the deserialiser clocks of eight DQs, pJ/bit | 0.81 | 0.70 | 0.93 | 0.81 |  |
| eye width at the preamp output, transistors | 550 ps | 497 ps | 573 ps | 394 ps |  |
| eye width at the preamp output, model | 538 ps | 531 ps | 535 ps | 383 ps |  |
| model against transistors | 2.2% | 6.8% | 6.7% | 2.8% | 20% |
| even and odd sampling instants from the preamp eye centre, transistors | +9, +14 ps | -16, -20 ps | +13, +16 ps | -9, -7 ps |  |
| the same two instants from the model at the trained codes | +2, +5 ps | -5, -10 ps | -7, -2 ps | -10, -7 ps |  |
| trained codes: N1, dcdl, segments a to d, reference tap, slip | 3, 153, 22 16 21 16, 24, 5 | 3, 74, 8 0 8 1, 24, 5 | 2, 131, 41 33 41 33, 23, 6 | 3, 98, 13 5 13 5, 23, 5 |  |
| line delay below and above the lock code, model | 1,067, 2,521 ps | 731, 4,370 ps | 662, 1,932 ps | 684, 2,904 ps |  |
| CPU of the transistor run | 3.1 s a bit | 2.7 s a bit | 3.3 s a bit | 2.1 s a bit | 2.5 (plan) |
| CPU of the model fits and of the logic training | 261 s, 32 s | 299 s, 36 s | 255 s, 33 s | 220 s, 27 s |  |

Every burst arrives whole, including the isolated BL16 read. PD1 and PD2
read constant values in the noiseless transistor run, so their ones
fractions do not show how close each stage sits to its transition. The model
bench trains and tracks the logic on the model, and the other benches
measure the blocks.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| full read training at 100 MHz, model | 77.9 us | 76.9 us | 88.5 us | 500 us |
| tracked sampling point from the eye centre, model, worst | 32.2 ps | missed (44.1 ps) | 35.9 ps | 40 ps |
| of which even phase, odd phase | 29.7, 32.2 ps | 36.4, 44.1 ps | 29.9, 35.9 ps |  |
| of which settled grid, bursty ramp, stream ramp, reverse ramp | 24.6, 28.7, 31.4, 32.2 ps | 33.5, 44.1, 41.1, 37.7 ps | 22.6, 24.2, 35.9, 24.6 ps |  |
| loop dither in a 100% read stream, peak to peak, model | 6.7 ps | 8.3 ps | 5.4 ps | 15 ps (case stream_dither) |
| lock point N1 and line delay below and above it, model | 3, 1,061, 2,527 ps | 3, 877, 3,540 ps | 2, 573, 2,339 ps |  |
| offset trim range at the pad, extracted dq_sampler (also row trim_range of `signoff/dq_sampler.toml`) | 82.7 mV | 81.0 mV | 75.5 mV | 45 mV |
| residual offset at the pad, worst of 30 mismatch samples | 3.38 mV |  |  | 10 mV |
| delay-line largest step | 8.74 ps | 14.33 ps | 5.84 ps | 15 ps |
| delay-line least step | 0.56 ps | 5.05 ps | 1.66 ps | above 0 |
| delay-line range | 3,557 ps | 5,077 ps | 2,553 ps | 700 ps |
| stage 2 segment largest step, each segment moving alone in a strobe train, a, b, c, d | 9.80, 10.75, 10.77, 10.85 ps | 14.79, 14.60, 14.37, 14.95 ps | 5.33, 5.72, 5.82, 5.50 ps | 15 ps |
| stage 2 segment least step, a, b, c, d | 5.45, 5.85, 5.85, 5.88 ps | 8.08, 8.06, 8.07, 7.87 ps | 2.47, 2.01, 2.21, 2.18 ps | 0 or more |

At ss the bursty and stream ramps miss the 40 ps, so the model bench prints
no tracking figure there. The figures above at ss are those that the cases
wrote in the run folder, and the row is listed in `signoff/pending`
(doc/notes/dcdl-q-own-step.rst). The stage 2 rows come from the dcdl bench,
which moves one segment at a time over its codes in the lane's placement
with the other three held (`rx/dcdl_segment.py`).

The logic bench ran 19 cases with no unknown output after reset. Two miss at
tt on the model case regenerated at eb04384, before dcdl_q took its output
buffer, both by less than one split step:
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
with the odd slicer mirrored about the block's axis. In the same CI run the
block (112.1 by 55.5 um) had no DRC error in the kit's KLayout deck, matched
its schematic in LVS, and its layout fault was caught by LVS
(doc/dq_sampler_layout.rst). doc/dq_sampler_compare.rst sets its figures on
the schematic and on the extraction side by side at each corner. The
extraction cuts the preamp's bandwidth from 3.3 to 1.9 GHz at tt and the trim
range by a fifth to a quarter, and the lane stays error-free on it. The
slicer's reset and clock inverter were widened to hold the trim range at ss
(doc/notes/sampler-trim-reset-ss.rst), and the model's delay-line tables were
brought to the strobe train's boundary steps (doc/notes/model-line-tables.rst).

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
