sampler offset after calibration and trim range, referred to the pad

* =============================================================================
* offset.sp                    Sampler calibration, residual and trim range
* =============================================================================

.include cells/dq_pad.sp
.include cells/vref_ladder.sp
.include cells/dq_sampler.sp
.include cells/clkbuf.sp
.include cells/deser.sp

* Even edge of cycle k at first + k*period, odd edge half a period later.
* The clock buffers delay the slicer edges by 85 ps (ff) to 140 ps (ss), so
* the UIs on the pad are centred 120 ps after the source edges.
.param period = 1.25n  first = 0.4n  skew = 120p
.param sel_delay = {first + skew + period/4 - 60p}  sel_edge = 120p  sel_flat = {period/2 - 120p}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
vvddq   vddq   0      {vddq}

* -----------------------------------------------------------------------------
* Far-end driver
* -----------------------------------------------------------------------------

* The control section sets the even and odd drive levels while the transient
* is stopped. sel picks the level for each UI with 120 ps edges, so every
* level holds for one UI centred on the sampling edge of its slicer.
* sel is the trapezoid of a pulse source written as an expression, because a
* pulse source sets a breakpoint at each corner and every breakpoint costs
* about four short steps. Its edges lie between the sampling edges.
vlevel_e lev_e_s 0    dc {vddq}
rlevel_e lev_e_s lev_e 1k
clevel_e lev_e  0     50f
vlevel_o lev_o_s 0    dc 0
rlevel_o lev_o_s lev_o 1k
clevel_o lev_o  0     50f
bsel    sel    0      v = u(time - sel_delay)*min(1, max(0, min(
+ (time - sel_delay - period*floor((time - sel_delay)/period))/sel_edge,
+ (2*sel_edge + sel_flat - time + sel_delay + period*floor((time - sel_delay)/period))/sel_edge)))
bdrv    drv    0      v = v(lev_e) + (v(lev_o) - v(lev_e))*v(sel)
rdrv    drv    pad    40
cdrv    pad    0      200f

* -----------------------------------------------------------------------------
* Receiver
* -----------------------------------------------------------------------------

xpad    pad    vdd    vdd  0  dq_pad

* reference at tap 26, about 0.18 V
xlad    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       vref   vdd    0   vref_ladder

xsamp   pad    vref   clk_e  clk_o  cal
+       te5 te4 te3 te2 te1 te0  to5 to4 to3 to2 to1 to0
+       q_even q_odd  vdd  0  dq_sampler

* -----------------------------------------------------------------------------
* Calibration enable and trim codes
* -----------------------------------------------------------------------------

* held by the control section like the levels, with 2k and 10 fF of wire
vcal_s  cal_s  0      dc {vdd}
rcal    cal_s  cal    2k
ccal    cal    0      10f
vte5s  te5s  0      dc 0
rte5   te5s  te5   2k
cte5   te5   0      10f
vte4s  te4s  0      dc 0
rte4   te4s  te4   2k
cte4   te4   0      10f
vte3s  te3s  0      dc 0
rte3   te3s  te3   2k
cte3   te3   0      10f
vte2s  te2s  0      dc 0
rte2   te2s  te2   2k
cte2   te2   0      10f
vte1s  te1s  0      dc 0
rte1   te1s  te1   2k
cte1   te1   0      10f
vte0s  te0s  0      dc 0
rte0   te0s  te0   2k
cte0   te0   0      10f
vto5s  to5s  0      dc 0
rto5   to5s  to5   2k
cto5   to5   0      10f
vto4s  to4s  0      dc 0
rto4   to4s  to4   2k
cto4   to4   0      10f
vto3s  to3s  0      dc 0
rto3   to3s  to3   2k
cto3   to3   0      10f
vto2s  to2s  0      dc 0
rto2   to2s  to2   2k
cto2   to2   0      10f
vto1s  to1s  0      dc 0
rto1   to1s  to1   2k
cto1   to1   0      10f
vto0s  to0s  0      dc 0
rto0   to0s  to0   2k
cto0   to0   0      10f

* -----------------------------------------------------------------------------
* Clocks at 800 MHz through the slicer clock buffers
* -----------------------------------------------------------------------------

