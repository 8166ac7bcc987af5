dqs_rx delay, duty cycle and idle level into the strobe gate

* =============================================================================
* Stimulus
* =============================================================================

* Both legs idle at 0 V until 3 ns, DQS_c is driven high at 3 ns, and the
* strobe toggles from 4 ns (pad level, 150 ps edges, 40 ohm and 200 fF a leg).
vdqs_t   src_t   0       pulse(0 0.36 3.925n 150p 150p 475p 1.25n)
vdrive_c drive_c 0       pulse(0 0.36 2.925n 150p 150p 100n)
vdqs_c   src_c   drive_c pulse(0 -0.36 3.925n 150p 150p 475p 1.25n)
rdqs_t   src_t   dqs_t   40
rdqs_c   src_c   dqs_c   40
cdqs_t   dqs_t   0       200f
cdqs_c   dqs_c   0       200f

vdd      vdd     0       {vdd}
vrx      vdd_rx  0       {vdd}
vlow     tie_low 0       0

* =============================================================================
* Receiver into the gate
* =============================================================================

xrx      dqs_t dqs_c dqs vdd_rx 0  dqs_rx
xgate    dqs tie_low tie_low tie_low tie_low tie_low gated open vdd 0  dqs_gate

* =============================================================================
* Measurements
* =============================================================================

.control
tran 10p 16.5n
let threshold = 0.5 * v(vdd)[0]
let diff = v(dqs_t) - v(dqs_c)

meas tran idle_out_v avg v(dqs) from=2n to=2.9n
meas tran delay trig diff val=0 td=8n rise=1 targ v(dqs) val=$&threshold td=8n rise=1
meas tran t_rise when v(dqs)=$&threshold td=8n rise=1
meas tran t_fall when v(dqs)=$&threshold td=$&t_rise fall=1
meas tran t_next when v(dqs)=$&threshold td=$&t_fall rise=1
meas tran current avg i(vrx) from=8n to=15.5n

let delay_ps = delay * 1e12
let duty_pct = 100 * (t_fall - t_rise) / (t_next - t_rise)
let supply_ua = -current * 1e6
print delay_ps duty_pct idle_out_v supply_ua
.endc
.end
