First run of the receiver logic
===============================

The first Icarus run of ``rx_top`` against a simple behavioural lane (the
testbench that became ``tb/rx_top_smoke.sv``, not the project's model) showed
three faults, and a fourth was found by reading the logic against the changed
``rx_deser2``.

The stage 1 lock sweep placed every PD1 crossing one coarse cell late, and the
loop then settled two UI away from the chosen crossing (code 274 instead of
118). The loop limited its wanted position to one step beyond the coarse cell
in use on every cycle, so a position loaded by training was pulled back into
the old cell and each sweep step measured the previous code. The limit now
applies only to a move made by a vote.

Every trim ended at +31. The bisection compared ``high - low`` in the 6-bit
signed width of the codes, and 31 - (-32) wrapped to -1, so no trial after the
end checks moved a bound. The difference is now taken in 7 bits. With the fix
the run trims every slicer to within one step of its offset and flags the one
slicer placed beyond reach.

Strobe centring found no passing code (status 11), with about 128 errors in
every 256 bits. A read-gate pattern word still on its way when centring began
seeded the PRBS checkers. Centring and the Vref search now wait for a gap
before they clear and seed the checkers.

The gate's open flag now falls before the wclk edge of a burst's last group.
The vote window had been cleared asynchronously by that flag, so an isolated
burst would have produced no vote. The window now ends on that edge, as the
group count of ``rx_deser2`` does. With ``rst_n`` held low from time zero and
wclk stopped, the new ``rx_deser2`` left ``word_valid`` unknown in Icarus, so
``rx_top`` passes the strobe-domain reset through ``always_comb``.

After the fixes the run trains at a falling and a rising lock point in 6,489
and 6,386 word cycles, finds the slip and the Vref code of the lane, counts 7
of 7 injected errors, and holds clk_e within 20 ps of the lane's eye centre
through 200 ps of drift. These figures come from the behavioural lane in the
testbench only.
