dcdl_q segment delay over its 64 codes

* =============================================================================
* dcdl_q.sp                    Segment delay and code steps
* =============================================================================

.param code = 0
vdd    vdd  0  {vdd}

* -----------------------------------------------------------------------------
* Strobe edge through a clock buffer, as dcdl's output stage drives segment a
* -----------------------------------------------------------------------------

vclk   src  0    pulse(0 {vdd} 100p 60p 60p 3n 6n)
rsrc   src  cin  200
xdrive cin  ta0  vdd 0 clkbuf

* -----------------------------------------------------------------------------
* Segments a, b, c as in the lane, b is measured
* -----------------------------------------------------------------------------

xa     ta0  ta   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q
xb     ta   tb   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q
xc     tb   tc   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q

* tap buffers, unloaded as clk_b and clk_d are in the lane
xbufa  ta   ca   vdd 0 clkbuf
xbufb  tb   cb   vdd 0 clkbuf
xbufc  tc   cc   vdd 0 clkbuf

* estimated wire load
cwa    ta   0    3f
cwb    tb   0    3f
cwc    tc   0    3f

* -----------------------------------------------------------------------------
* Code bits from the parameter
* -----------------------------------------------------------------------------

* Every bit is a DC level worked out from code, so alterparam and reset step
* the code. Altering source values inside the loop is not used, because an
* alter of PWL points was ignored without an error.
vsel3    sel3    0  {floor(code / 16) == 3 ? vdd : 0}
vsel2    sel2    0  {floor(code / 16) == 2 ? vdd : 0}
vsel1    sel1    0  {floor(code / 16) == 1 ? vdd : 0}
vsel0    sel0    0  {floor(code / 16) == 0 ? vdd : 0}
vfine14  fine14  0  {code - 16 * floor(code / 16) > 14 ? vdd : 0}
vfine13  fine13  0  {code - 16 * floor(code / 16) > 13 ? vdd : 0}
vfine12  fine12  0  {code - 16 * floor(code / 16) > 12 ? vdd : 0}
vfine11  fine11  0  {code - 16 * floor(code / 16) > 11 ? vdd : 0}
vfine10  fine10  0  {code - 16 * floor(code / 16) > 10 ? vdd : 0}
vfine9   fine9   0  {code - 16 * floor(code / 16) > 9  ? vdd : 0}
vfine8   fine8   0  {code - 16 * floor(code / 16) > 8  ? vdd : 0}
vfine7   fine7   0  {code - 16 * floor(code / 16) > 7  ? vdd : 0}
vfine6   fine6   0  {code - 16 * floor(code / 16) > 6  ? vdd : 0}
vfine5   fine5   0  {code - 16 * floor(code / 16) > 5  ? vdd : 0}
vfine4   fine4   0  {code - 16 * floor(code / 16) > 4  ? vdd : 0}
vfine3   fine3   0  {code - 16 * floor(code / 16) > 3  ? vdd : 0}
vfine2   fine2   0  {code - 16 * floor(code / 16) > 2  ? vdd : 0}
vfine1   fine1   0  {code - 16 * floor(code / 16) > 1  ? vdd : 0}
vfine0   fine0   0  {code - 16 * floor(code / 16) > 0  ? vdd : 0}

.control
set num_threads=1
op
let vhalf = v(vdd) / 2
set vhalfs = "$&vhalf"

* -----------------------------------------------------------------------------
* One transient per code
* -----------------------------------------------------------------------------

* Results live in their own plot and each transient is dropped after its
* measure. A measure that fails leaves no vector in its run, so the copy
* below stops the deck with an error.
setplot new
set keep = $curplot
let half = $vhalfs
let delays = vector(64)
let sel_seen = vector(64)
let fine_seen = vector(64)
let codes_run = 0
let code = 0
while code < 64
  alterparam code = $&code
  reset
  tran 1p 2.4n 0 5p
  meas tran seg trig v(ta) val=$vhalfs rise=1 targ v(tb) val=$vhalfs rise=1
  let sel_now = v(sel1)[0] + 2 * v(sel2)[0] + 3 * v(sel3)[0]
  let fine_now = v(fine0)[0] + v(fine7)[0] + v(fine14)[0]
  set run = $curplot
  setplot $keep
  let delays[code] = {$run}.seg * 1e12
  let sel_seen[code] = {$run}.sel_now
  let fine_seen[code] = {$run}.fine_now
  destroy $run
  let codes_run = codes_run + 1
  let code = code + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let steps = delays[1,63] - delays[0,62]
let seg_min_ps = delays[0]
let seg_max_ps = delays[63]
let step_max_ps = vecmax(steps)
let step_least_ps = vecmin(steps)

* fine 15 of one coarse cell to fine 0 of the next
let boundary_steps = vector(3)
let boundary_steps[0] = delays[16] - delays[15]
let boundary_steps[1] = delays[32] - delays[31]
let boundary_steps[2] = delays[48] - delays[47]
let boundary_step_max_ps = vecmax(boundary_steps)
let boundary_step_least_ps = vecmin(boundary_steps)

print seg_min_ps seg_max_ps step_max_ps step_least_ps codes_run
print boundary_step_max_ps boundary_step_least_ps
print delays

* Every code must have run, the code bits seen by the runs must have moved,
* and the delay must rise from the first code to the last, or the deck fails.
if codes_run < 64
  echo "error: not every code was run"
  quit 1
end
let sel_moved = sel_seen[63] - sel_seen[0]
let fine_moved = fine_seen[15] - fine_seen[0]
if sel_moved < half
  echo "error: coarse select did not move over the codes"
  quit 1
end
if fine_moved < half
  echo "error: fine code did not move over the codes"
  quit 1
end
if seg_max_ps - seg_min_ps < 1
  echo "error: segment delay did not rise from the first code to the last"
  quit 1
end
.endc
.end
