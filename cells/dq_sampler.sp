* =============================================================================
* dq_sampler.sp                Preamplifier and two trimmed slicers
* =============================================================================

.subckt dq_sampler dq vref clk_e clk_o cal_en te5 te4 te3 te2 te1 te0
+ to5 to4 to3 to2 to1 to0 q_even q_odd vdd vss
.param pair_w = 24u  rload_l = 8.5u  rbias_l = 15u

* -----------------------------------------------------------------------------
* Calibration changeover
* -----------------------------------------------------------------------------

* The cross-coupled NOR pair opens the dq switch before it closes the vref
* switch, and the reverse on the way out, so a driven pad is never shorted to
* vref.
xinvcal calb   cal_en  vdd  vss  sg13g2_inv_1
xnordq  dq_on  cal_en  vr_on  vdd  vss  sg13g2_nor2_1
xnorvr  vr_on  calb    dq_on  vdd  vss  sg13g2_nor2_1

xswdq   dq     dq_on   in_p   vss  sg13_lv_nmos  w=4u    l=0.13u
xswvr   vref   vr_on   in_p   vss  sg13_lv_nmos  w=4u    l=0.13u

* matching pair on the reference side, one on and one off
xswref  vref   vdd     in_m   vss  sg13_lv_nmos  w=4u    l=0.13u
xswoff  vref   vss     in_m   vss  sg13_lv_nmos  w=4u    l=0.13u

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------

* bias, about 25 uA
xmbias  pbias  pbias   vdd    vdd  sg13_lv_pmos  w=2u    l=0.5u
xrbias  pbias  vss     vss    rhigh  w=1u  l={rbias_l}

* tail, 20 times the bias branch
xmtail  ptail  pbias   vdd    vdd  sg13_lv_pmos  w=40u   l=0.5u  ng=10

* input pair, wide so that it stays in moderate inversion at the top of the
* input range
xmin_p  pre_n  in_p    ptail  vdd  sg13_lv_pmos  w={pair_w}  l=0.13u  ng=12
xmin_m  pre_p  in_m    ptail  vdd  sg13_lv_pmos  w={pair_w}  l=0.13u  ng=12

* loads, for a gain near 2 and an output common mode well below 0.45 V
xrld_n  pre_n  vss     vss    rppd   w=2u  l={rload_l}
xrld_p  pre_p  vss     vss    rppd   w=2u  l={rload_l}

* -----------------------------------------------------------------------------
* Slicers
* -----------------------------------------------------------------------------

xeven   pre_p  pre_n   clk_e  te5 te4 te3 te2 te1 te0  q_even  vdd  vss  sampler_slicer
xodd    pre_p  pre_n   clk_o  to5 to4 to3 to2 to1 to0  q_odd   vdd  vss  sampler_slicer

.ends dq_sampler
