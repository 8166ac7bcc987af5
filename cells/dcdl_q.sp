* =============================================================================
* dcdl_q.sp                    Quarter-period delay segment
* =============================================================================

* -----------------------------------------------------------------------------
* Gates
* -----------------------------------------------------------------------------

* wph sizes the pull-up of input b apart from that of input a. A static
* select input only holds its node high, so its pull-up is minimum width.
.subckt dcdl_q_nand y a b vdd vss wn=0.3u wp=0.3u wph={wp}
xmp1  y    a  vdd  vdd  sg13_lv_pmos  w={wp}   l=0.13u
xmp2  y    b  vdd  vdd  sg13_lv_pmos  w={wph}  l=0.13u
xmn1  y    a  mid  vss  sg13_lv_nmos  w={wn}   l=0.13u
xmn2  mid  b  vss  vss  sg13_lv_nmos  w={wn}   l=0.13u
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
+ wfn=0.3u wfp=0.3u wfh=0.3u wbn=0.3u wbp=0.3u wbh=0.3u wrn=0.6u wrp=0.6u

* select decode, static
xsel   selb   sel   vdd  vss        dcdl_q_inv
xturn  turn   selb  selb_prev  vdd  vss  dcdl_q_nand  wn=0.15u  wp=0.15u

* forward, turn and return gates
xfwd   fwd    in    selb  vdd  vss  dcdl_q_nand  wn={wfn}  wp={wfp}  wph={wfh}
xbend  bend   in    turn  vdd  vss  dcdl_q_nand  wn={wbn}  wp={wbp}  wph={wbh}
xret   rout   rin   bend  vdd  vss  dcdl_q_nand  wn={wrn}  wp={wrp}

* estimated wire load
cwf    fwd    vss   0.5f
cwr    rout   vss   0.5f
.ends dcdl_q_cell

* Cell 0 takes the segment input at the bottom of its turn gate's stack and
* the select at the top. The loaded turn node then lags a slow input edge by
* about as much as the forward path does, so step 15->16 behind dqs_edge and
* behind a segment's output buffer differ by at most 1.2 ps. Cells 1 to 3
* keep the input at the top, since a low input there lengthens the later
* coarse steps more at ss than at ff. wrh sizes the return pull-up driven by
* the turn node apart from the one driven by rin.
.subckt dcdl_q_first_cell in fwd rin rout bend sel selb_prev selb vdd vss
+ wfn=0.3u wfp=0.3u wfh=0.3u wbn=0.3u wbp=0.3u wbh=0.3u wrn=0.6u wrp=0.6u wrh={wrp}

* select decode, static
xsel   selb   sel   vdd  vss        dcdl_q_inv
xturn  turn   selb  selb_prev  vdd  vss  dcdl_q_nand  wn=0.15u  wp=0.15u

* forward, turn and return gates
xfwd   fwd    in    selb  vdd  vss  dcdl_q_nand  wn={wfn}  wp={wfp}  wph={wfh}
xbend  bend   turn  in    vdd  vss  dcdl_q_nand  wn={wbn}  wp={wbh}  wph={wbp}
xret   rout   rin   bend  vdd  vss  dcdl_q_nand  wn={wrn}  wp={wrp}  wph={wrh}

* estimated wire load
cwf    fwd    vss   0.5f
cwr    rout   vss   0.5f
.ends dcdl_q_first_cell

* -----------------------------------------------------------------------------
* Fine loads
* -----------------------------------------------------------------------------

* One fine bit loads both inputs of cell 0's return gate, the turn node of
* cell 0 (coarse 0) and the return node of cell 1 (coarse 1 to 3).
.subckt dcdl_q_fine_pair turn ret en vdd vss
xinv   enb    en    vdd  vss  dcdl_q_inv

* The junctions set the fine range to 90 to 92% of the coarse step at ss and
* 92 to 97% at ff. The ratio is highest with ff devices at 1.14 V and 105 C,
* so it is held this low at ss to keep every coarse boundary step above 0
* there. Cell 0's wide return gate switches early on a loaded node's slow
* edge and so trims both fine ranges, which these widths allow for.
xturn  turn   en    enb   vdd  vss  dcdl_q_fine  wj=1.32u
xret   ret    en    enb   vdd  vss  dcdl_q_fine  wj=1.37u
.ends dcdl_q_fine_pair

