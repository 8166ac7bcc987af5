sampler offset and trim table, referred to the pad

* =============================================================================
* offset.sp                    Sampler offset, trim table and calibration
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and far-end driver
* -----------------------------------------------------------------------------

vdd     vdd    0      {vdd}
vvddq   vddq   0      {vddq}
rvddq   vddq   0      1meg

* 40 ohm driver with its own 200 fF. vlev sets the level for the operating
* points and the small-signal run, and vstep carries the test levels.
vlev    lev    0      dc 0.3  ac 1
vstep   drv    lev    dc 0    pwl(0 0 1n 0)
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

* calibration enable and trim codes
vcal    cal    0      dc 0
vte5    te5    0      dc 0    pwl(0 0 1n 0)
vte4    te4    0      dc 0    pwl(0 0 1n 0)
vte3    te3    0      dc 0    pwl(0 0 1n 0)
vte2    te2    0      dc 0    pwl(0 0 1n 0)
vte1    te1    0      dc 0    pwl(0 0 1n 0)
vte0    te0    0      dc 0    pwl(0 0 1n 0)
vto5    to5    0      dc 0    pwl(0 0 1n 0)
vto4    to4    0      dc 0    pwl(0 0 1n 0)
vto3    to3    0      dc 0    pwl(0 0 1n 0)
vto2    to2    0      dc 0    pwl(0 0 1n 0)
vto1    to1    0      dc 0    pwl(0 0 1n 0)
vto0    to0    0      dc 0    pwl(0 0 1n 0)

* -----------------------------------------------------------------------------
* Clocks at 800 MHz
* -----------------------------------------------------------------------------

vcke    cke    0      pulse(0 {vdd} 0.1n 50p 50p 0.575n 1.25n)
rcke    cke    ckei   100
xbufe   clk_e  ckei   vdd  0  sg13g2_buf_4
vcko    cko    0      pulse(0 {vdd} 0.725n 50p 50p 0.575n 1.25n)
rcko    cko    ckoi   100
xbufo   clk_o  ckoi   vdd  0  sg13g2_buf_4

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

xffe    qfe    qfen   clk_e  q_even  vdd  vdd  0  sg13g2_dfrbp_1
xffo    qfo    qfon   clk_o  q_odd   vdd  vdd  0  sg13g2_dfrbp_1
cwqe    q_even 0      10f
cwqo    q_odd  0      10f

.control
set num_threads=1
compose weight values 1 2 4 8 16 32

* -----------------------------------------------------------------------------
* Operating points, pad map and preamplifier gain
* -----------------------------------------------------------------------------

* The pad is slightly nonlinear in the drive level (termination switch and
* clamps), so a quadratic through three operating points maps drive to pad.
compose map_drive values 0.1 0.3 0.5
let map_pad = vector(3)
let supply = 0
let dram_level = 0
let vref_dc = 0
let n = 0
while n lt 3
  let level = map_drive[n]
  alter vlev dc = level
  op
  let pad_op = v(pad)
  let vref_op = v(vref)
  let supply_op = v(vdd)
  let dram_op = v(vddq)
  set padv = "$&pad_op"
  set vrefv = "$&vref_op"
  set supv = "$&supply_op"
  set dramv = "$&dram_op"
  destroy all
  let map_pad[n] = $padv
  let vref_dc = $vrefv
  let supply = $supv
  let dram_level = $dramv
  let n = n + 1
end
let d0 = map_drive[0]
let d1 = map_drive[1]
let d2 = map_drive[2]
let l0 = map_pad[0]/((d0 - d1)*(d0 - d2))
let l1 = map_pad[1]/((d1 - d0)*(d1 - d2))
let l2 = map_pad[2]/((d2 - d0)*(d2 - d1))
let pad_per_drive = map_pad[1]/d1

alter vlev dc = 0.3
ac dec 10 1e8 1e10
let gain = abs(v(xsamp.pre_p) - v(xsamp.pre_n))/abs(v(pad))
meas ac gain_low find gain at=1e8
set gainv = "$&gain_low"
destroy all
let preamp_gain = $gainv
alter vlev dc = 0

* -----------------------------------------------------------------------------
* Search state
* -----------------------------------------------------------------------------

