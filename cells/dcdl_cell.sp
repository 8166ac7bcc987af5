* =============================================================================
* dcdl_cell.sp                 Delay-line coarse cell, fine load, output tail
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

.subckt dcdl_nand y a b vdd vss wn=0.5u wp=0.5u
xmp1  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmp2  y  b  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmn1  y  a  mid  vss  sg13_lv_nmos  w={wn}  l=0.13u
xmn2  mid b  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends dcdl_nand

.subckt dcdl_inv y a vdd vss wn=0.3u wp=0.45u
xmp   y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
xmn   y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends dcdl_inv

* -----------------------------------------------------------------------------
* Coarse cell
* -----------------------------------------------------------------------------

* The turn gate is enabled by its own select and by the select of the cell
* before it. The cell just past the turn point then holds its return output
* high, which a plain one-hot select would leave to the parity of the tail.
.subckt dcdl_cell in fwd rin rout sel selb_prev selb vdd vss

* select decode, static
xsel   selb   sel   vdd  vss  dcdl_inv   wn=0.3u   wp=0.45u
xturn  turn   selb  selb_prev  vdd  vss  dcdl_nand  wn=0.3u  wp=0.3u

* forward, turn and return gates
* The forward gate is kept narrower than the return gate so that it, loaded
* by two inputs, sets most of the coarse step. Its PMOS is a little wider than
* its NMOS so that a step through a rising and one through a falling forward
* edge come out equal; at equal widths they alternated by 3.7 ps at tt.
xfwd   fwd    in    selb  vdd  vss  dcdl_nand  wn=0.35u  wp=0.36u
xbend  bend   in    turn  vdd  vss  dcdl_nand  wn=0.5u   wp=0.5u
xret   rout   rin   bend  vdd  vss  dcdl_nand  wn=0.5u   wp=0.5u

* estimated wire load
cwf    fwd    vss   0.5f
cwr    rout   vss   0.5f
.ends dcdl_cell

* -----------------------------------------------------------------------------
* Fine load
* -----------------------------------------------------------------------------

* Transmission gate onto an accumulation-mode PMOS capacitor. The capacitor's
* n-well is tied to vss so that its value stays flat over the whole swing, and
* the full-swing gate keeps the added delay in step with the coarse gates.
.subckt dcdl_fine node en vdd vss wc=0.16u lc=0.5u
xinv   enb    en    vdd  vss  dcdl_inv   wn=0.15u  wp=0.22u
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.15u   l=0.13u
xmsp   node   enb   cap  vdd  sg13_lv_pmos  w=0.15u   l=0.13u
xmc    vss    cap   vss  vss  sg13_lv_pmos  w={wc}    l={lc}

* The hold device keeps cap at vss while the load is off. A floating cap has
* only leakage to set it, and the operating point then fails at ss and -40 C.
xmh    cap    enb   vss  vss  sg13_lv_nmos  w=0.15u   l=0.13u
.ends dcdl_fine

* -----------------------------------------------------------------------------
* Output tail with fine loads
* -----------------------------------------------------------------------------

* Even loads sit on the return node (rising for a rising output edge), odd
* loads on the first inverter output (falling). The stronger inverter needs
* the larger capacitor for the same step. The fine range falls about 3%
* further behind the coarse step at ss than at tt and ff, and about 5% at ss
* and -40 C. The loads are sized for a range just under the smallest coarse
* step at tt, which keeps the coarse boundary step above 0 at tt and ff and
* below 15 ps at ss, hot or cold. The hold device adds a fixed junction to
* every load, which the shorter capacitors on ret and the narrower ones on mid
* allow for.
*
* The capacitors on ret sit at the kit's narrowest Activ (0.15 um, Act.a).
* The switch and hold junctions carry most of each load, so the length sets
* what is left: at 0.16 um the fine range stays within 0.2 ps of the range
* that sets the boundary step, at tt, ss and ff. Those on mid keep their area
* on the 5 nm drawing grid.
.subckt dcdl_tail ret out fine14 fine13 fine12 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

xinv1  mid    ret   vdd  vss  dcdl_inv   wn=0.6u   wp=0.9u
xinv2  out    mid   vdd  vss  dcdl_inv   wn=2u     wp=3u

xf0    ret    fine0   vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf1    mid    fine1   vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf2    ret    fine2   vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf3    mid    fine3   vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf4    ret    fine4   vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf5    mid    fine5   vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf6    ret    fine6   vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf7    mid    fine7   vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf8    ret    fine8   vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf9    mid    fine9   vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf10   ret    fine10  vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf11   mid    fine11  vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf12   ret    fine12  vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u
xf13   mid    fine13  vdd  vss  dcdl_fine  wc=0.225u  lc=0.505u
xf14   ret    fine14  vdd  vss  dcdl_fine  wc=0.15u   lc=0.16u

* estimated wire load
cwr    ret    vss   1f
cwm    mid    vss   1f
.ends dcdl_tail
