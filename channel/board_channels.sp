* =============================================================================
* board_channels.sp            Other channels of the channel's own form
* =============================================================================

* Both use channel_section of channel.sp, which every deck includes first.

* -----------------------------------------------------------------------------
* Longer channel, 28 ladder sections and the same lossless delay
* -----------------------------------------------------------------------------

.subckt channel_long in out

* lossy ladder, 280 ps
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
x21   m20  m21  channel_section
x22   m21  m22  channel_section
x23   m22  m23  channel_section
x24   m23  m24  channel_section
x25   m24  m25  channel_section
x26   m25  m26  channel_section
x27   m26  m27  channel_section
x28   m27  m28  channel_section

* lossless delay
tdly  m28  0  out  0  z0=40  td=120p  rel=10

.ends channel_long

* -----------------------------------------------------------------------------
* Sign-off channel and a 50 ohm package line of 30 ps at the pad
* -----------------------------------------------------------------------------

.subckt channel_pad_line in out

xline  in    mid   channel
tpkg   mid   0     out   0  z0=50  td=30p  rel=10

.ends channel_pad_line
