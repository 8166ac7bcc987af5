clkbuf delay, rise time and supply current into a data sampler

* =============================================================================
* Stimulus
* =============================================================================

* line tap edge through 200 ohm and 60 ps edges, 800 MHz
vin      src     0  pulse(0 {vdd} 1.22n 60p 60p 565p 1.25n)
rin      src     in 200

* sampler inputs held apart by 50 mV around the preamplifier common mode
vdq      dq      0  0.20
vref     vref    0  0.15

vdd      vdd     0  {vdd}
vbuf     vdd_buf 0  {vdd}

* =============================================================================
* Buffer into the even slicer of one sampler
* =============================================================================

xbuf     in clk_e vdd_buf 0  clkbuf
xsamp    dq vref clk_e 0 0  0 0 0 0 0 0  0 0 0 0 0 0  q_even q_odd vdd 0  dq_sampler

* =============================================================================
* Measurements
* =============================================================================

.control
tran 2p 5n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

meas tran delay_rise trig v(in) val=$&half rise=2 targ v(clk_e) val=$&half rise=2
meas tran delay_fall trig v(in) val=$&half fall=2 targ v(clk_e) val=$&half fall=2
meas tran rise trig v(clk_e) val=$&low rise=2 targ v(clk_e) val=$&high rise=2
meas tran current avg i(vbuf) from=1.25n to=3.75n

let delay_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let rise_ps = rise * 1e12
let supply_ua = -current * 1e6
print delay_ps delay_fall_ps rise_ps supply_ua
.endc
.end
