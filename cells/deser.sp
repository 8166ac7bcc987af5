* =============================================================================
* deser.sp                     Two 1:4 shift registers and word divider
* =============================================================================

* -----------------------------------------------------------------------------
* Flip-flops
* -----------------------------------------------------------------------------

* True single-phase flip-flop, rising edge. qb is dynamic while clk is low.
* Every output is read within a strobe period of its edge, and the divider
* state that must survive an idle gap is held by a clear, so a long gap loses
* nothing. The last
* stage's pull-down is kept weak against the precharged node y, and the
* output inverter's threshold low, so the short dip of qb at a clock edge
* that keeps q low never reaches q.
.subckt deser_ff d clk q vdd vss
xmp1  a    d    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmp2  x    clk  a    vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn1  x    d    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp3  y    clk  vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn2  y    x    b    vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmn3  b    clk  vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmp4  qb   y    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn4  qb   clk  c    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn5  c    y    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp5  q    qb   vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmn6  q    qb   vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
.ends deser_ff

* The same with an asynchronous clear while rst_n is low. The clear also
* holds x high, so y is discharged at any clock level and a release while clk
* is high cannot load d before the next rising edge. The weak keeper holds a
* cleared output through a long wait between the opening and the first edge.
.subckt deser_ffr d clk rst_n q vdd vss
xmp1  a    d      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmp2  x    clk    a    vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn1  x    d      f    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn8  f    rst_n  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp7  x    rst_n  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmp3  y    clk    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn2  y    x      b    vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmn3  b    clk    vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmp4  qb   y      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn4  qb   clk    c    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn5  c    y      e    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn7  e    rst_n  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp6  qb   rst_n  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmp8  qb   q      vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.5u
xmp5  q    qb     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmn6  q    qb     vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
.ends deser_ffr

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

* two-input AND; both clock gates take the clock on a, so their delays match
.subckt deser_and y a b vdd vss
xmp1  yb   a    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u
xmp2  yb   b    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u
xmn1  yb   a    m    vss  sg13_lv_nmos  w=1u     l=0.13u
xmn2  m    b    vss  vss  sg13_lv_nmos  w=1u     l=0.13u
* output sized for eight flip-flop clock inputs and wire
xmp3  y    yb   vdd  vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2
xmn3  y    yb   vss  vss  sg13_lv_nmos  w=1.5u   l=0.13u
.ends deser_and

.subckt deser_nand y a b vdd vss
xmp1  y    a    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmp2  y    b    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn1  y    a    m    vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmn2  m    b    vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
.ends deser_nand

.subckt deser_inv y a vdd vss wn=0.3u wp=0.6u
xmp   y    a    vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u
xmn   y    a    vss  vss  sg13_lv_nmos  w={wn}   l=0.13u
.ends deser_inv

* -----------------------------------------------------------------------------
* Deserialiser
* -----------------------------------------------------------------------------

.subckt deser q_even q_odd clk_e clk_o open d_even3 d_even2 d_even1 d_even0
+ d_odd3 d_odd2 d_odd1 d_odd0 wclk vdd vss

* even samples, clk_e
xse0  q_even  clk_e  se0  vdd vss  deser_ff
xse1  se0     clk_e  se1  vdd vss  deser_ff
xse2  se1     clk_e  se2  vdd vss  deser_ff
xse3  se2     clk_e  se3  vdd vss  deser_ff

* odd samples, clk_o behind an always-open gate
* The odd register is clocked through a gate equal to the load gate, so the
* load flops see no skew against it and shift-register hold applies. The
* fourth odd sample is loaded straight from q_odd, so three stages are enough.
xcgo  clk_os  clk_o  vdd  vdd vss  deser_and
xso0  q_odd   clk_os  so0  vdd vss  deser_ff
xso1  so0     clk_os  so1  vdd vss  deser_ff
xso2  so1     clk_os  so2  vdd vss  deser_ff

* -----------------------------------------------------------------------------
* Parallel load
* -----------------------------------------------------------------------------

* load changes just after a clk_e edge, while clk_o is low, so the plain AND
* passes whole clk_o pulses only
xcgl  clk_load  clk_o  load  vdd vss  deser_and

xde0  se3    clk_load  d_even0  vdd vss  deser_ff
xde1  se2    clk_load  d_even1  vdd vss  deser_ff
xde2  se1    clk_load  d_even2  vdd vss  deser_ff
xde3  se0    clk_load  d_even3  vdd vss  deser_ff
xdo0  so2    clk_load  d_odd0   vdd vss  deser_ff
xdo1  so1    clk_load  d_odd1   vdd vss  deser_ff
xdo2  so0    clk_load  d_odd2   vdd vss  deser_ff
xdo3  q_odd  clk_load  d_odd3   vdd vss  deser_ff

* -----------------------------------------------------------------------------
* Divide by four
* -----------------------------------------------------------------------------

* Johnson count (j0 j1) 00, 10, 11, 01 from the first clk_e edge of a burst.
* Every burst has 3 + 8n edges, so the last one leaves 01, and the gate has
* closed by then. The clear holds j1 low while the gate is closed and j0 is
* low, which turns 01 into 00 after the last edge and never touches the
* states 10 and 11 that the edges still in the line pass through. The
* release is the next opening, in the idle gap. The same clear holds j0 low,
* so neither bit rests on a dynamic node through the gap.
xopb  open_b  open   vdd vss  deser_inv
xj0b  j0_b    j0     vdd vss  deser_inv
xclr  clear_n open_b j0_b  vdd vss  deser_nand
xj1n  j1_b    j1     vdd vss  deser_inv
xj0   j1_b    clk_e  clear_n  j0  vdd vss  deser_ffr
xj1   j0      clk_e  clear_n  j1  vdd vss  deser_ffr

* load is high from the third clk_e edge of a burst to the fourth, and from
* every fourth edge after it, so a group holds the decisions of edges -1 to 2,
* 3 to 6 and so on, and the postamble edge loads the last one
xlast last_b  j0  j1  vdd vss  deser_nand
xlst  last    last_b  vdd vss  deser_inv
xld   last    clk_e   load  vdd vss  deser_ff

* -----------------------------------------------------------------------------
* Word clock
* -----------------------------------------------------------------------------

* wclk rises on the falling clk_o edge that follows a load, the last edge that
* a group provides, so an isolated burst still gets its last word clock.
xldo  load    clk_os   load_o  vdd vss  deser_ff
xcon  clk_o_n  clk_o   vdd vss  deser_inv  wn=0.5u  wp=1u
xwck  load_o  clk_o_n  wclk_q  vdd vss  deser_ff

* output buffer for the word clock tree
xwb1  wclk_b  wclk_q  vdd vss  deser_inv  wn=0.5u  wp=1u
xwb2  wclk    wclk_b  vdd vss  deser_inv  wn=1.5u  wp=3u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

cw_ce   clk_e    vss  6f
cw_co   clk_o    vss  4f
cw_cos  clk_os   vss  4f
cw_cld  clk_load vss  6f
cw_wck  wclk     vss  10f
cw_de3  d_even3  vss  4f
cw_de2  d_even2  vss  4f
cw_de1  d_even1  vss  4f
cw_de0  d_even0  vss  4f
cw_do3  d_odd3   vss  4f
cw_do2  d_odd2   vss  4f
cw_do1  d_odd1   vss  4f
cw_do0  d_odd0   vss  4f

.ends deser
