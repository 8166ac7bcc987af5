* =============================================================================
* dcdl_q.sp                    Quarter-period delay segment
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

.subckt dcdl_q_nand y a b vdd vss wn=0.5u wp=0.5u
xmp1  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmp2  y  b  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmn1  y  a  mid  vss  sg13_lv_nmos  w={wn}  l=0.13u
xmn2  mid b  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends dcdl_q_nand

.subckt dcdl_q_inv y a vdd vss wn=0.3u wp=0.45u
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

* select decode, static
xsel   selb   sel   vdd  vss  dcdl_q_inv   wn=0.3u   wp=0.45u
xturn  turn   selb  selb_prev  vdd  vss  dcdl_q_nand  wn=0.3u  wp=0.3u

* forward, turn and return gates
xfwd   fwd    in    selb  vdd  vss  dcdl_q_nand  wn=0.35u  wp=0.35u
xbend  bend   in    turn  vdd  vss  dcdl_q_nand  wn=0.5u   wp=0.5u
xret   rout   rin   bend  vdd  vss  dcdl_q_nand  wn=0.5u   wp=0.5u

* estimated wire load
cwf    fwd    vss   0.5f
cwr    rout   vss   0.5f
.ends dcdl_q_cell

* -----------------------------------------------------------------------------
* Fine load
* -----------------------------------------------------------------------------

* Transmission gate onto an accumulation-mode PMOS capacitor with its n-well
* tied to vss, so that its value stays flat over the whole swing.
.subckt dcdl_q_fine node en vdd vss wc=0.16u
xinv   enb    en    vdd  vss  dcdl_q_inv   wn=0.15u  wp=0.22u
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmsp   node   enb   cap  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xmc    vss    cap   vss  vss  sg13_lv_pmos  w={wc}    l=0.5u
.ends dcdl_q_fine

* -----------------------------------------------------------------------------
* Output tail with fine loads
* -----------------------------------------------------------------------------

.subckt dcdl_q_tail ret out fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

xinv1  mid    ret   vdd  vss  dcdl_q_inv   wn=0.6u   wp=0.9u
xinv2  out    mid   vdd  vss  dcdl_q_inv   wn=2u     wp=3u

xf0    ret    fine0   vdd  vss  dcdl_q_fine  wc=0.12u
xf1    mid    fine1   vdd  vss  dcdl_q_fine  wc=0.28u
xf2    ret    fine2   vdd  vss  dcdl_q_fine  wc=0.12u
xf3    mid    fine3   vdd  vss  dcdl_q_fine  wc=0.28u
xf4    ret    fine4   vdd  vss  dcdl_q_fine  wc=0.12u
xf5    mid    fine5   vdd  vss  dcdl_q_fine  wc=0.28u
xf6    ret    fine6   vdd  vss  dcdl_q_fine  wc=0.12u
xf7    mid    fine7   vdd  vss  dcdl_q_fine  wc=0.28u
xf8    ret    fine8   vdd  vss  dcdl_q_fine  wc=0.12u
xf9    mid    fine9   vdd  vss  dcdl_q_fine  wc=0.28u
xf10   ret    fine10  vdd  vss  dcdl_q_fine  wc=0.12u
xf11   mid    fine11  vdd  vss  dcdl_q_fine  wc=0.28u
xf12   ret    fine12  vdd  vss  dcdl_q_fine  wc=0.12u
xf13   mid    fine13  vdd  vss  dcdl_q_fine  wc=0.28u
xf14   ret    fine14  vdd  vss  dcdl_q_fine  wc=0.12u

* estimated wire load
cwr    ret    vss   1f
cwm    mid    vss   1f
.ends dcdl_q_tail

* -----------------------------------------------------------------------------
* Segment
* -----------------------------------------------------------------------------

.subckt dcdl_q in out sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
xc0   in     fwd1   ret1   ret0   sel0   vdd     selb0   vdd vss dcdl_q_cell
xc1   fwd1   fwd2   ret2   ret1   sel1   selb0   selb1   vdd vss dcdl_q_cell
xc2   fwd2   fwd3   ret3   ret2   sel2   selb1   selb2   vdd vss dcdl_q_cell
xc3   fwd3   fwd4   vdd    ret3   sel3   selb2   selb3   vdd vss dcdl_q_cell

* output tail and fine loads
xtail ret0 out fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dcdl_q_tail

* estimated wire load
cwo   out    vss  2f

.ends dcdl_q
