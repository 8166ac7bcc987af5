* =============================================================================
* dcdl_q_v2.sp                 Segment with its fine loads on the output
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

.subckt dcdl_q_nand y a b vdd vss wn=0.3u wp=0.3u
xmp1  y    a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmp2  y    b  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmn1  y    a  mid  vss  sg13_lv_nmos  w={wn}  l=0.13u
xmn2  mid  b  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends dcdl_q_nand

.subckt dcdl_q_inv y a vdd vss wn=0.15u wp=0.22u
xmp   y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmn   y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends dcdl_q_inv

* -----------------------------------------------------------------------------
* Coarse cell
* -----------------------------------------------------------------------------

* The turn gate is enabled by its own select and by the select of the cell
* before it. The cell just past the turn point then holds its return output
* high, which a plain one-hot select would leave to the parity of the tail.
.subckt dcdl_q_cell in fwd rin rout sel selb_prev selb vdd vss
+ wfn=0.3u wfp=0.3u wbn=0.3u wbp=0.3u wrn=0.6u wrp=0.6u

* select decode, static
xsel   selb   sel   vdd  vss        dcdl_q_inv
xturn  turn   selb  selb_prev  vdd  vss  dcdl_q_nand  wn=0.15u  wp=0.15u

* forward, turn and return gates
xfwd   fwd    in    selb  vdd  vss  dcdl_q_nand  wn={wfn}  wp={wfp}
xbend  bend   in    turn  vdd  vss  dcdl_q_nand  wn={wbn}  wp={wbp}
xret   rout   rin   bend  vdd  vss  dcdl_q_nand  wn={wrn}  wp={wrp}

* estimated wire load
cwf    fwd    vss   0.5f
cwr    rout   vss   0.5f
.ends dcdl_q_cell

* -----------------------------------------------------------------------------
* Fine load
* -----------------------------------------------------------------------------

* The capacitor is a PMOS with its n-well at vss (depletion over the lower
* half of the swing), whose value rises slightly at ss and keeps the fine
* range in step with the gates.
.subckt dcdl_q_fine node en vdd vss
xinv   enb    en    vdd  vss  dcdl_q_inv

* 0.55 um keeps the switch resistance small against the edge at ss
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.55u  l=0.13u
xmsp   node   enb   cap  vdd  sg13_lv_pmos  w=0.55u  l=0.13u

* 0.77 um sets the 15 loads to one coarse step with the segment driven by another
xmc    vss    cap   vss  vss  sg13_lv_pmos  w=0.77u  l=0.3u

* The capacitor node is held at vss while the switch is off. Otherwise only
* leakage sets it, which leaves the operating point in doubt at ss and -40 C.
xmh    cap    enb   vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u
.ends dcdl_q_fine

* -----------------------------------------------------------------------------
* Segment
* -----------------------------------------------------------------------------

* Cell 0 returns straight onto the output, which carries the fine loads, so
* the fixed path at code 0 is two gates (turn and return of cell 0). Only
* rising edges set timing, and the falling edge stays within about 10 ps of
* the rising one at code 0 to keep the duty cycle over four segments.
.subckt dcdl_q in out sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
* Cell 0's return gate drives the output, the next segment and a clkbuf, and
* its turn gate is sized to it. The forward gate is left at 1 um, so the first
* coarse step is about 4% longer than the others. The fine range at coarse
* position 0 is larger by about as much, because there the turn gate of cell 0
* takes the slower edge of a loaded previous segment.
xc0   in     fwd1   ret1   out    sel0   vdd     selb0   vdd vss dcdl_q_cell
+ wfn=1u    wfp=1u    wbn=1u  wbp=0.8u  wrn=1.5u  wrp=1.5u
xc1   fwd1   fwd2   ret2   ret1   sel1   selb0   selb1   vdd vss dcdl_q_cell
xc2   fwd2   fwd3   ret3   ret2   sel2   selb1   selb2   vdd vss dcdl_q_cell
xc3   fwd3   fwd4   vdd    ret3   sel3   selb2   selb3   vdd vss dcdl_q_cell

* fine loads on the output
xf0   out    fine0   vdd  vss  dcdl_q_fine
xf1   out    fine1   vdd  vss  dcdl_q_fine
xf2   out    fine2   vdd  vss  dcdl_q_fine
xf3   out    fine3   vdd  vss  dcdl_q_fine
xf4   out    fine4   vdd  vss  dcdl_q_fine
xf5   out    fine5   vdd  vss  dcdl_q_fine
xf6   out    fine6   vdd  vss  dcdl_q_fine
xf7   out    fine7   vdd  vss  dcdl_q_fine
xf8   out    fine8   vdd  vss  dcdl_q_fine
xf9   out    fine9   vdd  vss  dcdl_q_fine
xf10  out    fine10  vdd  vss  dcdl_q_fine
xf11  out    fine11  vdd  vss  dcdl_q_fine
xf12  out    fine12  vdd  vss  dcdl_q_fine
xf13  out    fine13  vdd  vss  dcdl_q_fine
xf14  out    fine14  vdd  vss  dcdl_q_fine

* estimated wire load
cwo   out    vss  2f

.ends dcdl_q
