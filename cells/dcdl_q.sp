* =============================================================================
* dcdl_q.sp                    Quarter-period delay segment
* =============================================================================

.subckt dcdl_q in out sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
xc0   in     fwd1   ret1   ret0   sel0   vdd     selb0   vdd vss dcdl_cell
xc1   fwd1   fwd2   ret2   ret1   sel1   selb0   selb1   vdd vss dcdl_cell
xc2   fwd2   fwd3   ret3   ret2   sel2   selb1   selb2   vdd vss dcdl_cell
xc3   fwd3   fwd4   vdd    ret3   sel3   selb2   selb3   vdd vss dcdl_cell

* output tail and fine loads
xtail ret0 out fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dcdl_tail

* estimated wire load
cwo   out    vss  2f

.ends dcdl_q