vcke    cke    0      pulse(0 {vdd} {first - 30p} 60p 60p {period/2 - 60p} {period})
rcke    cke    ckei   200
xbufe   ckei   clk_e  vdd  0  clkbuf
vcko    cko    0      pulse(0 {vdd} {first + period/2 - 30p} 60p 60p {period/2 - 60p} {period})
rcko    cko    ckoi   200
xbufo   ckoi   clk_o  vdd  0  clkbuf

* -----------------------------------------------------------------------------
* Next stage
* -----------------------------------------------------------------------------

* the deserialiser's first flip-flops, one on q_even and two on q_odd
xse0    q_even clk_e  se0    vdd  0  deser_ff
xso0    q_odd  clk_o  so0    vdd  0  deser_ff
xdo3    q_odd  0      do3    vdd  0  deser_ff
cwqe    q_even 0      10f
cwqo    q_odd  0      10f

* -----------------------------------------------------------------------------
* Read clock
* -----------------------------------------------------------------------------

* Time in ns for the read stops. A stop on time sets a breakpoint, after which
* the step restarts at about 2 ps, so every read stops on this node instead.
bclock  clock_ns 0     v = time*1e9
rclock  clock_ns 0     1meg

.option method=trap reltol=1e-3 trtol=40 abstol=1e-9 vntol=1e-5

.control
set num_threads=1
save v(pad) v(vref) v(vdd) v(vddq) v(cal) v(q_even) v(q_odd) v(clock_ns)
+ v(te5) v(te4) v(te3) v(te2) v(te1) v(te0) v(to5) v(to4) v(to3) v(to2) v(to1) v(to0)

* -----------------------------------------------------------------------------
* Plan
* -----------------------------------------------------------------------------

* Each slicer runs its own sequence, one decision a clock cycle: a successive
* approximation of its trim with cal_en high and the pad toggling, then four
* bisections of the pad level with cal_en low, at the calibrated code, code 0,
* code -32 and code +31. The transient stops at the first time point 150 ps
* after each slicer goes into reset, reads its decision and sets its next
* level, and stops again for a new code. Brackets are in pad volts, about vref for the first two and
* from the code 0 trip point to 256 mV beyond it for the extremes. The trip
* point at an extreme code depends on the decisions that led to it by up to
* 2 mV, so the extremes keep this bracket and its nine decisions.
let period = 1.25e-9
let first = 0.4e-9
let clock_delay = 0.12e-9
let read_delay = 0.15e-9
let code_delay = 0.375e-9
compose half_bracket values 0.032 0.064 0.128 0.128
compose bisections   values 8     8     9     9
let item_code = vector(4)*0
let item_code[2] = -32
let item_code[3] = 31

* search state, one entry a slicer and four items a slicer
let phase = vector(2)*0
let sar_code = vector(2)*0
let sar_weight = vector(2)*0 + 32
let cal_code = vector(2)*0
let skip = vector(2)*0
let code_now = vector(2)*0
let code_set = vector(2)*0
let level_now = vector(2)*0
let lo = vector(2)*0
let hi = vector(2)*0
let left = vector(2)*0
let got_lo = vector(2)*0
let got_hi = vector(2)*0
let pad_lo = vector(2)*0
let pad_hi = vector(2)*0
let ref_lo = vector(2)*0
let ref_hi = vector(2)*0
let trip = vector(8)*0
let trip_offset = vector(8)*0
let bracket = vector(8)*0
let bad_codes = 0
let bad_brackets = 0
let cal_on = 1

* -----------------------------------------------------------------------------
* Cycles
* -----------------------------------------------------------------------------

