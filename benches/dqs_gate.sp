dqs_gate edge count over isolated and seamless reads

* =============================================================================
* Stimulus
* =============================================================================

* Pad-level strobe legs (40 ohm and 200 fF each, 150 ps edges). The reads start
* at 5 ns (isolated), 27 ns (seamless pair) and 57 ns (isolated), each with a
* 2 tCK preamble and a 1.5 tCK postamble.
vdqs_t  src_t  0  pwl(
+   0.000n 0.00    4.925n 0.00    5.075n 0.36    5.550n 0.36
+   5.700n 0.00    6.175n 0.00    6.325n 0.36    6.800n 0.36
+   6.950n 0.00    7.425n 0.00    7.575n 0.36    8.050n 0.36
+   8.200n 0.00    8.675n 0.00    8.825n 0.36    9.300n 0.36
+   9.450n 0.00    9.925n 0.00   10.075n 0.36   10.550n 0.36
+  10.700n 0.00   11.175n 0.00   11.325n 0.36   11.800n 0.36
+  11.950n 0.00   12.425n 0.00   12.575n 0.36   13.050n 0.36
+  13.200n 0.00   13.675n 0.00   13.825n 0.36   14.300n 0.36
+  14.450n 0.00   14.925n 0.00   15.075n 0.36   15.550n 0.36
+  15.700n 0.00   16.175n 0.00   16.325n 0.36   16.800n 0.36
+  16.950n 0.00   17.425n 0.00   17.575n 0.36   18.050n 0.36
+  18.200n 0.00   26.925n 0.00   27.075n 0.36   27.550n 0.36
+  27.700n 0.00   28.175n 0.00   28.325n 0.36   28.800n 0.36
+  28.950n 0.00   29.425n 0.00   29.575n 0.36   30.050n 0.36
+  30.200n 0.00   30.675n 0.00   30.825n 0.36   31.300n 0.36
+  31.450n 0.00   31.925n 0.00   32.075n 0.36   32.550n 0.36
+  32.700n 0.00   33.175n 0.00   33.325n 0.36   33.800n 0.36
+  33.950n 0.00   34.425n 0.00   34.575n 0.36   35.050n 0.36
+  35.200n 0.00   35.675n 0.00   35.825n 0.36   36.300n 0.36
+  36.450n 0.00   36.925n 0.00   37.075n 0.36   37.550n 0.36
+  37.700n 0.00   38.175n 0.00   38.325n 0.36   38.800n 0.36
+  38.950n 0.00   39.425n 0.00   39.575n 0.36   40.050n 0.36
+  40.200n 0.00   40.675n 0.00   40.825n 0.36   41.300n 0.36
+  41.450n 0.00   41.925n 0.00   42.075n 0.36   42.550n 0.36
+  42.700n 0.00   43.175n 0.00   43.325n 0.36   43.800n 0.36
+  43.950n 0.00   44.425n 0.00   44.575n 0.36   45.050n 0.36
+  45.200n 0.00   45.675n 0.00   45.825n 0.36   46.300n 0.36
+  46.450n 0.00   46.925n 0.00   47.075n 0.36   47.550n 0.36
+  47.700n 0.00   48.175n 0.00   48.325n 0.36   48.800n 0.36
+  48.950n 0.00   49.425n 0.00   49.575n 0.36   50.050n 0.36
+  50.200n 0.00   56.925n 0.00   57.075n 0.36   57.550n 0.36
+  57.700n 0.00   58.175n 0.00   58.325n 0.36   58.800n 0.36
+  58.950n 0.00   59.425n 0.00   59.575n 0.36   60.050n 0.36
+  60.200n 0.00   60.675n 0.00   60.825n 0.36   61.300n 0.36
+  61.450n 0.00   61.925n 0.00   62.075n 0.36   62.550n 0.36
+  62.700n 0.00   63.175n 0.00   63.325n 0.36   63.800n 0.36
+  63.950n 0.00   64.425n 0.00   64.575n 0.36   65.050n 0.36
+  65.200n 0.00   65.675n 0.00   65.825n 0.36   66.300n 0.36
+  66.450n 0.00   66.925n 0.00   67.075n 0.36   67.550n 0.36
+  67.700n 0.00   68.175n 0.00   68.325n 0.36   68.800n 0.36
+  68.950n 0.00   69.425n 0.00   69.575n 0.36   70.050n 0.36
+  70.200n 0.00 )
vdqs_c  src_c  0  pwl(
+   0.000n 0.00    3.750n 0.00    3.900n 0.36    4.925n 0.36
+   5.075n 0.00    5.550n 0.00    5.700n 0.36    6.175n 0.36
+   6.325n 0.00    6.800n 0.00    6.950n 0.36    7.425n 0.36
+   7.575n 0.00    8.050n 0.00    8.200n 0.36    8.675n 0.36
+   8.825n 0.00    9.300n 0.00    9.450n 0.36    9.925n 0.36
+  10.075n 0.00   10.550n 0.00   10.700n 0.36   11.175n 0.36
+  11.325n 0.00   11.800n 0.00   11.950n 0.36   12.425n 0.36
+  12.575n 0.00   13.050n 0.00   13.200n 0.36   13.675n 0.36
+  13.825n 0.00   14.300n 0.00   14.450n 0.36   14.925n 0.36
+  15.075n 0.00   15.550n 0.00   15.700n 0.36   16.175n 0.36
+  16.325n 0.00   16.800n 0.00   16.950n 0.36   17.425n 0.36
+  17.575n 0.00   18.050n 0.00   18.200n 0.36   19.300n 0.36
+  19.450n 0.00   25.750n 0.00   25.900n 0.36   26.925n 0.36
+  27.075n 0.00   27.550n 0.00   27.700n 0.36   28.175n 0.36
+  28.325n 0.00   28.800n 0.00   28.950n 0.36   29.425n 0.36
+  29.575n 0.00   30.050n 0.00   30.200n 0.36   30.675n 0.36
+  30.825n 0.00   31.300n 0.00   31.450n 0.36   31.925n 0.36
+  32.075n 0.00   32.550n 0.00   32.700n 0.36   33.175n 0.36
+  33.325n 0.00   33.800n 0.00   33.950n 0.36   34.425n 0.36
+  34.575n 0.00   35.050n 0.00   35.200n 0.36   35.675n 0.36
+  35.825n 0.00   36.300n 0.00   36.450n 0.36   36.925n 0.36
+  37.075n 0.00   37.550n 0.00   37.700n 0.36   38.175n 0.36
+  38.325n 0.00   38.800n 0.00   38.950n 0.36   39.425n 0.36
+  39.575n 0.00   40.050n 0.00   40.200n 0.36   40.675n 0.36
+  40.825n 0.00   41.300n 0.00   41.450n 0.36   41.925n 0.36
+  42.075n 0.00   42.550n 0.00   42.700n 0.36   43.175n 0.36
+  43.325n 0.00   43.800n 0.00   43.950n 0.36   44.425n 0.36
+  44.575n 0.00   45.050n 0.00   45.200n 0.36   45.675n 0.36
+  45.825n 0.00   46.300n 0.00   46.450n 0.36   46.925n 0.36
+  47.075n 0.00   47.550n 0.00   47.700n 0.36   48.175n 0.36
+  48.325n 0.00   48.800n 0.00   48.950n 0.36   49.425n 0.36
+  49.575n 0.00   50.050n 0.00   50.200n 0.36   51.300n 0.36
+  51.450n 0.00   55.750n 0.00   55.900n 0.36   56.925n 0.36
+  57.075n 0.00   57.550n 0.00   57.700n 0.36   58.175n 0.36
+  58.325n 0.00   58.800n 0.00   58.950n 0.36   59.425n 0.36
+  59.575n 0.00   60.050n 0.00   60.200n 0.36   60.675n 0.36
+  60.825n 0.00   61.300n 0.00   61.450n 0.36   61.925n 0.36
+  62.075n 0.00   62.550n 0.00   62.700n 0.36   63.175n 0.36
+  63.325n 0.00   63.800n 0.00   63.950n 0.36   64.425n 0.36
+  64.575n 0.00   65.050n 0.00   65.200n 0.36   65.675n 0.36
+  65.825n 0.00   66.300n 0.00   66.450n 0.36   66.925n 0.36
+  67.075n 0.00   67.550n 0.00   67.700n 0.36   68.175n 0.36
+  68.325n 0.00   68.800n 0.00   68.950n 0.36   69.425n 0.36
+  69.575n 0.00   70.050n 0.00   70.200n 0.36   71.300n 0.36
+  71.450n 0.00 )
rdqs_t  src_t  dqs_t  40
rdqs_c  src_c  dqs_c  40
cdqs_t  dqs_t  0      200f
cdqs_c  dqs_c  0      200f

