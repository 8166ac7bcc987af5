* =============================================================================
* clkbuf_deser.sp              Sampling and deserialiser clocks of taps a, c
* =============================================================================

* -----------------------------------------------------------------------------
* One tap
* -----------------------------------------------------------------------------

* The slicer half holds clkbuf's devices and loads unchanged. The
* deserialiser branch leaves mid, so neither the tap nor the slicer clock sees
* the deserialisers, which have a whole period for setup.
.subckt clkbuf_deser_tap in out dout vdd vdd_deser vss

* clkbuf
xmp1   mid   in    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmn1   mid   in    vss   vss  sg13_lv_nmos  w=2u    l=0.13u
xmp2   out   mid   vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=8
xmn2   out   mid   vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4
xmpld  spare out   vdd   vdd  sg13_lv_pmos  w=28u   l=0.13u  ng=14
xmnld  spare out   vss   vss  sg13_lv_nmos  w=14u   l=0.13u  ng=7
cspare spare vss   20f
cwmid  mid   vss   2f
cwout  out   vss   30f

* Deserialiser branch, tapering by about four. Its first stage is the one
* that every clkbuf carries, an eighth of mid's load. The first two stages
* favour the edges that lead to a rising clock (a wide p, then a wide n),
* because the registers clock on it and its lag eats their hold margin.
xmpd   dmid  mid   vdd_deser  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd   dmid  mid   vss        vss  sg13_lv_nmos  w=1u    l=0.13u
xmpb   dn    dmid  vdd_deser  vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2
xmnb   dn    dmid  vss        vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
* output stage, about 60 ps rise into the clk_e inputs of eight deserialisers
xmpc   dout  dn    vdd_deser  vdd  sg13_lv_pmos  w=56u   l=0.13u  ng=14
xmnc   dout  dn    vss        vss  sg13_lv_nmos  w=28u   l=0.13u  ng=7
cwdn   dn    vss   2f

.ends clkbuf_deser_tap

* -----------------------------------------------------------------------------
* Taps a and c
* -----------------------------------------------------------------------------

.subckt clkbuf_deser tap_e tap_o clk_e clk_o dclk_e dclk_o vdd vdd_deser vss
xtap_e tap_e clk_e dclk_e vdd vdd_deser vss clkbuf_deser_tap
xtap_o tap_o clk_o dclk_o vdd vdd_deser vss clkbuf_deser_tap

* Seven more DQs' deserialisers sit on each deserialiser clock. Every one adds
* the clock gates of seven flip-flops to dclk_e (8.4 um p, 6.3 um n) and of
* two clock ANDs and an inverter to dclk_o (3 um p, 2.5 um n). Their outputs
* are loaded so that the delay stays within 1.2 ps of eight real
* deserialisers.
xmpe   spare_e  dclk_e  vdd_deser  vdd  sg13_lv_pmos  w=58.8u  l=0.13u  ng=14
xmne   spare_e  dclk_e  vss        vss  sg13_lv_nmos  w=44.1u  l=0.13u  ng=14
xmpo   spare_o  dclk_o  vdd_deser  vdd  sg13_lv_pmos  w=21u    l=0.13u  ng=7
xmno   spare_o  dclk_o  vss        vss  sg13_lv_nmos  w=17.5u  l=0.13u  ng=7
cspe   spare_e  vss  40f
cspo   spare_o  vss  20f

* estimated wire loads: seven more deserialisers (6 fF and 4 fF each) and the
* run across eight DQs
cwe    dclk_e   vss  72f
cwo    dclk_o   vss  58f

.ends clkbuf_deser
