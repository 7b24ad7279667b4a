* pulser: the whole generator, from a supply ramp through calibration to two pulses on the antenna
.include generator.spi

* override pins pulled down on the die
roverride_en override_en vssd 10k
roverride4 override4 vssd 10k
roverride3 override3 vssd 10k
roverride2 override2 vssd 10k
roverride1 override1 vssd 10k
roverride0 override0 vssd 10k

* emitted pulses at the project's reltol once PULSE_EN rises
eprecise precise 0 pulse_en 0 1

* two pulses after CAL_DONE, which rises on the 21st falling clock edge after reset
.tran 1p 2525n 0 1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let done = v(cal_done)
wrdata pulser.txt ant done clk psup vstress vdrain junction_p junction_n pvddl pvddd pdrain
.endc
.end
