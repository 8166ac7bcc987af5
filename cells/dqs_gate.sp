* =============================================================================
* dqs_gate.sp                  Strobe preamble gate and burst counter
* =============================================================================

* -----------------------------------------------------------------------------
* Sub-cells
* -----------------------------------------------------------------------------

* True single-phase flip-flop, rising edge, cleared while rst_n is low. The
* clear only pulls qb high, because every flip-flop of the gate is clocked by
* gated, which is low whenever open is. The weak keeper holds a cleared
* flip-flop through a long wait between arm and the first strobe edge.
.subckt gate_ff d clk rst_n q qb vdd vss
xmp1  a    d      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmp2  x    clk    a    vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn1  x    d      vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp3  y    clk    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn2  y    x      b    vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmn3  b    clk    vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
xmp4  qb   y      vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn4  qb   clk    c    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn5  c    y      vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmp6  qb   rst_n  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmp7  qb   q      vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.5u
xmp5  q    qb     vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmn6  q    qb     vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
.ends gate_ff

* C2MOS latch stage, transparent while clk is low; out is the inverse of in
* and is held on its own capacitance while clk is high
.subckt gate_latch in out clk clk_b vdd vss
xmp1  a    in     vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmp2  out  clk    a    vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmn2  out  clk_b  b    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmn1  b    in     vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
.ends gate_latch

.subckt gate_inv y a vdd vss wn=0.3u wp=0.6u
xmp   y    a    vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u
xmn   y    a    vss  vss  sg13_lv_nmos  w={wn}   l=0.13u
.ends gate_inv

.subckt gate_nand2 y a b vdd vss wn=0.6u wp=0.6u
xmp1  y    a    vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u
xmp2  y    b    vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u
xmn1  y    a    m    vss  sg13_lv_nmos  w={wn}   l=0.13u
xmn2  m    b    vss  vss  sg13_lv_nmos  w={wn}   l=0.13u
.ends gate_nand2

* transmission-gate multiplexer, y = sel ? a : b
.subckt gate_mux y a b sel sel_b vdd vss
xmna  y    sel    a    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmpa  y    sel_b  a    vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb  y    sel_b  b    vss  sg13_lv_nmos  w=0.3u   l=0.13u
xmpb  y    sel    b    vdd  sg13_lv_pmos  w=0.3u   l=0.13u
.ends gate_mux

* -----------------------------------------------------------------------------
* Gate
* -----------------------------------------------------------------------------

.subckt dqs_gate dqs arm len3 len2 len1 len0 gated open vdd vss

xdqsb dqs_b  dqs  vdd vss  gate_inv

* arm latch
xarmb arm_b  arm  vdd vss  gate_inv
xarm  arm_b  arm_held  dqs  dqs_b  vdd vss  gate_latch
xarmi arm_held_b  arm_held  vdd vss  gate_inv

* Open latch. While the strobe is low, open follows arm when closed and holds
* until done when open, so it only moves between strobe pulses. Both latches
* store the low state on an unpowered start, so the gate comes up closed.
xop1  p_next     arm_held  vdd     vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xop2  open_next  open      p_next  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xop3  open_next  done_n    vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xon1  open_next  arm_held  n_next  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xon2  open_next  open      n_next  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xon3  n_next     done_n    vss     vss  sg13_lv_nmos  w=0.6u  l=0.13u
xopen open_next  open_held  dqs  dqs_b  vdd vss  gate_latch
xopb  open_b  open_held  vdd vss  gate_inv
xopi  open    open_b     vdd vss  gate_inv  wn=0.6u  wp=1.2u

* strobe gate, and a separate clock for the counter so that its load stays
* off the delay-line input
xand  gated_b  dqs  open  vdd vss  gate_nand2  wn=1.2u  wp=1u
xgout gated    gated_b    vdd vss  gate_inv    wn=1.48u wp=2.24u
xgclk clk      gated_b    vdd vss  gate_inv    wn=0.6u  wp=1.2u

* -----------------------------------------------------------------------------
* Rising-edge counter
* -----------------------------------------------------------------------------

* Bit 3 sticks once set, so bits 2 to 0 wrap every 8 edges and the compare
* with len matches again exactly BL/2 edges after each decision.
xbit0 count0_n  clk  open  count0  count0_n  vdd vss  gate_ff
xbit1 next1     clk  open  count1  count1_n  vdd vss  gate_ff
xbit2 next2     clk  open  count2  count2_n  vdd vss  gate_ff
xbit3 next3     clk  open  count3  count3_n  vdd vss  gate_ff

* increment
xsum1 next1  count1_n  count1  count0  count0_n  vdd vss  gate_mux
xcy2n carry2_n  count1  count0  vdd vss  gate_nand2  wn=0.3u  wp=0.3u
xcy2  carry2    carry2_n        vdd vss  gate_inv
xsum2 next2  count2_n  count2  carry2  carry2_n  vdd vss  gate_mux
xcy3n carry3_n  count2  carry2  vdd vss  gate_nand2  wn=0.3u  wp=0.3u
xsum3 next3     count3_n  carry3_n  vdd vss  gate_nand2  wn=0.3u  wp=0.3u

* -----------------------------------------------------------------------------
* Decision
* -----------------------------------------------------------------------------

* compare with len
xlen3 len3_b  len3  vdd vss  gate_inv
xlen2 len2_b  len2  vdd vss  gate_inv
xlen1 len1_b  len1  vdd vss  gate_inv
xlen0 len0_b  len0  vdd vss  gate_inv
xeq3  equal3  count3  count3_n  len3  len3_b  vdd vss  gate_mux
xeq2  equal2  count2  count2_n  len2  len2_b  vdd vss  gate_mux
xeq1  equal1  count1  count1_n  len1  len1_b  vdd vss  gate_mux
xeq0  equal0  count0  count0_n  len0  len0_b  vdd vss  gate_mux

* A match with arm low lets the next rising edge (the postamble) pass and set
* done, which closes the gate in the low phase that follows.
xcp1  close_b  equal3      vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xcp2  close_b  equal2      vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xcp3  close_b  equal1      vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xcp4  close_b  equal0      vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xcp5  close_b  arm_held_b  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
xcn1  close_b  equal3      m1   vss  sg13_lv_nmos  w=0.8u  l=0.13u
xcn2  m1       equal2      m2   vss  sg13_lv_nmos  w=0.8u  l=0.13u
xcn3  m2       equal1      m3   vss  sg13_lv_nmos  w=0.8u  l=0.13u
xcn4  m3       equal0      m4   vss  sg13_lv_nmos  w=0.8u  l=0.13u
xcn5  m4       arm_held_b  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u
xclos close  close_b  vdd vss  gate_inv
xdone close  clk  open  done  done_n  vdd vss  gate_ff

* estimated wire loads
cwire1  gated  vss  5f
cwire2  open   vss  5f
cwire3  clk    vss  3f

.ends dqs_gate