* arm from the logic, raised in each idle gap and dropped after the gate opens
* (held through the first decision of the seamless pair). The last read is
* armed 1 ns before its first preamble edge, the late end of the arm window.
varm    arm_src  0  pwl(0 0  2n 0  2.1n {vdd}  10n {vdd}  10.1n 0
+                      24n 0  24.1n {vdd}  42n {vdd}  42.1n 0
+                      55.9n 0  56n {vdd}  62n {vdd}  62.1n 0)
rarm    arm_src  arm  1k
carm    arm      0    5f

* len = 10
vhigh   tie_high 0  {vdd}
vlow    tie_low  0  0

vdd     vdd      0  {vdd}
vgate   vdd_gate 0  {vdd}

* =============================================================================
* Receiver, gate and delay-line input
* =============================================================================

xrx     dqs_t dqs_c dqs vdd 0  dqs_rx
xgate   dqs arm tie_high tie_low tie_high tie_low gated open vdd_gate 0  dqs_gate
* two NAND inputs and 10 fF of wire stand in for the delay-line entry
xload1  line1 gated gated vdd 0  sg13g2_nand2_2
xload2  line2 gated gated vdd 0  sg13g2_nand2_2
cline   gated 0  10f

* The gate has no reset, so the run starts with it closed, as every burst
* leaves it.
.ic v(open)=0

