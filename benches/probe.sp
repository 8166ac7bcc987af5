probe deck

vin   src  0    pulse(0 {vdd} 100p 60p 60p 565p 1.25n)
rsrc  src  in   200
vdd   vdd  0    {vdd}
xbuf  in   clk  vdd 0 clkbuf
cl clk 0 20f
.control
tran 1p 3n
meas tran delay_ps trig v(in) val=0.6 rise=2 targ v(clk) val=0.6 rise=2
let dps = delay_ps * 1e12
print dps
.endc
.end
