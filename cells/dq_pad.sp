* =============================================================================
* dq_pad.sp                    Pad, ESD and switched 60 ohm termination
* =============================================================================

.subckt dq_pad pad odt_en vdd vss
.param cpad_w = 9.6u  rterm_l = 3.1u

* ESD clamps
xesdp   vdd    pad     vss   diodevdd_2kv
xesdn   vdd    pad     vss   diodevss_2kv

* pad capacitance, the rest of 200 fF after the clamps and the termination
xcpad   pad    vss     cap_cmim  w={cpad_w}  l={cpad_w}

* termination, rppd plus the on resistance of the enable
xrterm  pad    term    vss   rppd  w=20u  l={rterm_l}
xmterm  term   odt_en  vss   vss   sg13_lv_nmos  w=40u  l=0.13u  ng=10

* estimated wire load
cwterm  term   vss     5f

.ends dq_pad