* Slot s holds code s - 32 for both slicers, slot 64 the calibrated codes.
* Levels are in drive volts. A search tests its level, widens with a doubling
* stride until the decision flips, then halves the bracket to the resolution.
let period = 1.25e-9
let t_even = 0.175e-9
let resolution = 0.00025/pad_per_drive
let slope = 0.0028/pad_per_drive
let code = vector(65) - 32
let code_e = code
let code_o = code
let test_e = vector(65)*0
let test_o = vector(65)*0
let lo_e = vector(65)*0
let lo_o = vector(65)*0
let hi_e = vector(65)*0
let hi_o = vector(65)*0
let got_lo_e = vector(65)*0
let got_lo_o = vector(65)*0
let got_hi_e = vector(65)*0
let got_hi_o = vector(65)*0
let stride_e = vector(65)*0
let stride_o = vector(65)*0
let done = vector(65)*0 + 1
let items = vector(66)
let item_ce = vector(66)
let item_co = vector(66)
let item_le = vector(66)
let item_lo = vector(66)
let pwl_lev = vector(8*66 + 6)
let pwl_e = vector(6*(4*66 + 4))
let pwl_o = vector(6*(4*66 + 4))
compose anchors values 0 15 16 31 32 47 48 63

* anchors first (codes -32 -17 -16 -1 0 15 16 31), from a linear guess
let vref_drive = vref_dc/pad_per_drive
let k = 0
while k lt 8
  let s = anchors[k]
  let test_e[s] = vref_drive + slope*(s - 32)
  let test_o[s] = test_e[s]
  let stride_e[s] = 0.004/pad_per_drive
  let stride_o[s] = stride_e[s]
  let done[s] = 0
  let k = k + 1
end

* calibration search, offset binary
let cal_lo_e = 0
let cal_hi_e = 64
let cal_lo_o = 0
let cal_hi_o = 64
let cal_step = 0

