* =============================================================================
* dqs_rx.sp                    Strobe receiver with idle offset
* =============================================================================

.subckt dqs_rx inp inn out vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

xmpb   pbias  pbias  vdd   vdd  sg13_lv_pmos  w=1u     l=0.5u
xrb    pbias  vss    vss        rppd          w=0.5u   l=12u

* -----------------------------------------------------------------------------
* Stage 1, PMOS pair with diode loads
* -----------------------------------------------------------------------------

* tail, ten times the bias branch
xmpt   tail   pbias  vdd   vdd  sg13_lv_pmos  w=10u    l=0.5u   ng=5

* The inp device is 30% wider than the inn device. This sets an input offset
* of 20 to 40 mV, so an idle strobe with both legs at 0 V reads low.
xmp1   na     inp    tail  vdd  sg13_lv_pmos  w=10.5u  l=0.13u  ng=5
xmp2   nb     inn    tail  vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4

* loads wide enough to keep the pair saturated with its gates at 0.36 V
xmd1   na     na     vss   vss  sg13_lv_nmos  w=4u     l=0.25u  ng=2
xmd2   nb     nb     vss   vss  sg13_lv_nmos  w=4u     l=0.25u  ng=2

* -----------------------------------------------------------------------------
* Stage 2, mirrors to a single-ended output
* -----------------------------------------------------------------------------

xmn3   nc     na     vss   vss  sg13_lv_nmos  w=4u     l=0.25u  ng=2
xmn4   no     nb     vss   vss  sg13_lv_nmos  w=4u     l=0.25u  ng=2
xmp3   nc     nc     vdd   vdd  sg13_lv_pmos  w=8u     l=0.25u  ng=4
xmp4   no     nc     vdd   vdd  sg13_lv_pmos  w=8u     l=0.25u  ng=4

* output inverter
xmp5   out    no     vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2
xmn5   out    no     vss   vss  sg13_lv_nmos  w=2u     l=0.13u

* estimated wire loads
cwna   na     vss    2f
cwnb   nb     vss    2f
cwno   no     vss    2f
cwout  out    vss    5f

.ends dqs_rx
