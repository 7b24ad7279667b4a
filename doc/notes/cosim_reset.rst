Reset missed at time zero in d_cosim
====================================

In the first ngspice run of cal_sar_logic, CAL_EN stayed low until the first falling edge of CLK, although
RST_N was low from time zero and CAL_EN should have been high in reset.

Cause
-----

ivlng sets every input of the design to 0 when the simulation starts, before the processes of the design wait
for their edges. The done flop took its clear straight from rst_n, so it never saw the falling edge and stayed
unknown until a falling edge of clk found rst_n low. ngspice did not show the unknown value, because ivlng
passes only changes and an output that is unknown from the start never changes. PULSE_EN and CAL_DONE read low
for the same reason. The flops cleared through search_clear_n were cleared at once, because that net is driven
by logic and changes after the processes have started.

Fix
---

done now takes its clear from search_clear_n like every other flop. This is safe because hold, the other term
of that clear, is only asserted while done is low. In the next ngspice run of cal_sar_logic at tt, CAL_EN read
1.2 V at 10 ns and the search ran as before. If you change the design, keep every flop off a clear taken from
the rst_n port alone.

A plain Icarus testbench that holds rst_n low from time zero with no edge still leaves the flops unknown until
the first falling edge of clk, because an edge-triggered clear needs an edge. tests/test_cal_sar.py runs that
case and checks the outputs from that edge on.
