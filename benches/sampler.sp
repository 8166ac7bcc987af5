sampler pattern, gain and bandwidth at the pad

* =============================================================================
* sampler.sp                   Sampler on a PRBS7 pattern from the pad
* =============================================================================

.param ui = {1n/gbps}

* -----------------------------------------------------------------------------
* Supplies, split for the current figures
* -----------------------------------------------------------------------------

vsamp   vdd_s  0      {vdd}
vladd   vdd_l  0      {vdd}
vpadd   vdd_p  0      {vdd}
vclkd   vdd_c  0      {vdd}

* rate for the control section
vrate   rate   0      {gbps}
rrate   rate   0      1meg

* -----------------------------------------------------------------------------
* Far-end driver, 40 ohm and 200 fF, PRBS7 from the first bit
* -----------------------------------------------------------------------------

vdata   drv    0      dc 0.3  ac 1
+ pwl(0 0  {1n + 0*ui - 60p} {0*vddq}  {1n + 0*ui + 60p} {1*vddq}  
+     {1n + 1*ui - 60p} {1*vddq}  {1n + 1*ui + 60p} {0*vddq}  
+     {1n + 7*ui - 60p} {0*vddq}  {1n + 7*ui + 60p} {1*vddq}  
+     {1n + 8*ui - 60p} {1*vddq}  {1n + 8*ui + 60p} {0*vddq}  
+     {1n + 13*ui - 60p} {0*vddq}  {1n + 13*ui + 60p} {1*vddq}  
+     {1n + 15*ui - 60p} {1*vddq}  {1n + 15*ui + 60p} {0*vddq}  
+     {1n + 19*ui - 60p} {0*vddq}  {1n + 19*ui + 60p} {1*vddq}  
+     {1n + 20*ui - 60p} {1*vddq}  {1n + 20*ui + 60p} {0*vddq}  
+     {1n + 21*ui - 60p} {0*vddq}  {1n + 21*ui + 60p} {1*vddq}  
+     {1n + 22*ui - 60p} {1*vddq}  {1n + 22*ui + 60p} {0*vddq}  
+     {1n + 25*ui - 60p} {0*vddq}  {1n + 25*ui + 60p} {1*vddq}  
+     {1n + 29*ui - 60p} {1*vddq}  {1n + 29*ui + 60p} {0*vddq}  
+     {1n + 31*ui - 60p} {0*vddq}  {1n + 31*ui + 60p} {1*vddq}  
+     {1n + 32*ui - 60p} {1*vddq}  {1n + 32*ui + 60p} {0*vddq}  
+     {1n + 35*ui - 60p} {0*vddq}  {1n + 35*ui + 60p} {1*vddq}  
+     {1n + 36*ui - 60p} {1*vddq}  {1n + 36*ui + 60p} {0*vddq}  
+     {1n + 37*ui - 60p} {0*vddq}  {1n + 37*ui + 60p} {1*vddq}  
+     {1n + 39*ui - 60p} {1*vddq}  {1n + 39*ui + 60p} {0*vddq})
rdrv    drv    pad    40
cdrv    pad    0      200f

* -----------------------------------------------------------------------------
* Receiver
* -----------------------------------------------------------------------------

xpad    pad    vdd_p  vdd_p  0  dq_pad

* reference at tap 26, about 0.18 V
xlad    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 vdd_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       vref   vdd_l  0   vref_ladder

xsamp   pad    vref   clk_e  clk_o  0
+       0 0 0 0 0 0  0 0 0 0 0 0
+       q_even q_odd  vdd_s  0  dq_sampler

* -----------------------------------------------------------------------------
* Clocks at half rate, centred on the bits
* -----------------------------------------------------------------------------

vcke    cke    0      pulse(0 {vdd} {1n + ui/2 - 25p} 50p 50p {ui - 50p} {2*ui})
rcke    cke    ckei   100
xbufe   clk_eb ckei   vdd_c  0  sg13g2_buf_4
vprobe  clk_eb clk_e  0
vcko    cko    0      pulse(0 {vdd} {1n + 1.5*ui - 25p} 50p 50p {ui - 50p} {2*ui})
rcko    cko    ckoi   100
xbufo   clk_o  ckoi   vdd_c  0  sg13g2_buf_4

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

xffe    qfe    qfen   clk_e  q_even  vdd_c  vdd_c  0  sg13g2_dfrbp_1
xffo    qfo    qfon   clk_o  q_odd   vdd_c  vdd_c  0  sg13g2_dfrbp_1
cwqe    q_even 0      10f
cwqo    q_odd  0      10f

.control
set num_threads=1
compose expected values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0

* -----------------------------------------------------------------------------
* Operating point and small signal
* -----------------------------------------------------------------------------

op
let out_cm = (v(xsamp.pre_p) + v(xsamp.pre_n))/2
let preamp_cm_v = out_cm
let preamp_ma = -1000*i(vsamp)
let ladder_ua = -1e6*i(vladd)
let vref_v = v(vref)
let rate = v(rate)
let supply = v(vdd_s)
print preamp_cm_v preamp_ma ladder_ua vref_v
set rate = "$&rate"
set supply = "$&supply"

ac dec 20 1e8 2e10
let gain = abs(v(xsamp.pre_p) - v(xsamp.pre_n))/abs(v(pad))
meas ac preamp_gain find gain at=1e8
let corner_gain = preamp_gain/sqrt(2)
meas ac bandwidth when gain=corner_gain fall=1
let preamp_bw_ghz = bandwidth/1e9
print preamp_gain preamp_bw_ghz

* -----------------------------------------------------------------------------
* Pattern
* -----------------------------------------------------------------------------

tran 5p 26n
let ui_s = 1e-9/$rate
let errors_even = 0
let errors_odd = 0
let bits_compared = 0
let k = 2
while k lt 38
  let t_read = 1e-9 + (k + 0.5)*ui_s + 1e-9
  set tread = "$&t_read"
  let odd = k - 2*floor(k/2)
  if odd eq 1
    meas tran q find v(q_odd) at=$tread
  else
    meas tran q find v(q_even) at=$tread
  end
  let decided = q gt 0.6
  if decided ne expected[k]
    if odd eq 1
      let errors_odd = errors_odd + 1
    else
      let errors_even = errors_even + 1
    end
  end
  let bits_compared = bits_compared + 1
  let k = k + 1
end
meas tran sampler_avg avg i(vsamp) from=2n to=25n
let sampler_ma = -1000*sampler_avg
* charge into the even clock pin over one rising edge
let edge_from = 1e-9 + 2.5*ui_s - 100e-12
let edge_to = 1e-9 + 2.5*ui_s + 300e-12
set edge_from = "$&edge_from"
set edge_to = "$&edge_to"
meas tran clk_charge integ i(vprobe) from=$edge_from to=$edge_to
let clk_cap_ff = 1e15*clk_charge/$supply
print errors_even errors_odd bits_compared sampler_ma clk_cap_ff
.endc
.end
