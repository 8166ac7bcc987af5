* =============================================================================
* dcdl.sp                      Strobe delay line, 32 coarse cells
* =============================================================================

.subckt dcdl in out sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* coarse cells, cell 0 nearest the ports
xc0   in     fwd1   ret1   ret0   sel0   vdd     selb0   vdd vss dcdl_cell
xc1   fwd1   fwd2   ret2   ret1   sel1   selb0   selb1   vdd vss dcdl_cell
xc2   fwd2   fwd3   ret3   ret2   sel2   selb1   selb2   vdd vss dcdl_cell
xc3   fwd3   fwd4   ret4   ret3   sel3   selb2   selb3   vdd vss dcdl_cell
xc4   fwd4   fwd5   ret5   ret4   sel4   selb3   selb4   vdd vss dcdl_cell
xc5   fwd5   fwd6   ret6   ret5   sel5   selb4   selb5   vdd vss dcdl_cell
xc6   fwd6   fwd7   ret7   ret6   sel6   selb5   selb6   vdd vss dcdl_cell
xc7   fwd7   fwd8   ret8   ret7   sel7   selb6   selb7   vdd vss dcdl_cell
xc8   fwd8   fwd9   ret9   ret8   sel8   selb7   selb8   vdd vss dcdl_cell
xc9   fwd9   fwd10  ret10  ret9   sel9   selb8   selb9   vdd vss dcdl_cell
xc10  fwd10  fwd11  ret11  ret10  sel10  selb9   selb10  vdd vss dcdl_cell
xc11  fwd11  fwd12  ret12  ret11  sel11  selb10  selb11  vdd vss dcdl_cell
xc12  fwd12  fwd13  ret13  ret12  sel12  selb11  selb12  vdd vss dcdl_cell
xc13  fwd13  fwd14  ret14  ret13  sel13  selb12  selb13  vdd vss dcdl_cell
xc14  fwd14  fwd15  ret15  ret14  sel14  selb13  selb14  vdd vss dcdl_cell
xc15  fwd15  fwd16  ret16  ret15  sel15  selb14  selb15  vdd vss dcdl_cell
xc16  fwd16  fwd17  ret17  ret16  sel16  selb15  selb16  vdd vss dcdl_cell
xc17  fwd17  fwd18  ret18  ret17  sel17  selb16  selb17  vdd vss dcdl_cell
xc18  fwd18  fwd19  ret19  ret18  sel18  selb17  selb18  vdd vss dcdl_cell
xc19  fwd19  fwd20  ret20  ret19  sel19  selb18  selb19  vdd vss dcdl_cell
xc20  fwd20  fwd21  ret21  ret20  sel20  selb19  selb20  vdd vss dcdl_cell
xc21  fwd21  fwd22  ret22  ret21  sel21  selb20  selb21  vdd vss dcdl_cell
xc22  fwd22  fwd23  ret23  ret22  sel22  selb21  selb22  vdd vss dcdl_cell
xc23  fwd23  fwd24  ret24  ret23  sel23  selb22  selb23  vdd vss dcdl_cell
xc24  fwd24  fwd25  ret25  ret24  sel24  selb23  selb24  vdd vss dcdl_cell
xc25  fwd25  fwd26  ret26  ret25  sel25  selb24  selb25  vdd vss dcdl_cell
xc26  fwd26  fwd27  ret27  ret26  sel26  selb25  selb26  vdd vss dcdl_cell
xc27  fwd27  fwd28  ret28  ret27  sel27  selb26  selb27  vdd vss dcdl_cell
xc28  fwd28  fwd29  ret29  ret28  sel28  selb27  selb28  vdd vss dcdl_cell
xc29  fwd29  fwd30  ret30  ret29  sel29  selb28  selb29  vdd vss dcdl_cell
xc30  fwd30  fwd31  ret31  ret30  sel30  selb29  selb30  vdd vss dcdl_cell
xc31  fwd31  fwd32  vdd    ret31  sel31  selb30  selb31  vdd vss dcdl_cell

* output tail and fine loads
xtail ret0 out fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dcdl_tail

* estimated wire load
cwo   out    vss  2f

.ends dcdl