* The capacitor is the drain junction of the hold device, which keeps the
* capacitor node at vss while the switch is off. Both loaded nodes fall on a
* rising edge. The switches are minimum width, because their drain junctions
* load both nodes at every code and set the lowest delay.
.subckt dcdl_q_fine node en enb vdd vss wj=1.11u
xmsn   node   en    cap  vss  sg13_lv_nmos  w=0.15u  l=0.13u
xmsp   node   enb   cap  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xmh    cap    enb   vss  vss  sg13_lv_nmos  w={wj}   l=0.13u
.ends dcdl_q_fine

* -----------------------------------------------------------------------------
* Segment
* -----------------------------------------------------------------------------

* The fixed path at code 0 is four gates: turn and return of cell 0 and the
* output buffer. Only rising edges set timing. The falling own delay is
* within 8 ps of the rising one at code 0 at tt (8 ps at ss), which keeps the
* duty cycle over four segments. Over all codes it runs from about 31 ps
* shorter to 18 ps longer at tt (54 ps shorter to 25 ps longer at ss),
* shortest at the top of each fine range: the loaded nodes rise through wide
* pull-ups, so the falling fine range is the smaller one.
.subckt dcdl_q in out sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
* Cell 0's return gate is the shared end of every path, so its pull-ups are
* wide: 1.3 um from ret1 and 1.5 um from the turn node, which times code 0
* alone. Its pull-down (0.9 um) holds the falling edge at code 0 near the
* rising one.
* The select inputs of cell 0's forward and turn gates are static, so their
* pull-ups are minimum width and add little junction to fwd1 and to the
* loaded turn node.
* Cell 0's forward pull-up is wide (1.4 um) so that fwd1 rises early on the
* falling edge, which holds the falling own delay near the rising one above
* coarse 0. The forward pull-down (0.95 um), cell 1's turn pull-up
* (0.365 um) and cell 3's turn pull-up (0.29 um) hold the coarse steps within
* 7% of each other at tt, ss and ff, and every boundary step above 1.3 ps
* with ff devices at 1.14 V and 105 C.
* The loaded nodes fall on the timed edge and must rise again within half a
* strobe period, so the PMOS that pull them up are wide (1.6 um in cell 0's
* turn gate, 1.4 um in cell 1's return gate).
* Cell 2's return PMOS is 0.7 um, since ret2 rises into cell 1's wide return
* gate.
xc0   in     fwd1   ret1   ret0   bend0  sel0   vdd     selb0   vdd vss dcdl_q_first_cell
+ wfn=0.95u  wfp=1.4u   wfh=0.15u  wbn=1u     wbp=1.6u   wbh=0.15u  wrn=0.9u   wrp=1.3u   wrh=1.5u
xc1   fwd1   fwd2   ret2   ret1   bend1  sel1   selb0   selb1   vdd vss dcdl_q_cell
+ wbn=0.36u  wbp=0.365u wrn=1u     wrp=1.4u
xc2   fwd2   fwd3   ret3   ret2   bend2  sel2   selb1   selb2   vdd vss dcdl_q_cell
+ wrp=0.7u
xc3   fwd3   fwd4   vdd    ret3   bend3  sel3   selb2   selb3   vdd vss dcdl_q_cell
+ wbp=0.29u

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

* output buffer
* The buffer keeps the loaded nodes off the output, so the tap and the next
* segment see one edge rate at every code. Its first stage favours the
* pull-down and its second the pull-up, which makes up for the turn node
* falling through a stack on the rising edge.
xob1  outb  ret0  vdd  vss  dcdl_q_inv  wn=1.1u  wp=1.2u
xob2  out   outb  vdd  vss  dcdl_q_inv  wn=2.4u  wp=3.6u

* estimated wire load
cwo   out    vss  2f

.ends dcdl_q