let mode = 1
let mode_runs = 0
let runs = 0
while mode lt 5

  * ---------------------------------------------------------------------------
  * Items of this run
  * ---------------------------------------------------------------------------

  let n_items = 0
  if mode eq 3
    let mid_e = floor((cal_lo_e + cal_hi_e)/2)
    let mid_o = floor((cal_lo_o + cal_hi_o)/2)
    let item_ce[0] = mid_e - 32
    let item_co[0] = mid_o - 32
    let item_le[0] = dram_level
    let item_lo[0] = dram_level
    let n_items = 1
  else
    let s = 0
    while s lt 65
      if done[s] eq 0
        let items[n_items] = s
        let item_ce[n_items] = code_e[s]
        let item_co[n_items] = code_o[s]
        let item_le[n_items] = test_e[s]
        let item_lo[n_items] = test_o[s]
        let n_items = n_items + 1
      end
      let s = s + 1
    end
  end

  * ---------------------------------------------------------------------------
  * Stimulus, one warm-up cycle and then one item a cycle
  * ---------------------------------------------------------------------------

  * Cycle c samples at t_even + c*period (even) and half a period later (odd).
  * The pad holds the even level for half a period around the even edge and
  * the odd level around the odd edge. Codes change 0.4 ns before the edge of
  * their slicer, while it is in reset.
  let u_e = item_ce + 64*(item_ce lt 0)
  let u_o = item_co + 64*(item_co lt 0)
  let cycles = n_items + 1
  let t_stop = t_even + cycles*period + 0.6e-9
  let pwl_lev[0] = 0
  let pwl_lev[1] = item_le[0]
  let pwl_lev[2] = t_even + period/4
  let pwl_lev[3] = item_le[0]
  let pwl_lev[4] = t_even + period/4 + 30e-12
  let pwl_lev[5] = item_lo[0]
  let p = 6
  let c = 1
  while c lt cycles
    let j = c - 1
    let jp = c - 2 + (c eq 1)
    let t_c = t_even + c*period
    let pwl_lev[p] = t_c - period/4
    let pwl_lev[p + 1] = item_lo[jp]
    let pwl_lev[p + 2] = t_c - period/4 + 30e-12
    let pwl_lev[p + 3] = item_le[j]
    let pwl_lev[p + 4] = t_c + period/4
    let pwl_lev[p + 5] = item_le[j]
    let pwl_lev[p + 6] = t_c + period/4 + 30e-12
    let pwl_lev[p + 7] = item_lo[j]
    let p = p + 8
    let c = c + 1
  end
  let n_lev = p

  let q = 0
  let b = 0
  while b lt 6
    let w = weight[b]
    let bits_e = supply*(floor(u_e/w) - 2*floor(u_e/(2*w)))
    let bits_o = supply*(floor(u_o/w) - 2*floor(u_o/(2*w)))
    let pwl_e[q] = 0
    let pwl_e[q + 1] = bits_e[0]
    let pwl_o[q] = 0
    let pwl_o[q + 1] = bits_o[0]
    let p = q + 2
    let c = 2
    while c lt cycles
      let t_c = t_even + c*period - 0.4e-9
      let pwl_e[p] = t_c
      let pwl_e[p + 1] = bits_e[c - 2]
      let pwl_e[p + 2] = t_c + 30e-12
      let pwl_e[p + 3] = bits_e[c - 1]
      let pwl_o[p] = t_c + period/2
      let pwl_o[p + 1] = bits_o[c - 2]
      let pwl_o[p + 2] = t_c + period/2 + 30e-12
      let pwl_o[p + 3] = bits_o[c - 1]
      let p = p + 4
      let c = c + 1
    end
    let pwl_e[p] = t_stop + 1e-9
    let pwl_e[p + 1] = bits_e[cycles - 2]
    let pwl_o[p] = t_stop + 1e-9
    let pwl_o[p + 1] = bits_o[cycles - 2]
    let q = p + 2
    let b = b + 1
  end
  let n_bit = 4*(cycles - 2) + 4

  let segment = pwl_lev[0,n_lev - 1]
  alter @vstep[pwl] = segment
  let segment = pwl_e[0*n_bit,1*n_bit - 1]
  alter @vte0[pwl] = segment
  let segment = pwl_o[0*n_bit,1*n_bit - 1]
  alter @vto0[pwl] = segment
  let segment = pwl_e[1*n_bit,2*n_bit - 1]
  alter @vte1[pwl] = segment
  let segment = pwl_o[1*n_bit,2*n_bit - 1]
  alter @vto1[pwl] = segment
  let segment = pwl_e[2*n_bit,3*n_bit - 1]
  alter @vte2[pwl] = segment
  let segment = pwl_o[2*n_bit,3*n_bit - 1]
  alter @vto2[pwl] = segment
  let segment = pwl_e[3*n_bit,4*n_bit - 1]
  alter @vte3[pwl] = segment
  let segment = pwl_o[3*n_bit,4*n_bit - 1]
  alter @vto3[pwl] = segment
  let segment = pwl_e[4*n_bit,5*n_bit - 1]
  alter @vte4[pwl] = segment
  let segment = pwl_o[4*n_bit,5*n_bit - 1]
  alter @vto4[pwl] = segment
  let segment = pwl_e[5*n_bit,6*n_bit - 1]
  alter @vte5[pwl] = segment
  let segment = pwl_o[5*n_bit,6*n_bit - 1]
  alter @vto5[pwl] = segment

  * ---------------------------------------------------------------------------
  * Run and read the decisions
  * ---------------------------------------------------------------------------

  set tstop = "$&t_stop"
  tran 25p $tstop
  set decided = ( )
  let c = 1
  while c lt cycles
    let t_read = t_even + c*period + 1.1e-9
    set tread = "$&t_read"
    meas tran q_e find v(q_even) at=$tread
    let t_read = t_read + period/2
    set tread = "$&t_read"
    meas tran q_o find v(q_odd) at=$tread
    let high_e = q_e gt supply/2
    let high_o = q_o gt supply/2
    set decided = ( $decided $&high_e $&high_o )
    let c = c + 1
  end
  destroy all
  let runs = runs + 1
  let mode_runs = mode_runs + 1
  let decision_e = vector(66)*0
  let decision_o = vector(66)*0
  let j = 0
  let odd = 0
  foreach d $decided
    if odd eq 0
      let decision_e[j] = $d
      let odd = 1
    else
      let decision_o[j] = $d
      let odd = 0
      let j = j + 1
    end
  end

  * ---------------------------------------------------------------------------
  * Update
  * ---------------------------------------------------------------------------

  if mode eq 3
    * a high decision puts the threshold below vref, so the code goes up
    if decision_e[0] gt 0
      let cal_lo_e = mid_e
    else
      let cal_hi_e = mid_e
    end
    if decision_o[0] gt 0
      let cal_lo_o = mid_o
    else
      let cal_hi_o = mid_o
    end
    let cal_step = cal_step + 1
  else
    let j = 0
    while j lt n_items
      let s = items[j]
      let d = decision_e[j]
      let hi_e[s] = d*test_e[s] + (1 - d)*hi_e[s]
      let lo_e[s] = (1 - d)*test_e[s] + d*lo_e[s]
      let got_hi_e[s] = got_hi_e[s] + d - got_hi_e[s]*d
      let got_lo_e[s] = got_lo_e[s] + (1 - d) - got_lo_e[s]*(1 - d)
      let d = decision_o[j]
      let hi_o[s] = d*test_o[s] + (1 - d)*hi_o[s]
      let lo_o[s] = (1 - d)*test_o[s] + d*lo_o[s]
      let got_hi_o[s] = got_hi_o[s] + d - got_hi_o[s]*d
      let got_lo_o[s] = got_lo_o[s] + (1 - d) - got_lo_o[s]*(1 - d)
      let j = j + 1
    end
    let both_e = got_lo_e*got_hi_e
    let both_o = got_lo_o*got_hi_o
    let test_e = both_e*(lo_e + hi_e)/2 + (1 - both_e)*(got_hi_e*(hi_e - stride_e) + got_lo_e*(lo_e + stride_e))
    let test_o = both_o*(lo_o + hi_o)/2 + (1 - both_o)*(got_hi_o*(hi_o - stride_o) + got_lo_o*(lo_o + stride_o))
    let stride_e = stride_e*(2 - both_e)
    let stride_o = stride_o*(2 - both_o)
    let fine_e = both_e*((hi_e - lo_e) le resolution)
    let fine_o = both_o*((hi_o - lo_o) le resolution)
    let done = done + (1 - done)*fine_e*fine_o
  end

  * ---------------------------------------------------------------------------
  * Next mode
  * ---------------------------------------------------------------------------

  let finished = (vecmin(done) gt 0) + (mode_runs ge 16)
  if mode eq 3
    let finished = cal_step ge 6
  end
  if finished gt 0
    let done = vector(65)*0 + 1
    let mode_runs = 0
    if mode eq 1
      * the other codes, from a straight line between their two anchors
      let s = 0
      while s lt 64
        let k = 0
        let right = 0
        while k lt 8
          if anchors[k] le s
            let left = k
          end
          let k = k + 1
        end
        if anchors[left] lt s
          let right = left + 1
          let sl = anchors[left]
          let sr = anchors[right]
          let frac = (s - sl)/(sr - sl)
          let th_l = (lo_e[sl] + hi_e[sl])/2
          let th_r = (lo_e[sr] + hi_e[sr])/2
          let test_e[s] = th_l + frac*(th_r - th_l)
          let th_l = (lo_o[sl] + hi_o[sl])/2
          let th_r = (lo_o[sr] + hi_o[sr])/2
          let test_o[s] = th_l + frac*(th_r - th_l)
          let stride_e[s] = 0.001/pad_per_drive
          let stride_o[s] = stride_e[s]
          let done[s] = 0
        end
        let s = s + 1
      end
    end
    if mode eq 2
      alter vcal dc = supply
    end
    if mode eq 3
      alter vcal dc = 0
      let cal_e = cal_hi_e - 32 - (cal_hi_e gt 63)
      let cal_o = cal_hi_o - 32 - (cal_hi_o gt 63)
      let code_e[64] = cal_e
      let code_o[64] = cal_o
      let test_e[64] = vref_drive
      let test_o[64] = vref_drive
      let stride_e[64] = 0.002/pad_per_drive
      let stride_o[64] = stride_e[64]
      let done[64] = 0
    end
    let mode = mode + 1
  end
  if runs ge 60
    let mode = 5
  end
