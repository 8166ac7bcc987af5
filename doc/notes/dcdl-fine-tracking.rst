Delay line fine range against the coarse step
=============================================

The fine loads were first placed on the return node of cell 0 alone, each a
switched MOS capacitor. In the corner sweeps of a short line (codes 0 to 2 at
tt, ss and ff) the fine range fell about 7% further behind the coarse step at
ss than at tt and ff, whichever switch was used (NMOS, transmission gate) and
whichever capacitor (inversion or accumulation). That spread is larger than the
one-step margin left at a coarse boundary, so the line could not be monotonic
at ff and within the step limit at ss at the same time.

The cause is that the loaded node rises on a rising output edge, while every
coarse step contains one rising and one falling gate. The fix places the even
loads on the return node (rising) and the odd loads on the first tail inverter
output (falling), with transmission-gate switches and accumulation-mode PMOS
capacitors. The ratio of fine range to coarse step then moved by less than 2%
over tt, ss and ff in the same short-line run.

In the whole line with the lane's loads, the dcdl bench measured the fine
range at 97% of the mean coarse step at tt, 96% at ff and 93% at ss
(resized cell, schematic), so the spread over the corners is about 3%, not
the 2% of the short-line run. The boundary-step note gives the sizing that allows
for it.
