Trim search logic
=================

cal_sar sets the 5-bit trim code of the delay line at start-up by a successive approximation search, and lets
the override pin set the code in production. It runs on the bench's 10 MHz clock. The rising edge launches the
delay line, the phase detector decides 1.25 ns later, and cal_sar samples the decision on the falling edge, 50 ns
after it. Every register changes on the falling edge or on a clear.

Ports
-----

============================  =========  ==========================================================
Port                          Direction  Function
============================  =========  ==========================================================
clk                           in         10 MHz clock, its rising edge launches the delay line
rst_n                         in         asynchronous reset, active low
early                         in         decision of the detector, 1 when tap 10 came before REF
override_en                   in         production override
override_code[4:0]            in         trim code while override_en is high
trim[4:0]                     out        trim code of the delay line
pulse_en                      out        enables the tap gates
cal_en                        out        enables the phase detector
cal_done                      out        the stored code is the result of a finished search
============================  =========  ==========================================================

==================  =======  ===========================================================
Parameter           Default  Meaning
==================  =======  ===========================================================
WAIT_CYCLES         16       falling edges of clk between reset and the first decision
TIMEOUT_CYCLES      32       falling edges of clk after which a search always ends
==================  =======  ===========================================================

Search
------

After reset, trim holds the mid code 16 with cal_en high and pulse_en low. The logic then waits WAIT_CYCLES
falling edges, because the bias that starves the delay line charges its decoupling slowly after the supply ramp.
Each later falling edge samples early for the code launched on the rising edge before it. A trial bit is kept
when early is high, since the line is then short and needs a higher code, and the next lower bit is tried. The
search thus ends on the largest code whose trial read early. That is 0 when every trial reads late and 31 when
every trial reads early.

With the default wait the search ends on the 21st falling edge after reset is released:

=====================  ==================================================================
Falling edge           Outputs after the edge
=====================  ==================================================================
1 to 15                trim = 16, cal_en high, pulse_en and cal_done low
16                     trim = 16, the first trial
17 to 20               trim = the next trial, MSB first
21                     trim = the result, pulse_en and cal_done high, cal_en low
=====================  ==================================================================

The code is then held until the next reset, whatever early does.

If a search has not ended by falling edge TIMEOUT_CYCLES, which only a wait of more than 27 cycles allows, that
edge ends it. The decision sampled there is applied to the current trial bit and the bits not yet tried stay 0.
A search still in its wait therefore stores 16 or 0. The flags change as at a normal end.

Override
--------

While override_en is high, trim follows override_code and pulse_en is high, through gates and without waiting
for the clock, and cal_en is low.

Before the search has finished, override_en clears it asynchronously and holds it in its initial state,
wait counter and time-out included. When override_en falls, pulse_en falls at once and the search runs in full
from the start, so no pulse is emitted with an untrimmed code. The clear is asynchronous so that an override
pulse that covers a launch but no falling edge also restarts the search. Otherwise that launch, made with the
override code, would be judged as a trial.

After a finished search, override_en leaves the stored code alone and cal_done stays high. trim returns to the
stored code when override_en falls.

Running the logic in ngspice
----------------------------

spice/cal_sar_logic.spice runs the compiled design (build/rtl/cal_sar.vvp, from ``make rtl``) in a d_cosim
instance with ivlng. Every input passes through a sg13g2_buf_1 to an adc_bridge that switches at vdd/2. Every
output leaves through a dac_bridge with 50 ps edges into a sg13g2_buf_2, which drives the port. The deck that
uses it must give ``vdd`` as a parameter, and load the kit's standard cells unless signoff runs it. d_cosim
delays the outputs by 100 ps, in place of its default of 1 ns. Both kinds of bridge are referred to node 0.

ivlng counts the ports of the single top-level module in the .vvp file, and maps them in declaration order,
first every input and then every output, each bus MSB first. The instance therefore lists::

    [clk rst_n early override_en override_code[4] ... override_code[0]]
    [trim[4] ... trim[0] pulse_en cal_en cal_done]

The model line names the program as ``$ROOT/build/rtl/cal_sar.vvp``. In a deck bench, signoff replaces $ROOT
by the project root and links the file into the run folder. ngspice itself passes the string in lower case and
never expands $ROOT, so a deck run outside signoff (a command bench, or by hand) must start in a folder that
holds a link named ``$root`` to the project root::

    ln -s /path/to/project '$root'

A deck that writes its own copy of the model line can instead point sim_args at a link to the .vvp file in its
own folder. When vvp finds no file it prints "Unable to open input file", d_cosim warns of mismatched input and
output counts, and the outputs stay low or the run hangs. A bench must treat each of these as a failed run.

Note that any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which it reports as
"Reducing trtol to 1 for xspice 'A' devices". ``set xtrtol=7`` keeps the usual value.

Tests
-----

``python3 -m pytest tests`` compiles the design with tests/cal_sar_tb.sv in Icarus. The testbench models the
delay line and detector as early = (code < target), decided 1.35 ns after each rising edge for the code then
launched. It runs every target from 0 to 31 and checks, after every edge, the trial codes, the edge of cal_done
and the hold after the search. It also runs waits of 1 to 40 cycles, four of which end by the time-out, and
override before, during and after the search. Any unknown or floating output after reset is a failure.

The logic bench (bench ``logic``, ``python3 benches/logic.py search``) compiles the same testbench with MODEL set,
so that EARLY comes from the real-number model of the generator, with cal_sar inside it, in place of the
comparison. A second delay line model times every code from tap 0 to tap 10 with PULSE_EN low, as the detector
compares them, from the model's typical table. REF is then placed a quarter step (about 7 ps) above or below the
delay of the chosen best code, inside the detector's window, where the latch takes longer to decide. The expected
decisions allow for the detector's offset, which the bench reads from the model. Besides the checks above, the
bench requires that the search ends within one code of the best code and on the short side of the crossing, that no
drain current flows before cal_done rises unless override_en is high, and that every launch after the search emits
a pulse. It prints the sum of the failures of these cases:

=============================================================================  =====
Cases                                                                          Runs
=============================================================================  =====
search, every best code from 0 to 31, REF above and below                      64
second reset (rerun), best codes 0, 9, 22 and 31, REF above and below          8
reset held from time zero, search and override before it, best code 15         2
time-out, waits of 27, 29, 31, 32 and 40 cycles, best codes 0, 15, 16 and 31   20
override in the six scenarios, best codes 0, 1, 15, 16, 30 and 31, both sides  72
=============================================================================  =====

The PA model switches each group in one step in this bench, because only the presence of drain current is read.

The reset test (bench ``logic_reset``, ``python3 benches/logic.py reset``) runs five copies of cal_sar side by
side in tests/cal_sar_reset_tb.sv and counts the output bits that read X or Z at any edge or output change after
reset is asserted, up to 6 us:

==================  ===========================================================================================
Case                Stimulus
==================  ===========================================================================================
power_up            every input low from time zero and rst_n without an edge, checked from the first falling
                    edge of clk
no_clock            rst_n falls while clk is stopped, checked 1 ns later
override_held       override_en high with code 11 through reset and for 1 us after its release
early_unknown       early reads X through reset and the wait
second_reset        reset asserted again during the search and after it
==================  ===========================================================================================

The planted fault tests/faults/cal_sar_last_decision.patch leaves the last decision of a search unstored, so
that the LSB stays 1. Signoff applies it to a copy of the project and requires the logic bench to fail.
