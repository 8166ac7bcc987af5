* =============================================================================
* channel.sp                   Lossy 40 ohm read channel
* =============================================================================

* -----------------------------------------------------------------------------
* Ladder section, 10 ps of 40 ohm line
* -----------------------------------------------------------------------------

.subckt channel_section a b

* series path
rdc   a   s1   25m
lx    s1  s2   400p

* skin effect
* Each R||L pair turns resistive above its corner (R/2piL), so the chain follows
* R(f) ~ sqrt(f) within 6% from 10 MHz to 10 GHz. Corners 10M, 50M, 250M, 1.25G, 6.25G.
rk1   s2  s3   0.247
lk1   s2  s3   3.92n
rk2   s3  s4   0.156
lk2   s3  s4   495p
rk3   s4  s5   0.665
lk3   s4  s5   423p
rk4   s5  s6   0.928
lk4   s5  s6   118p
rk5   s6  b    4.12
lk5   s6  b    105p

* shunt path
cx    b   0    250f

* dielectric loss
* Two R-C branches with corners at 600 MHz and 6 GHz make G(f) rise about
* linearly with f from 200 MHz to 10 GHz.
rg1   b   g1   2.58k
cg1   g1  0    103f
rg2   b   g2   251
cg2   g2  0    106f

.ends channel_section

* -----------------------------------------------------------------------------
* Channel, 20 ladder sections and a lossless delay
* -----------------------------------------------------------------------------

.subckt channel in out

* lossy ladder, 200 ps
x1    in   m1   channel_section
x2    m1   m2   channel_section
x3    m2   m3   channel_section
x4    m3   m4   channel_section
x5    m4   m5   channel_section
x6    m5   m6   channel_section
x7    m6   m7   channel_section
x8    m7   m8   channel_section
x9    m8   m9   channel_section
x10   m9   m10  channel_section
x11   m10  m11  channel_section
x12   m11  m12  channel_section
x13   m12  m13  channel_section
x14   m13  m14  channel_section
x15   m14  m15  channel_section
x16   m15  m16  channel_section
x17   m16  m17  channel_section
x18   m17  m18  channel_section
x19   m18  m19  channel_section
x20   m19  m20  channel_section

* lossless delay
* The rest of the delay sits in a T line, because LTRA stalls and TXL and CPL
* give no valid .ac. rel=10 sets fewer breakpoints, so the transient does not crawl.
tdly  m20  0  out  0  z0=40  td=120p  rel=10

.ends channel