end

* -----------------------------------------------------------------------------
* Table and figures
* -----------------------------------------------------------------------------

let th_e = (lo_e + hi_e)/2
let th_o = (lo_o + hi_o)/2
let offs_e = 1000*(l0*(th_e - d1)*(th_e - d2) + l1*(th_e - d0)*(th_e - d2) + l2*(th_e - d0)*(th_e - d1) - vref_dc)
let offs_o = 1000*(l0*(th_o - d1)*(th_o - d2) + l1*(th_o - d0)*(th_o - d2) + l2*(th_o - d0)*(th_o - d1) - vref_dc)

echo "code  even_mv  odd_mv" > offset_table.txt
let s = 0
while s lt 64
  let c = s - 32
  let oe = offs_e[s]
  let oo = offs_o[s]
  echo "$&c $&oe $&oo" >> offset_table.txt
  let s = s + 1
end

let ranges = vector(4)
let ranges[0] = offs_e[63] - offs_e[32]
let ranges[1] = offs_e[32] - offs_e[0]
let ranges[2] = offs_o[63] - offs_o[32]
let ranges[3] = offs_o[32] - offs_o[0]
let trim_range_mv = vecmin(ranges)
let step_e = offs_e[1,63] - offs_e[0,62]
let step_o = offs_o[1,63] - offs_o[0,62]
let steps = vector(4)
let steps[0] = vecmax(step_e)
let steps[1] = vecmax(step_o)
let steps[2] = vecmin(step_e)
let steps[3] = vecmin(step_o)
let max_step_mv = vecmax(steps[0,1])
let least_step_mv = vecmin(steps[2,3])
let offset_even_mv = offs_e[32]
let offset_odd_mv = offs_o[32]
let residuals = vector(2)
let residuals[0] = abs(offs_e[64])
let residuals[1] = abs(offs_o[64])
let residual_mv = vecmax(residuals)
let trim_code_even = cal_e
let trim_code_odd = cal_o
let threshold_runs = runs
print preamp_gain trim_range_mv max_step_mv least_step_mv
print offset_even_mv offset_odd_mv trim_code_even trim_code_odd
print residual_mv threshold_runs
.endc
.end
