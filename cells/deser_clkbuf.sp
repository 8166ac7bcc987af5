* =============================================================================
* deser_clkbuf.sp              Deserialiser clock buffers on the stage 2 taps
* =============================================================================

* -----------------------------------------------------------------------------
* Buffer and input dummy
* -----------------------------------------------------------------------------

* Four stages tapering by about four. The input is a quarter of the clkbuf's,
* so a tap that already drives a segment and a clkbuf carries little more.
.subckt deser_clkbuf_stage in out vdd vss
xmp1  n1    in    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u
xmn1  n1    in    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u
xmp2  n2    n1    vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u
xmn2  n2    n1    vss   vss  sg13_lv_nmos  w=2u     l=0.13u
xmp3  n3    n2    vdd   vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=4
xmn3  n3    n2    vss   vss  sg13_lv_nmos  w=8u     l=0.13u  ng=2

* output stage, about 60 ps rise into the clk_e inputs of eight deserialisers
xmp4  out   n3    vdd   vdd  sg13_lv_pmos  w=56u    l=0.13u  ng=14
xmn4  out   n3    vss   vss  sg13_lv_nmos  w=28u    l=0.13u  ng=7

cwn3  n3    vss   2f
.ends deser_clkbuf_stage

* The first two stages alone, with the third stage's gate as a capacitor, so
* a tap without a deserialiser sees the same input load at little power.
.subckt deser_clkbuf_input in vdd vss
xmp1  n1    in    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u
xmn1  n1    in    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u
xmp2  n2    n1    vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u
xmn2  n2    n1    vss   vss  sg13_lv_nmos  w=2u     l=0.13u
cn2   n2    vss   30f
.ends deser_clkbuf_input

* -----------------------------------------------------------------------------
* Buffers of the five line and tap nodes
* -----------------------------------------------------------------------------

* clk_e comes from tap a and clk_o from tap c. The line output and taps b and
* d carry input dummies, so PD1's clock and all four taps keep one load.
.subckt deser_clkbuf edge tap_a tap_b tap_c tap_d clk_e clk_o vdd vss
xbuf_e  tap_a  clk_e  vdd vss  deser_clkbuf_stage
xbuf_o  tap_c  clk_o  vdd vss  deser_clkbuf_stage
xin_pd1 edge          vdd vss  deser_clkbuf_input
xin_b   tap_b         vdd vss  deser_clkbuf_input
xin_d   tap_d         vdd vss  deser_clkbuf_input

* Seven more DQs' deserialisers sit on each output. Every one adds the clock
* gates of seven flip-flops to clk_e (8.4 um p, 6.3 um n) and of two clock
* ANDs and an inverter to clk_o (3 um p, 2.5 um n).
xmpe  spare_e  clk_e  vdd  vdd  sg13_lv_pmos  w=58.8u  l=0.13u  ng=14
xmne  spare_e  clk_e  vss  vss  sg13_lv_nmos  w=44.1u  l=0.13u  ng=14
xmpo  spare_o  clk_o  vdd  vdd  sg13_lv_pmos  w=21u    l=0.13u  ng=7
xmno  spare_o  clk_o  vss  vss  sg13_lv_nmos  w=17.5u  l=0.13u  ng=7
cspe  spare_e  vss  40f
cspo  spare_o  vss  20f

* estimated wire loads: seven more deserialisers (6 fF and 4 fF each) and the
* run across eight DQs
cwe   clk_e  vss  72f
cwo   clk_o  vss  58f

.ends deser_clkbuf
