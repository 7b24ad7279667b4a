Physical design of cal_sar
==========================

cal_sar goes through the stock OpenROAD flow of the kit (OpenROAD-flow-scripts under ``$FLOW_HOME``), from
rtl/cal_sar.sv to a routed GDS, by ``make flow`` or by the bench ``flow``. The script flow/run.py runs the flow
in build/flow (or in the bench's run folder), then times the routed block in its own OpenROAD session, runs the
kit's KLayout DRC on the GDS, and prints the figures. It exits non-zero when any step fails or a figure is
missing from its report.

Floorplan
---------

=====================  ==============================================================================
Item                   Choice
=====================  ==============================================================================
Front end              read_slang in Yosys
Die and core           95 by 95 um, core of 60 by 60 um inside the stock ring on TopMetal1 and TopMetal2
Cells                  120 after routing, 18 of them flops, 53% of the core
Pins                   top and bottom edges only, Metal2
Clock tree             CTS_CLUSTER_SIZE 8, within Liberty's fanout limit, and CTS_BUF_DISTANCE 100 um
Tracks                 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
Fill                   sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells break rule M1.b
Corners                slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired, hold margin 0.1 ns
Seed                   OR_SEED 7
=====================  ==============================================================================

Constraints
-----------

flow/cal_sar.sdc times every register on the falling edge of LAUNCH (port clk, 100 ns) and applies derates of
5%, early and late, on cells and nets.

==========================  ================================================================================
Port                        Constraint
==========================  ================================================================================
clk                         clock launch, 100 ns, 0.2 ns setup and 0.05 ns hold uncertainty
early                       1.0 to 2.0 ns after the rising edge, since the detector decides at about 1.35 ns
trim, pulse_en              valid 10 ns before the next rising edge, 0.4 pF (the trim[4] bank of 14 cells)
cal_en, cal_done            valid 10 ns before the next rising edge, 20 fF
rst_n, override_en          asynchronous, 10 ns to a flop's clear and 15 ns through to an output
override_code               asynchronous, 15 ns through to an output
==========================  ================================================================================

The release of a clear is not timed against the clock, because only count[0] can change on the first falling
edge after it. A release inside the recovery window therefore moves the end of the wait by one cycle at most.
check_setup lists the five override pins, override_en and rst_n as inputs with no input delay, which is
expected for these ports.

done feeds the clear of every flop through search_clear_n, its own clear included. OpenSTA leaves the arcs from a
flop's clear to its output disabled by default, so this loop needs no exception, and the path from done to the
clears is timed as recovery and removal.

Timing and checks
-----------------

The timing session reads 6_final.odb, extracts it with the flow's OpenRCX rules and scales the parasitics by 1.11
at the slow corner and 0.89 at the fast one. worst_slack_ns is the least of setup, recovery, hold and removal
slack at both corners. violations is the sum of the router's markers, the nets that break the antenna rule,
Liberty's slew, capacitance and fanout violations at both corners, and the markers of the kit's DRC (main and
extra rules). The DRC leaves out the density rules, because the density of the block is set by the chip's fill.

In the run of commit 5f13635 (``make flow`` in a clean clone with an empty home folder) the block met every
check:

=======================  ===========  =============================================================
Figure                   Value        Path or source
=======================  ===========  =============================================================
setup slack, slow        3.216 ns     through path from override_en to pulse_en
setup slack, fast        4.132 ns     through path to trim[1]
hold slack, slow         0.383 ns     count[0] to its D input
hold slack, fast         0.131 ns     count[0] to its D input
router markers           0
antenna nets             0
electrical violations    0            slew, capacitance and fanout
kit DRC markers          0            main and extra rules, no density
=======================  ===========  =============================================================

The whole bench took 1 minute 44 seconds on one core and about 2 minutes on two, most of it in the kit's DRC.

Failures
--------

**Through paths bounded with the output budget.** The first constraints bounded every path from the asynchronous
pins at 5 ns. OpenSTA subtracts an output's external delay from a max-delay bound, so the paths from override_en
and override_code to the outputs were required within -5 ns and read -5.83 ns of slack at the slow corner. The
bound to the clears is now 10 ns, and the bound to the outputs is 15 ns, which leaves 5 ns inside the block.

**Router held by a pin under the ring.** With pins on all four edges, the clk pin on Metal3 at the left edge sat
beside the ring's via stack down to a Metal1 rail. The router needed 18 iterations and 89 seconds to clear one
Metal3 spacing marker. The pins are now on the top and bottom edges, where the ring has no stacks below
TopMetal2, and routing takes 9 seconds.
