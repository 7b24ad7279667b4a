* untrimmed: the generator held at the typical calibrated code by the override pin
.include generator.spi

* code that calibration picks at tt, held from reset; the clock starts once the bias has settled
* The controller that drives the override pins ramps with the board supply.
.param override_code=14 clock_start=1400n
vovr_en override_en_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd})
rovr_en override_en_src override_en 1k
vovr4 override4_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd*floor(override_code/16)})
vovr3 override3_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd*(floor(override_code/8)-2*floor(override_code/16))})
vovr2 override2_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd*(floor(override_code/4)-2*floor(override_code/8))})
vovr1 override1_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd*(floor(override_code/2)-2*floor(override_code/4))})
vovr0 override0_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd*(override_code-2*floor(override_code/2))})
rovr4 override4_src override4 1k
rovr3 override3_src override3 1k
rovr2 override2_src override2 1k
rovr1 override1_src override1 1k
rovr0 override0_src override0 1k

* emitted pulses at the project's reltol from 20 ns before the first clock edge
vprecise precise 0 pwl(0 0 {clock_start-20n} 0 {clock_start-19n} 1)

* two pulses after the clock starts; PULSE_EN, raised by the override, stands in for CAL_DONE
.tran 1p 1525n 0 1n

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let done = v(pulse_en)
wrdata pulser.txt ant done clk psup vstress vdrain junction_p junction_n pvddl pvddd pdrain
.endc
.end
