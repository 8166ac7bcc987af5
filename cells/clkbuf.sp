* =============================================================================
* clkbuf.sp                    Matched sampling-clock buffer
* =============================================================================

.subckt clkbuf in out vdd vss

* input stage, light on the line tap
xmp1   mid   in    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmn1   mid   in    vss   vss  sg13_lv_nmos  w=2u    l=0.13u

* output stage, about 60 ps rise into eight slicers and wire
xmp2   out   mid   vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=8
xmn2   out   mid   vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4

* The deserialiser clocks of taps a and c branch off mid through a stage of
* this size (clkbuf_deser). Every copy carries the stage, with the next
* stage's 20 um of gate as a capacitor, so all five copies keep one delay and
* every tap one load.
xmpd   dmid  mid   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xmnd   dmid  mid   vss   vss  sg13_lv_nmos  w=1u    l=0.13u
cdmid  dmid  vss   30f

* -----------------------------------------------------------------------------
* Fixed load
* -----------------------------------------------------------------------------

* The clock inverters of the slicers of seven more DQs sit here, so every copy
* (PD1, the two dummies and the halves of clkbuf_deser on the two taps) drives
* the load of eight DQs with one real slicer at its output.
xmpld  spare out   vdd   vdd  sg13_lv_pmos  w=28u   l=0.13u  ng=14
xmnld  spare out   vss   vss  sg13_lv_nmos  w=14u   l=0.13u  ng=7
* Loading the dummies lightly keeps their Miller charge near that of a real
* slicer clock inverter (delay within 2 ps of eight real slicers).
cspare spare vss   20f

* estimated wire loads
cwmid  mid   vss   2f
cwout  out   vss   30f

.ends clkbuf