* =============================================================================
* Measurements
* =============================================================================

.control
tran 20p 75n
let threshold = 0.5 * v(vdd)[0]

* count rising edges of gated in each read
let high = v(gated) gt threshold
let count = length(high)
let step = high[1,count-1] - high[0,count-2]
let rises = step gt 0.5
let t_step = time[1,count-1]
let edges_read1 = mean(rises * (t_step lt 22n)) * (count - 1)
let edges_seamless = mean(rises * (t_step gt 22n) * (t_step lt 52n)) * (count - 1)
let edges_read3 = mean(rises * (t_step gt 52n)) * (count - 1)

* width of every gated pulse
let total = edges_read1 + edges_seamless + edges_read3
let shortest = 1
let short_pulses = 0
let k = 1
while k le total
  meas tran width trig v(gated) val=$&threshold rise=$&k targ v(gated) val=$&threshold fall=$&k
  if width lt shortest
    let shortest = width
  end
  if width lt 400p
    let short_pulses = short_pulses + 1
  end
  let k = k + 1
end
let min_pulse_ps = shortest * 1e12

* open against arm and the last gated pulse of the first read
meas tran open_delay trig v(arm) val=$&threshold rise=1 targ v(open) val=$&threshold rise=1
meas tran close_delay trig v(gated) val=$&threshold fall=11 targ v(open) val=$&threshold fall=1
let open_delay_ps = open_delay * 1e12
let close_delay_ps = close_delay * 1e12

* gate current over the whole run
meas tran current avg i(vgate) from=0 to=75n
let supply_ua = -current * 1e6

print edges_read1 edges_seamless edges_read3 min_pulse_ps short_pulses supply_ua
print open_delay_ps close_delay_ps
.endc
.end
