* =============================================================================
* deser.sp                     Two 1:4 shift registers and word divider
* =============================================================================

.subckt deser q_even q_odd clk_e clk_o open d_even3 d_even2 d_even1 d_even0
+ d_odd3 d_odd2 d_odd1 d_odd0 wclk vdd vss

* -----------------------------------------------------------------------------
* Shift registers
* -----------------------------------------------------------------------------

* even samples, clk_e
xse0  se0  clk_e  q_even  vdd  vdd  vss  sg13g2_dfrbpq_1
xse1  se1  clk_e  se0     vdd  vdd  vss  sg13g2_dfrbpq_1
xse2  se2  clk_e  se1     vdd  vdd  vss  sg13g2_dfrbpq_1
xse3  se3  clk_e  se2     vdd  vdd  vss  sg13g2_dfrbpq_1

* odd samples, clk_o behind an always-open clock gate
* The odd register is clocked through a clock gate equal to the load gate, so
* the load flops see no skew against it and shift-register hold applies. The
* fourth odd sample is loaded straight from q_odd, so three stages are enough.
xcgo  clk_o_b  clk_o  vdd  vdd  vss  sg13g2_lgcp_1
xso0  so0  clk_o_b  q_odd  vdd  vdd  vss  sg13g2_dfrbpq_1
xso1  so1  clk_o_b  so0    vdd  vdd  vss  sg13g2_dfrbpq_1
xso2  so2  clk_o_b  so1    vdd  vdd  vss  sg13g2_dfrbpq_1

* -----------------------------------------------------------------------------
* Parallel load
* -----------------------------------------------------------------------------

* gated clk_o, one pulse per group
xcgl  clk_load  clk_o  load  vdd  vss  sg13g2_lgcp_1

xde0  d_even0  clk_load  se3    vdd  vdd  vss  sg13g2_dfrbpq_1
xde1  d_even1  clk_load  se2    vdd  vdd  vss  sg13g2_dfrbpq_1
xde2  d_even2  clk_load  se1    vdd  vdd  vss  sg13g2_dfrbpq_1
xde3  d_even3  clk_load  se0    vdd  vdd  vss  sg13g2_dfrbpq_1
xdo0  d_odd0   clk_load  so2    vdd  vdd  vss  sg13g2_dfrbpq_1
xdo1  d_odd1   clk_load  so1    vdd  vdd  vss  sg13g2_dfrbpq_1
xdo2  d_odd2   clk_load  so0    vdd  vdd  vss  sg13g2_dfrbpq_1
xdo3  d_odd3   clk_load  q_odd  vdd  vdd  vss  sg13g2_dfrbpq_1

* -----------------------------------------------------------------------------
* Divide by four
* -----------------------------------------------------------------------------

* release retimed by clk_e, reset asynchronously by open
xrun  run  clk_e  open  open  vdd  vss  sg13g2_dfrbpq_1

* count 1, 2, 3, 0 from the edge after release
xc0   c0  c0_n  clk_e  c0_n     run  vdd  vss  sg13g2_dfrbp_1
xc1n  c1_next   c1     c0       vdd  vss       sg13g2_xor2_1
xc1   c1  clk_e c1_next  run    vdd  vss       sg13g2_dfrbpq_1
xc3   c3        c1     c0       vdd  vss       sg13g2_and2_1

* load is high from the fourth clk_e edge of a group to the next one
xld   load  clk_e  c3  run  vdd  vss  sg13g2_dfrbpq_1

* -----------------------------------------------------------------------------
* Word clock
* -----------------------------------------------------------------------------

* wclk rises on the falling clk_o edge that follows a load, the last edge that
* a group provides, so an isolated burst still gets its last word clock.
xldo  load_o  clk_o_b  load    run  vdd  vss  sg13g2_dfrbpq_1
xcon  clk_o_n clk_o                 vdd  vss  sg13g2_inv_1
xwck  wclk_q  clk_o_n  load_o  run  vdd  vss  sg13g2_dfrbpq_1

* output buffer for the word clock tree
xwbf  wclk  wclk_q  vdd  vss  sg13g2_buf_2

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

cw_ce   clk_e    vss  6f
cw_co   clk_o    vss  4f
cw_cob  clk_o_b  vss  4f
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
