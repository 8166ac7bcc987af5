pd2 decision offset, clock-to-q delay and supply current

* =============================================================================
* Stimulus
* =============================================================================

* clk crosses mid-supply every 1.25 ns from 1.25 ns. d rises near the edge at
* 2.5 ns (offset rise_skew) and falls near the edge at 3.75 ns (offset
* fall_skew). A negative offset puts the d edge ahead of the clk edge.
.param rise_skew = -100p
.param fall_skew = 300p

vclk     clk_src  0  pulse(0 {vdd} 1.22n 60p 60p 565p 1.25n)
vd       d_src    0  pulse(0 {vdd} {2.47n + rise_skew} 60p 60p {1.19n + fall_skew - rise_skew} 100n)
rclk     clk_src  clk  200
rd       d_src    d    200

vdd      vdd      0  {vdd}
vpd      vdd_pd   0  {vdd}

* =============================================================================
* Phase detector into the vote logic
* =============================================================================

xpd      d clk q vdd_pd 0  pd2
xvote    vote q vdd 0  sg13g2_buf_1

* =============================================================================
* Measurements
* =============================================================================

.control
* Loop state lives in the const plot and in variables, because every tran
* opens a plot of its own.
let early = -100e-12
let late = 100e-12
let middle = 0

* clock-to-q and current with d well ahead of both edges
tran 2p 5.5n
let half = 0.5 * v(vdd)[0]
set threshold = "$&half"
meas tran clk_to_q trig v(clk) val=$threshold rise=2 targ v(q) val=$threshold td=2.4n rise=1
meas tran current avg i(vpd) from=1.25n to=5n
let clk_to_q_ps = clk_to_q * 1e12
let supply_ua = -current * 1e6
print clk_to_q_ps supply_ua

* rising d: q is high after the 2.5 ns edge while d leads
repeat 12
  setplot const
  let middle = 0.5 * (early + late)
  alterparam rise_skew = $&middle
  reset
  tran 2p 3.3n
  meas tran q_rise find v(q) at=3.2n
  let leads = q_rise gt $threshold
  set leads = "$&leads"
  setplot const
  destroy all
  if $leads
    let early = middle
  else
    let late = middle
  end
end
let flip_rise_ps = 0.5e12 * (early + late)

* falling d: q is low after the 3.75 ns edge while d leads
alterparam rise_skew = -300p
let early = -100e-12
let late = 100e-12
repeat 12
  setplot const
  let middle = 0.5 * (early + late)
  alterparam fall_skew = $&middle
  reset
  tran 2p 4.55n
  meas tran q_fall find v(q) at=4.45n
  let leads = q_fall lt $threshold
  set leads = "$&leads"
  setplot const
  destroy all
  if $leads
    let early = middle
  else
    let late = middle
  end
end
let flip_fall_ps = 0.5e12 * (early + late)

print flip_rise_ps flip_fall_ps
.endc
.end
