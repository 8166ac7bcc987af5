dcdl delay over all 512 codes

* =============================================================================
* dcdl.sp                      Delay of every dcdl code
* =============================================================================

vdd    vdd  0  {vdd}

* -----------------------------------------------------------------------------
* Strobe through the gate's AND driver
* -----------------------------------------------------------------------------

* 800 MHz strobe with 50 ps edges into an AND gate sized as sg13g2_and2_1
vstb   stb  0  pulse(0 {vdd} 200p 50p 50p 575p 1.25n)
xmpa   nand stb  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmpb   nand vdd  vdd  vdd  sg13_lv_pmos  w=0.84u  l=0.13u
xmna   nand stb  nmid 0    sg13_lv_nmos  w=0.64u  l=0.13u
xmnb   nmid vdd  0    0    sg13_lv_nmos  w=0.64u  l=0.13u
xmpo   in   nand vdd  vdd  sg13_lv_pmos  w=1.12u  l=0.13u
xmno   in   nand 0    0    sg13_lv_nmos  w=0.74u  l=0.13u
cwin   in   0    3f

* -----------------------------------------------------------------------------
* Line under test
* -----------------------------------------------------------------------------

xdut   in   edge
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd 0 dcdl

* Select bits are static levels at 0 or vdd, set by the loop while the line is
* idle before each run.
vsel31  sel31  0  0
vsel30  sel30  0  0
vsel29  sel29  0  0
vsel28  sel28  0  0
vsel27  sel27  0  0
vsel26  sel26  0  0
vsel25  sel25  0  0
vsel24  sel24  0  0
vsel23  sel23  0  0
vsel22  sel22  0  0
vsel21  sel21  0  0
vsel20  sel20  0  0
vsel19  sel19  0  0
vsel18  sel18  0  0
vsel17  sel17  0  0
vsel16  sel16  0  0
vsel15  sel15  0  0
vsel14  sel14  0  0
vsel13  sel13  0  0
vsel12  sel12  0  0
vsel11  sel11  0  0
vsel10  sel10  0  0
vsel9   sel9   0  0
vsel8   sel8   0  0
vsel7   sel7   0  0
vsel6   sel6   0  0
vsel5   sel5   0  0
vsel4   sel4   0  0
vsel3   sel3   0  0
vsel2   sel2   0  0
vsel1   sel1   0  0
vsel0   sel0   0  0

* Fine bits are PWL sources with 40 ps edges at logic levels. The loop moves
* their edges to half a period after each measured output edge, so the code
* steps 0 to 15 during one run while the strobe keeps running.
vfine14  fine14  0  pwl(0 0 1n 0)
vfine13  fine13  0  pwl(0 0 1n 0)
vfine12  fine12  0  pwl(0 0 1n 0)
vfine11  fine11  0  pwl(0 0 1n 0)
vfine10  fine10  0  pwl(0 0 1n 0)
vfine9   fine9   0  pwl(0 0 1n 0)
vfine8   fine8   0  pwl(0 0 1n 0)
vfine7   fine7   0  pwl(0 0 1n 0)
vfine6   fine6   0  pwl(0 0 1n 0)
vfine5   fine5   0  pwl(0 0 1n 0)
vfine4   fine4   0  pwl(0 0 1n 0)
vfine3   fine3   0  pwl(0 0 1n 0)
vfine2   fine2   0  pwl(0 0 1n 0)
vfine1   fine1   0  pwl(0 0 1n 0)
vfine0   fine0   0  pwl(0 0 1n 0)

* -----------------------------------------------------------------------------
* Loads on dqs_edge
* -----------------------------------------------------------------------------

xbuf   edge clk  vdd 0 clkbuf
cclk   clk  0    20f

xq     edge qout 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 dcdl_q
cqout  qout 0    12f

* sense-amp flip-flop clock input, about 5 fF
xmps   saf  edge vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
xmns   saf  edge 0    0    sg13_lv_nmos  w=1u    l=0.13u

* estimated wire load
cwe    edge 0    5f

.control
set num_threads=1
op
let vhi = v(vdd)
let vhalf = vhi / 2
set vhis = "$&vhi"
set vhalfs = "$&vhalf"

* -----------------------------------------------------------------------------
* One run per coarse code
* -----------------------------------------------------------------------------

* Results live in their own plot and each transient is dropped after its
* measures. Rising edge 1 is a lead-in, fine code k is timed on edge k + 2.
setplot new
set keep = $curplot
let delays = vector(512)
let period = 1.25e-9
let first = 0.27e-9
let guess = 0.25e-9

foreach coarse 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vsel$coarse dc = $vhis

  * fine steps half a period after output edges 1 to 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let start = first + guess + ($bit + 1.5) * period
    let stop = start + 40e-12
    alter @vfine$bit[pwl] = [ 0 0 $&start 0 $&stop $vhis ]
  end

  let tstop = first + guess + 16.4 * period
  tran 5p $&tstop
  set run = $curplot
  foreach rise 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    meas tran delay$rise trig v(in) val=$vhalfs rise=$rise targ v(edge) val=$vhalfs rise=$rise
  end

  setplot $keep
  foreach rise 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let index = 16 * $coarse + $rise - 2
    let delays[index] = {$run}.delay$rise * 1e12
  end
  destroy $run

  * next code's lowest delay, from this one's highest and its fine step
  let last = 16 * $coarse + 15
  let guess = (delays[last] + (delays[last] - delays[last - 15]) / 15) * 1e-12
  alter vsel$coarse dc = 0
end

* -----------------------------------------------------------------------------
* Table and figures
* -----------------------------------------------------------------------------

echo "code delay_ps" > dcdl_delays.txt
let code = 0
while code < 512
  let value = delays[code]
  echo "$&code $&value" >> dcdl_delays.txt
  let code = code + 1
end

let steps = delays[1,511] - delays[0,510]
let max_step_ps = vecmax(steps)
let least_step_ps = vecmin(steps)
let delay_min_ps = delays[0]
let delay_max_ps = delays[511]
let range_ps = delay_max_ps - delay_min_ps
print max_step_ps least_step_ps range_ps delay_min_ps delay_max_ps
.endc
.end
