* =============================================================================
* clkbuf.sp                    Matched sampling-clock buffer
* =============================================================================

.subckt clkbuf in out vdd vss
xmp1  mid  in   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=2
xmn1  mid  in   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xmp2  out  mid  vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4
xmn2  out  mid  vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
.ends clkbuf