let cycle = 0
let side = 0
let running = 1
let started = 0
while running gt 0
  let t_edge = first + cycle*period + side*period/2
  let t_stop = t_edge + period/2 + clock_delay + read_delay
  let t_stop_ns = t_stop*1e9
  set stop_at = "$&t_stop_ns"
  delete all
  stop when v(clock_ns) > $stop_at
  if started eq 0
    * A 30 ps step ceiling turned the calibrated code of one mismatch sample,
    * and 40 ps moved the trim range at ff by 2.3 mV.
    tran 20p 100n
    let started = 1
    let supply = v(vdd)[0]
    let half_supply = supply/2
    let data_high = v(vddq)[0]
    let pad_per_drive = v(pad)[0]/data_high
    let vref_start = v(vref)[0]
    let level_now[0] = data_high
    meas tran slicer_edge when v(clk_e)=$&half_supply rise=1
    let clock_delay = slicer_edge - first
  else
    resume
  end

  * decision, pad and vref at the edge, code on the trim nodes
  let last = length(time) - 1
  let t_sample = t_edge + clock_delay
  set sample_at = "$&t_sample"
  meas tran pad_sample find v(pad) at=$sample_at
  meas tran vref_sample find v(vref) at=$sample_at
  if side eq 0
    let decision = v(q_even)[last] gt half_supply
    let seen = -32*(v(te5)[last] gt half_supply) + 16*(v(te4)[last] gt half_supply)
    let seen = seen + 8*(v(te3)[last] gt half_supply) + 4*(v(te2)[last] gt half_supply)
    let seen = seen + 2*(v(te1)[last] gt half_supply) + (v(te0)[last] gt half_supply)
  else
    let decision = v(q_odd)[last] gt half_supply
    let seen = -32*(v(to5)[last] gt half_supply) + 16*(v(to4)[last] gt half_supply)
    let seen = seen + 8*(v(to3)[last] gt half_supply) + 4*(v(to2)[last] gt half_supply)
    let seen = seen + 2*(v(to1)[last] gt half_supply) + (v(to0)[last] gt half_supply)
  end
  if seen ne code_set[side]
    let bad_codes = bad_codes + 1
  end

  * update
  let p = phase[side]
  if cycle eq 0
    let p = -1
  end
  if skip[side] gt 0
    let skip[side] = 0
    let p = -1
  end
  if p eq 0
    * a high decision puts the trip point below vref, so the code goes up
    if decision gt 0
      let sar_code[side] = sar_code[side] + sar_weight[side]
    end
    let sar_weight[side] = sar_weight[side]/2
    if sar_weight[side] lt 1
      let cal_code[side] = sar_code[side] - 32
      let phase[side] = 1
      let skip[side] = (side eq 0)
    end
  end
  if p gt 0
    let k = p - 1
    if decision gt 0
      let hi[side] = level_now[side]
      let pad_hi[side] = pad_sample
      let ref_hi[side] = vref_sample
      let got_hi[side] = 1
    else
      let lo[side] = level_now[side]
      let pad_lo[side] = pad_sample
      let ref_lo[side] = vref_sample
      let got_lo[side] = 1
    end
    let left[side] = left[side] - 1
    if left[side] lt 1
      let slot = 4*side + k
      let trip[slot] = (pad_lo[side] + pad_hi[side])/2
      let trip_offset[slot] = (pad_lo[side] - ref_lo[side] + pad_hi[side] - ref_hi[side])/2
      let bracket[slot] = pad_hi[side] - pad_lo[side]
      let bad_brackets = bad_brackets + (got_lo[side] eq 0) + (got_hi[side] eq 0)
      let phase[side] = p + 1
    end
  end

  * a new bracket for the next item
  let p = phase[side]
  if p gt 0
    if p lt 5
      if left[side] lt 1
        let k = p - 1
        let centre = vref_start
        if k ge 2
          let centre = trip[4*side + 1] + (2*k - 5)*half_bracket[k]
        end
        let lo[side] = (centre - half_bracket[k])/pad_per_drive
        let hi[side] = (centre + half_bracket[k])/pad_per_drive
        let left[side] = bisections[k]
        let got_lo[side] = 0
        let got_hi[side] = 0
        let code_now[side] = item_code[k]
        if k eq 0
          let code_now[side] = cal_code[side]
        end
      end
      let level_now[side] = (lo[side] + hi[side])/2
    end
  else
    let code_now[side] = sar_code[side] + sar_weight[side] - 32
    let level_now[side] = data_high*(side eq 0)
  end

  * next level, set while the other slicer's UI is on the pad
  let level = level_now[side]
  if side eq 0
    alter vlevel_e dc = level
  else
    alter vlevel_o dc = level
  end

  * cal_en falls once the odd slicer has its code, and the even slicer skips
  * the decision that straddles the changeover
  if side eq 1
    if cal_on gt 0
      if phase[1] gt 0
        alter vcal_s dc = 0
        let cal_on = 0
      end
    end
  end

  * A new code waits 375 ps into the reset of its slicer, on a timed stop. A
  * bank switched off while its node is still high keeps its bottom plate near
  * -0.5 V and spoils the next decision (ss, 105 C).
  if code_now[side] ne code_set[side]
    let t_code = t_edge + period/2 + clock_delay + code_delay
    set code_at = "$&t_code"
    delete all
    stop when time > $code_at
    resume
    let code = code_now[side] + 64*(code_now[side] lt 0)
    let bit5 = supply*(floor(code/32) - 2*floor(code/64))
    let bit4 = supply*(floor(code/16) - 2*floor(code/32))
    let bit3 = supply*(floor(code/8) - 2*floor(code/16))
    let bit2 = supply*(floor(code/4) - 2*floor(code/8))
    let bit1 = supply*(floor(code/2) - 2*floor(code/4))
    let bit0 = supply*(code - 2*floor(code/2))
    if side eq 0
      alter vte5s dc = bit5
      alter vte4s dc = bit4
      alter vte3s dc = bit3
      alter vte2s dc = bit2
      alter vte1s dc = bit1
      alter vte0s dc = bit0
    else
      alter vto5s dc = bit5
      alter vto4s dc = bit4
      alter vto3s dc = bit3
      alter vto2s dc = bit2
      alter vto1s dc = bit1
      alter vto0s dc = bit0
    end
    let code_set[side] = code_now[side]
  end

  let cycle = cycle + side
  let side = 1 - side
  let running = (phase[0] lt 5) + (phase[1] lt 5)
  if cycle gt 60
    let running = 0
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* Offsets are pad minus vref at the sampling edge, in mV. The trim range is
* the smaller shift of the trip point from code 0 to either extreme code.
let offset = 1000*trip_offset
let residual_even_mv = offset[0]
let residual_odd_mv = offset[4]
let offset_even_mv = offset[1]
let offset_odd_mv = offset[5]
let ranges = vector(4)
let ranges[0] = offset[1] - offset[2]
let ranges[1] = offset[3] - offset[1]
let ranges[2] = offset[5] - offset[6]
let ranges[3] = offset[7] - offset[5]
let trim_range_mv = vecmin(ranges)
let trim_down_even_mv = ranges[0]
let trim_up_even_mv = ranges[1]
let trim_down_odd_mv = ranges[2]
let trim_up_odd_mv = ranges[3]
let residuals = vector(2)
let residuals[0] = abs(offset[0])
let residuals[1] = abs(offset[4])
let residual_mv = vecmax(residuals)
let trim_code_even = cal_code[0]
let trim_code_odd = cal_code[1]
let cycles = cycle
let widest_bracket_mv = 1000*vecmax(bracket)
let narrowest_bracket_mv = 1000*vecmin(bracket)
print trim_code_even trim_code_odd offset_even_mv offset_odd_mv
print residual_even_mv residual_odd_mv cycles widest_bracket_mv narrowest_bracket_mv
print trim_down_even_mv trim_up_even_mv trim_down_odd_mv trim_up_odd_mv

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* A run whose codes or levels did not reach the circuit, or whose trip point
* lay outside a bracket, prints no figures.
let failed = 0
if bad_codes gt 0
  echo "Error: $&bad_codes decisions were taken at another trim code than the one set"
  let failed = 1
end
if bad_brackets gt 0
  echo "Error: $&bad_brackets bracket ends never saw their decision, so a trip point lies outside its bracket"
  let failed = 1
end
if narrowest_bracket_mv le 0
  echo "Error: a bisection ended with the pad at the same level on both sides"
  let failed = 1
end
if widest_bracket_mv gt 2
  echo "Error: a bisection ended wider than 2 mV at the pad"
  let failed = 1
end
if vecmin(ranges) lt 5
  echo "Error: an extreme trim code moved the trip point by less than 5 mV"
  let failed = 1
end
if running gt 0
  echo "Error: the search did not finish in 60 cycles"
  let failed = 1
end
if failed eq 0
  print residual_mv trim_range_mv
end
.endc
.end
