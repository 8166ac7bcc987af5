* =============================================================================
* pd2.sp                       Sense-amplifier flip-flop phase detector
* =============================================================================

.subckt pd2 d clk q vdd vss

* -----------------------------------------------------------------------------
* Complement of d
* -----------------------------------------------------------------------------

* d is compared with its own complement, because a mid-supply reference
* regenerated so slowly that d still decided 100 ps after the clock edge. The
* flip point moves by about half this inverter delay.
xpinv   d_n   d     vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xninv   d_n   d     vss   vss  sg13_lv_nmos  w=2u    l=0.13u

* -----------------------------------------------------------------------------
* StrongARM front end
* -----------------------------------------------------------------------------

* tail and pair sized for a short integration window
xtail   tail  clk   vss   vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
xind    fd    d     tail  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
xinr    fr    d_n   tail  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2

* cross-coupled pair
xnd     sad   sar   fd    vss  sg13_lv_nmos  w=2u    l=0.13u
xnr     sar   sad   fr    vss  sg13_lv_nmos  w=2u    l=0.13u
xpd     sad   sar   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xpr     sar   sad   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u

* precharge
xpre1   sad   clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xpre2   sar   clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u
xpre3   fd    clk   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u
xpre4   fr    clk   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* -----------------------------------------------------------------------------
* SR latch and output
* -----------------------------------------------------------------------------

* sad falls when d is high, which sets the latch
xset    qi    sad   qi_n  vdd  vss  sg13g2_nand2_1
xreset  qi_n  sar   qi    vdd  vss  sg13g2_nand2_1

* equal loads on both latch nodes
xout    q     qi_n  vdd   vss       sg13g2_inv_2
xdummy  spare qi    vdd   vss       sg13g2_inv_2

* estimated wire loads
cwire0  d_n   vss   1f
cwire1  sad   vss   1f
cwire2  sar   vss   1f
cwire3  q     vss   3f

.ends pd2
