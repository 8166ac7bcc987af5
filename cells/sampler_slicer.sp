* =============================================================================
* sampler_slicer.sp            StrongARM slicer with differential trim
* =============================================================================

* PMOS-input StrongARM, evaluating on the rising edge of clk, followed by a
* NOR SR latch. q is high when inp was above inn.
*
* Trim code t5..t0 is two's complement (-32..+31, 0 = no trim). A positive code
* moves capacitance onto the integrating node of the inn device, which slows
* that side and biases the decision low, so the pad-referred threshold rises
* with the code.

.subckt sampler_slicer inp inn clk t5 t4 t3 t2 t1 t0 q vdd vss

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------

* sized for the drawn clkb, about 20 fF of wire beside the tail and reset
* gates, so that the reset starts early enough at ss
xmpck  clkb  clk   vdd   vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4
xmnck  clkb  clk   vss   vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2

* -----------------------------------------------------------------------------
* StrongARM core
* -----------------------------------------------------------------------------

* tail
xmtail tail  clkb  vdd   vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=8

* input pair, sized for offset against the trim step
xminp  xp    inp   tail  vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=8
xminn  xn    inn   tail  vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=8

* latch
xmpcp  outn  outp  xp    vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2
xmpcn  outp  outn  xn    vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2
xmncp  outn  outp  vss   vss  sg13_lv_nmos  w=2u     l=0.13u
xmncn  outp  outn  vss   vss  sg13_lv_nmos  w=2u     l=0.13u

* Reset to vss while clk is low. Each integrating node swings to vdd and
* carries up to about 200 fF with its bank and wire, which must be back
* near vss within half a period at ss.
xmrxp  xp    clkb  vss   vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2
xmrxn  xn    clkb  vss   vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2
xmrop  outp  clkb  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u
xmron  outn  clkb  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u

* -----------------------------------------------------------------------------
* Trim
* -----------------------------------------------------------------------------

* bit complements
xmpb0  t0b   t0    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb0  t0b   t0    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmpb1  t1b   t1    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb1  t1b   t1    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmpb2  t2b   t2    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb2  t2b   t2    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmpb3  t3b   t3    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb3  t3b   t3    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmpb4  t4b   t4    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb4  t4b   t4    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmpb5  t5b   t5    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmnb5  t5b   t5    vss   vss  sg13_lv_nmos  w=0.15u  l=0.13u

* Every bank holds 2^i unit capacitors (a 1.15 um cap_cmim square, about 2.1
* fF; a 1.14 um square misses the 1.30 um^2 of MIM.f)
* and is switched to exactly one of the two nodes. Bit 5 is inverted for the
* sign, and the fixed unit on xp balances the nodes at code 0.
xcp0   xp    bp0   cap_cmim  w=1.15u  l=1.15u  m=1
xsp0   bp0   t0b   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u
xcn0   xn    bn0   cap_cmim  w=1.15u  l=1.15u  m=1
xsn0   bn0   t0    vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u
xcp1   xp    bp1   cap_cmim  w=1.15u  l=1.15u  m=2
xsp1   bp1   t1b   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u
xcn1   xn    bn1   cap_cmim  w=1.15u  l=1.15u  m=2
xsn1   bn1   t1    vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u
xcp2   xp    bp2   cap_cmim  w=1.15u  l=1.15u  m=4
xsp2   bp2   t2b   vss   vss  sg13_lv_nmos  w=1.2u   l=0.13u
xcn2   xn    bn2   cap_cmim  w=1.15u  l=1.15u  m=4
xsn2   bn2   t2    vss   vss  sg13_lv_nmos  w=1.2u   l=0.13u
xcp3   xp    bp3   cap_cmim  w=1.15u  l=1.15u  m=8
xsp3   bp3   t3b   vss   vss  sg13_lv_nmos  w=2.4u   l=0.13u
xcn3   xn    bn3   cap_cmim  w=1.15u  l=1.15u  m=8
xsn3   bn3   t3    vss   vss  sg13_lv_nmos  w=2.4u   l=0.13u
xcp4   xp    bp4   cap_cmim  w=1.15u  l=1.15u  m=16
xsp4   bp4   t4b   vss   vss  sg13_lv_nmos  w=4.8u   l=0.13u
xcn4   xn    bn4   cap_cmim  w=1.15u  l=1.15u  m=16
xsn4   bn4   t4    vss   vss  sg13_lv_nmos  w=4.8u   l=0.13u
xcp5   xp    bp5   cap_cmim  w=1.15u  l=1.15u  m=32
xsp5   bp5   t5    vss   vss  sg13_lv_nmos  w=9.6u   l=0.13u
xcn5   xn    bn5   cap_cmim  w=1.15u  l=1.15u  m=32
xsn5   bn5   t5b   vss   vss  sg13_lv_nmos  w=9.6u   l=0.13u
xcfix  xp    vss   cap_cmim  w=1.15u  l=1.15u  m=1

* Fixed load of about 55 fF on each integrating node. The smallest cap_cmim is
* a large share of the bare node, which made the trim about three times too
* strong and compressed its ends, so the unit is diluted here instead.
xcfxp  xp    vss   cap_cmim  w=6u     l=6u
xcfxn  xn    vss   cap_cmim  w=6u     l=6u

* -----------------------------------------------------------------------------
* SR latch and output
* -----------------------------------------------------------------------------

xnorq  qi    outn  qib   vdd  vss  sg13g2_nor2_1
xnorqb qib   outp  qi    vdd  vss  sg13g2_nor2_1
xbufq  q     qi    vdd   vss  sg13g2_buf_2

.ends sampler_slicer
