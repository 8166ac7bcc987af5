clkbuf and clkbuf_deser skew on the line output and the sampling taps

* =============================================================================
* clkbuf.sp                    Sampling-clock skew under the lane's loads
* =============================================================================

vdd      vdd     0  {vdd}
vbuf     vdd_buf 0  {vdd}
vdes     vdd_des 0  {vdd}

* -----------------------------------------------------------------------------
* Line output and taps
* -----------------------------------------------------------------------------

* Each node is driven as a segment's return gate drives its tap (1.5 um p,
* two 1.5 um n in series) and carries the next segment's input as 4 fF. Tap c
* rises half a strobe period after the others.
vdrv     drv     0  pulse({vdd} 0 0.6n 60p 60p 565p 1.25n)
vdrvo    drvo    0  pulse({vdd} 0 1.225n 60p 60p 565p 1.25n)

xmpe     edge    drv   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmne     edge    drv   se   0    sg13_lv_nmos  w=1.5u  l=0.13u
xmse     se      vdd   0    0    sg13_lv_nmos  w=1.5u  l=0.13u
xmpa     tap_a   drv   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmna     tap_a   drv   sa   0    sg13_lv_nmos  w=1.5u  l=0.13u
xmsa     sa      vdd   0    0    sg13_lv_nmos  w=1.5u  l=0.13u
xmpc     tap_c   drvo  vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmnc     tap_c   drvo  sc   0    sg13_lv_nmos  w=1.5u  l=0.13u
xmsc     sc      vdd   0    0    sg13_lv_nmos  w=1.5u  l=0.13u
cnxe     edge    0  4f
cnxa     tap_a   0  4f
cnxc     tap_c   0  4f

* -----------------------------------------------------------------------------
* Buffers and their loads
* -----------------------------------------------------------------------------

xbuf_pd1 edge  clk_pd1 vdd_buf 0  clkbuf
xbuf_eo  tap_a tap_c clk_e clk_o dclk_e dclk_o vdd_buf vdd_des 0  clkbuf_deser

* PD1 on a static strobe, its odd slicer idle, as in the lane
vdqs     dqs_t   0  0.35
vdqsc    dqs_c   0  0.25
xpd1     dqs_t dqs_c clk_pd1 0 0  0 0 0 0 0 0  0 0 0 0 0 0  q_pd1 q_pd1_odd vdd 0  dq_sampler

* Data sampler on a DQ that turns between the samples of every edge, so both
* slicers decide alternately high and low and the deserialiser shifts. The
* lane's full pad swing gives the slicers their shortest clock to output, the
* least hold margin in the deserialiser.
vdq      dq      0  pulse(0 0.34 1.17n 50p 50p 1.2n 2.5n)
vref     vref    0  0.17
xsamp    dq vref clk_e clk_o 0  0 0 0 0 0 0  0 0 0 0 0 0  q_even q_odd vdd 0  dq_sampler
xdeser   q_even q_odd dclk_e dclk_o 0 de3 de2 de1 de0 do3 do2 do1 do0 wclk vdd 0  deser

* =============================================================================
* Measurements
* =============================================================================

.control
tran 2p 4.2n
let half = 0.5 * v(vdd)[0]

* the second edge of every node, once the first has set the dynamic nodes
meas tran t_edge    when v(edge)=$&half    rise=2
meas tran t_tap_a   when v(tap_a)=$&half   rise=2
meas tran t_tap_c   when v(tap_c)=$&half   rise=2
meas tran t_clk_pd1 when v(clk_pd1)=$&half rise=2
meas tran t_clk_e   when v(clk_e)=$&half   rise=2
meas tran t_clk_o   when v(clk_o)=$&half   rise=2
meas tran t_dclk_e  when v(dclk_e)=$&half  rise=2
meas tran t_dclk_o  when v(dclk_o)=$&half  rise=2
meas tran t_clk_os  when v(xdeser.clk_os)=$&half rise=2

* each register flop against the slicer output it takes
meas tran t_q_even  when v(q_even)=$&half  cross=1 td=$&t_clk_e
meas tran t_q_odd   when v(q_odd)=$&half   cross=1 td=$&t_clk_o

meas tran clkbuf_current avg i(vbuf) from=1.85n to=3.1n
meas tran deser_current avg i(vdes) from=1.85n to=3.1n

let clk_e_less_pd1_ps = ((t_clk_e - t_tap_a) - (t_clk_pd1 - t_edge)) * 1e12
let clk_o_less_e_ps = ((t_clk_o - t_tap_c) - (t_clk_e - t_tap_a)) * 1e12
let tap_a_less_edge_ps = (t_tap_a - t_edge) * 1e12
let clk_pd1_delay_ps = (t_clk_pd1 - t_edge) * 1e12
let deser_e_less_clk_e_ps = (t_dclk_e - t_clk_e) * 1e12
let deser_o_less_clk_o_ps = (t_dclk_o - t_clk_o) * 1e12
let hold_even_ps = (t_q_even - t_dclk_e) * 1e12
let hold_odd_ps = (t_q_odd - t_clk_os) * 1e12
let clkbuf_ua = -clkbuf_current * 1e6
let deser_clock_ua = -deser_current * 1e6
print clk_e_less_pd1_ps clk_o_less_e_ps tap_a_less_edge_ps clk_pd1_delay_ps
print deser_e_less_clk_e_ps deser_o_less_clk_o_ps hold_even_ps hold_odd_ps
print clkbuf_ua deser_clock_ua
.endc
.end
