dcdl_q delay over its 64 codes in a four-segment chain

* =============================================================================
* dcdl_q.sp                    Segment delay and code steps
* =============================================================================

vdd    vdd  0  {vdd}

* -----------------------------------------------------------------------------
* Strobe through the gate's AND driver
* -----------------------------------------------------------------------------

vstb   stb  0  pulse(0 {vdd} 200p 50p 50p 575p 1.25n)
xmpa   nand stb  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmpb   nand vdd  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmna   nand stb  nmid 0    sg13_lv_nmos  w=0.64u  l=0.13u
xmnb   nmid vdd  0    0    sg13_lv_nmos  w=0.64u  l=0.13u
xmpo   in   nand vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u
xmno   in   nand 0    0    sg13_lv_nmos  w=0.74u  l=0.13u
cwin   in   0    3f

* -----------------------------------------------------------------------------
* Four segments with equal codes, each tap loaded by a clock buffer
* -----------------------------------------------------------------------------

* Code bits are DC sources at 0 or vdd shared by all segments, changed by the
* loop below between runs. Segment b is the one measured.
xa     in   ta   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q
xb     ta   tb   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q
xc     tb   tc   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q
xd     tc   td   sel3 sel2 sel1 sel0 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dcdl_q

xba    ta   ca   vdd 0 clkbuf
xbb    tb   cb   vdd 0 clkbuf
xbc    tc   cc   vdd 0 clkbuf
xbd    td   cd   vdd 0 clkbuf
cca    ca   0    20f
ccb    cb   0    20f
ccc    cc   0    20f
ccd    cd   0    20f

* pd2 data input on the last tap, about 5 fF
xmps   pdd  td   vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmns   pdd  td   0    0    sg13_lv_nmos  w=1u    l=0.13u

* estimated wire load
cwa    ta   0    3f
cwb    tb   0    3f
cwc    tc   0    3f
cwd    td   0    3f

vsel3  sel3  0  0
vsel2  sel2  0  0
vsel1  sel1  0  0
vsel0  sel0  0  0
vfine14  fine14  0  0
vfine13  fine13  0  0
vfine12  fine12  0  0
vfine11  fine11  0  0
vfine10  fine10  0  0
vfine9   fine9   0  0
vfine8   fine8   0  0
vfine7   fine7   0  0
vfine6   fine6   0  0
vfine5   fine5   0  0
vfine4   fine4   0  0
vfine3   fine3   0  0
vfine2   fine2   0  0
vfine1   fine1   0  0
vfine0   fine0   0  0

.control
set num_threads=1
op
let vhi = v(vdd)
let vhalf = vhi / 2
set vhis = "$&vhi"
set vhalfs = "$&vhalf"

* results live in their own plot, each transient is dropped after its measure
setplot new
set keep = $curplot
let delays = vector(64)
let chain = vector(64)
let code = 0
let coarse = 0
while coarse < 4
  alter vsel$&coarse dc = $vhis
  let fine = 0
  while fine < 16
    if fine > 0
      let bit = fine - 1
      alter vfine$&bit dc = $vhis
    end
    tran 5p 3.2n
    meas tran seg trig v(ta) val=$vhalfs rise=1 targ v(tb) val=$vhalfs rise=1
    meas tran whole trig v(in) val=$vhalfs rise=1 targ v(td) val=$vhalfs rise=1
    set run = $curplot
    setplot $keep
    let delays[code] = {$run}.seg * 1e12
    let chain[code] = {$run}.whole * 1e12
    destroy $run
    let code = code + 1
    let fine = fine + 1
  end
  alter vsel$&coarse dc = 0
  let bit = 0
  while bit < 15
    alter vfine$&bit dc = 0
    let bit = bit + 1
  end
  let coarse = coarse + 1
end

* figures
let steps = delays[1,63] - delays[0,62]
let q_delay_min_ps = delays[0]
let q_delay_max_ps = delays[63]
let q_step_max_ps = vecmax(steps)
let q_step_least_ps = vecmin(steps)
let chain_mid_ps = chain[24]
print q_delay_min_ps q_delay_max_ps q_step_max_ps q_step_least_ps chain_mid_ps
.endc
.end
