* =============================================================================
* dqs_gate_stdcell.sp          Standard-cell strobe gate, reference copy
* =============================================================================

.subckt dqs_gate_stdcell dqs arm len3 len2 len1 len0 gated open vdd vss

* -----------------------------------------------------------------------------
* Arm and enable latches
* -----------------------------------------------------------------------------

* Both latches are transparent while dqs is low, so open only moves between
* strobe pulses and gated never carries a clipped pulse.
xarm    arm_held  arm        dqs   vdd   vdd  vss  sg13g2_dllrq_1
xenable open      open_next  dqs   vdd   vdd  vss  sg13g2_dllrq_1
xnext   open_next arm_held   done_n open vdd  vss  sg13g2_mux2_1

* strobe gate
xgate   gated     dqs        open  vdd   vss       sg13g2_and2_2

* -----------------------------------------------------------------------------
* Rising-edge counter
* -----------------------------------------------------------------------------

xbit0   count0 count0_n gated count0_n open vdd vss  sg13g2_dfrbp_1
xbit1   count1 count1_n gated sum1     open vdd vss  sg13g2_dfrbp_1
xbit2   count2 count2_n gated sum2     open vdd vss  sg13g2_dfrbp_1
xbit3   count3 count3_n gated sum3     open vdd vss  sg13g2_dfrbp_1

* increment
xsum1   sum1   count1 count0        vdd vss  sg13g2_xor2_1
xcarry2 carry2 count1 count0        vdd vss  sg13g2_and2_1
xsum2   sum2   count2 carry2        vdd vss  sg13g2_xor2_1
xcarry3 carry3 count2 count1 count0 vdd vss  sg13g2_and3_1
xhalf3  half3  count3 carry3        vdd vss  sg13g2_xor2_1

* A decision with arm held adds 8 to the count, so the compare with len
* matches again exactly 8 rising edges later.
xwrap   wrap   match  arm_held      vdd vss  sg13g2_and2_1
xsum3   sum3   half3  wrap          vdd vss  sg13g2_xor2_1

* -----------------------------------------------------------------------------
* Decision
* -----------------------------------------------------------------------------

* compare with len
xequal3 equal3 count3 len3 vdd vss  sg13g2_xnor2_1
xequal2 equal2 count2 len2 vdd vss  sg13g2_xnor2_1
xequal1 equal1 count1 len1 vdd vss  sg13g2_xnor2_1
xequal0 equal0 count0 len0 vdd vss  sg13g2_xnor2_1
xmatch  match  equal3 equal2 equal1 equal0 vdd vss  sg13g2_and4_1

* With arm low at a decision the next rising edge (the postamble) still passes
* and sets done, which closes the gate in the low phase that follows.
xclose  close  arm_held match       vdd vss  sg13g2_nor2b_1
xdone   done   done_n gated close open vdd vss  sg13g2_dfrbp_1

* estimated wire loads
cwire1  gated  vss  5f
cwire2  open   vss  5f

.ends dqs_gate_stdcell
