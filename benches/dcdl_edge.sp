dcdl fine-code steps during passing edges

* =============================================================================
* dcdl_edge.sp                 Edge count across fine-code steps
* =============================================================================

vdd    vdd  0  {vdd}

* -----------------------------------------------------------------------------
* Strobe through the gate's AND driver
* -----------------------------------------------------------------------------

* Ten strobe periods, then arm falls while the strobe is low to close the burst.
vstb   stb  0  pulse(0 {vdd} 200p 50p 50p 575p 1.25n)
varm   arm  0  pwl(0 {vdd} 12.6n {vdd} 12.65n 0)
xmpa   nand stb  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmpb   nand arm  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmna   nand stb  nmid 0    sg13_lv_nmos  w=0.64u  l=0.13u
xmnb   nmid arm  0    0    sg13_lv_nmos  w=0.64u  l=0.13u
xmpo   in   nand vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u
xmno   in   nand 0    0    sg13_lv_nmos  w=0.74u  l=0.13u
cwin   in   0    3f

* -----------------------------------------------------------------------------
* Fine code from a logic driver
* -----------------------------------------------------------------------------

* All fifteen bits move together, 0 to 15 and back, from an inverter pair with
* real edges. Coarse cell 4 is selected by a tie to vdd. The code moves every
* 1.35 ns, 100 ps later in each strobe period than the one before, so the
* nine steps cover 0.4 to 1.2 ns after a rising input edge and some of them
* land while a rising edge is in the output tail at every corner.
vstep  step 0    pwl(0 0
+ 0.60n 0      0.65n {vdd}  1.95n {vdd}  2.00n 0      3.30n 0      3.35n {vdd}
+ 4.65n {vdd}  4.70n 0      6.00n 0      6.05n {vdd}  7.35n {vdd}  7.40n 0
+ 8.70n 0      8.75n {vdd}  10.05n {vdd} 10.10n 0     11.40n 0     11.45n {vdd})
xmp1   stepb step vdd vdd sg13_lv_pmos  w=0.84u  l=0.13u
xmn1   stepb step 0   0   sg13_lv_nmos  w=0.55u  l=0.13u
xmp2   fctl stepb vdd vdd sg13_lv_pmos  w=4.48u  l=0.13u
xmn2   fctl stepb 0   0   sg13_lv_nmos  w=2.96u  l=0.13u
cwf    fctl 0    10f

* -----------------------------------------------------------------------------
* Line under test and its loads
* -----------------------------------------------------------------------------

xdut   in   edge
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0
+ fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl fctl
+ vdd 0 dcdl

xbuf   edge clk  vdd 0 clkbuf
cclk   clk  0    20f
xq     edge qout 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 dcdl_q
cqout  qout 0    12f
xmps   saf  edge vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmns   saf  edge 0    0    sg13_lv_nmos  w=1u    l=0.13u

* estimated wire load
cwe    edge 0    5f

.control
set num_threads=1
tran 5p 15n
let vhalf = v(vdd)[0] / 2

* rising crossings of vdd/2 on each side
let above_in = v(in) gt vhalf
let above_out = v(edge) gt vhalf
let count = length(above_in)
let rise_in = above_in[1,count-1] - above_in[0,count-2]
let rise_out = above_out[1,count-1] - above_out[0,count-2]
let edges_in = mean(rise_in gt 0.5) * (count - 1)
let edges_out = mean(rise_out gt 0.5) * (count - 1)
let edges_lost = edges_in - edges_out
print edges_in edges_out edges_lost
.endc
.end
