* =============================================================================
* dcdl_q.sp                    Quarter-period delay segment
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
.subckt dcdl_q_cell in fwd rin rout bend sel selb_prev selb vdd vss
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
* Fine loads
* -----------------------------------------------------------------------------

* One fine bit loads both inputs of cell 0's return gate, the turn node of
* cell 0 (coarse 0) and the return node of cell 1 (coarse 1 to 3). The
* segment output then keeps one edge rate at every fine code. Loads on the
* output slowed the tap edge so much that a tap's clkbuf took 58 ps more at
* fine 15 than at fine 0 at tt, twice what the next segment took.
.subckt dcdl_q_fine_pair turn ret en vdd vss
xinv   enb    en    vdd  vss  dcdl_q_inv

* The junctions differ so that coarse 0 and the cells above it get equal
* fine ranges. They set the fine range to 90 to 98% of the coarse step in a
* strobe train at every corner, which keeps each coarse boundary step above
* 0 at ff and within about one fine step at ss.
xturn  turn   en    enb   vdd  vss  dcdl_q_fine  wj=0.74u
xret   ret    en    enb   vdd  vss  dcdl_q_fine  wj=0.87u
.ends dcdl_q_fine_pair

* The capacitor is the drain junction of the hold device, which keeps the
* capacitor node at vss while the switch is off. Both loaded nodes fall on a
* rising edge. A PMOS capacitor there grew against the coarse step with the
* larger swing at ff (fine range 106 to 108% of the coarse step at ff, 97 to
* 100% at ss), while a reverse-biased junction shrinks with it and holds the
* ratio within 4% over the corners. The switch is 0.22 um wide, because its
* junctions load the turn node at every code and set the lowest delay.
.subckt dcdl_q_fine node en enb vdd vss wj=0.74u
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.22u  l=0.13u
xmsp   node   enb   cap  vdd  sg13_lv_pmos  w=0.22u  l=0.13u
xmh    cap    enb   vss  vss  sg13_lv_nmos  w={wj}    l=0.13u
.ends dcdl_q_fine

* -----------------------------------------------------------------------------
* Segment
* -----------------------------------------------------------------------------

* The fixed path at code 0 is two gates (turn and return of cell 0), and cell
* 0's return gate drives the output straight. Only rising edges set timing,
* and the falling edge stays within about 10 ps of the rising one at code 0
* to keep the duty cycle over four segments.
.subckt dcdl_q in out sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
* Cell 0's return gate drives the output, the next segment and a clkbuf, and
* its turn gate is sized to it. Cell 1's return gate drives the return node
* with its fine loads, and its turn gate is widened with it so that the first
* two coarse steps stay equal.
* The loaded nodes fall on the timed edge and must rise again within half a
* strobe period, so the PMOS that pull them up are wide (1.6 um in cell 0's
* turn gate, 1.4 um in cell 1's return gate). At 0.8 and 1 um they had not
* settled at ss, and in a pulse train the fine range fell to 75 to 85% of the
* coarse step against 93% on the first edge from rest.
* The wide turn PMOS also speeds the falling edge, so cell 0's return NMOS is
* cut to 1 um to bring the falling edge back within 5 ps of the rising one at
* code 0. At 1.5 um it ran 31 to 64 ps ahead, and at 0.8 um the slower
* output fall shortened the next segment's settling time too much at ss.
* Cell 2's return PMOS is 0.7 um, because ret2 rises into cell 1's return
* gate, which left the step from coarse 1 to 2 about 7% longer than the
* others at tt with the default 0.6 um.
xc0   in     fwd1   ret1   out    bend0  sel0   vdd     selb0   vdd vss dcdl_q_cell
+ wfn=1u    wfp=1u    wbn=1u     wbp=1.6u    wrn=1u    wrp=1.5u
xc1   fwd1   fwd2   ret2   ret1   bend1  sel1   selb0   selb1   vdd vss dcdl_q_cell
+ wbn=0.36u  wbp=0.36u  wrn=1u    wrp=1.4u
xc2   fwd2   fwd3   ret3   ret2   bend2  sel2   selb1   selb2   vdd vss dcdl_q_cell
+ wrp=0.7u
xc3   fwd3   fwd4   vdd    ret3   bend3  sel3   selb2   selb3   vdd vss dcdl_q_cell

* fine loads
xf0   bend0  ret1  fine0  vdd  vss  dcdl_q_fine_pair
xf1   bend0  ret1  fine1  vdd  vss  dcdl_q_fine_pair
xf2   bend0  ret1  fine2  vdd  vss  dcdl_q_fine_pair
xf3   bend0  ret1  fine3  vdd  vss  dcdl_q_fine_pair
xf4   bend0  ret1  fine4  vdd  vss  dcdl_q_fine_pair
xf5   bend0  ret1  fine5  vdd  vss  dcdl_q_fine_pair
xf6   bend0  ret1  fine6  vdd  vss  dcdl_q_fine_pair
xf7   bend0  ret1  fine7  vdd  vss  dcdl_q_fine_pair
xf8   bend0  ret1  fine8  vdd  vss  dcdl_q_fine_pair
xf9   bend0  ret1  fine9  vdd  vss  dcdl_q_fine_pair
xf10  bend0  ret1  fine10 vdd  vss  dcdl_q_fine_pair
xf11  bend0  ret1  fine11 vdd  vss  dcdl_q_fine_pair
xf12  bend0  ret1  fine12 vdd  vss  dcdl_q_fine_pair
xf13  bend0  ret1  fine13 vdd  vss  dcdl_q_fine_pair
xf14  bend0  ret1  fine14 vdd  vss  dcdl_q_fine_pair

* estimated wire load
cwo   out    vss  2f

.ends dcdl_q
