* line_mismatch: segment edges at the unit currents, delay line to PA array, at the code that gives 1.25 ns here at tt
.include ../spice/delay_line.spice
.include ../spice/pa_array.spice

.param code=10 iref_value=100u

* supplies with their pad resistance
vsupply supply 0 {vdd}
rline supply vddl 0.2
rdriver supply vddd 0.2

* bias, the reference current from a 1 Mohm bench source
iref supply iref {iref_value}
riref supply iref 1meg
xbias iref vbn vcas vstp vstn vddl 0 0 bias

* trim code and PULSE_EN through 1 kohm and kit buffers, as the logic drives them
vtrim4 trim_src4 0 {vdd*floor(code/16)}
vtrim3 trim_src3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim_src2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim_src1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim_src0 0 {vdd*(code-2*floor(code/2))}
vpulse_en pulse_en_src 0 {vdd}
rtrim4 trim_src4 trim_in4 1k
rtrim3 trim_src3 trim_in3 1k
rtrim2 trim_src2 trim_in2 1k
rtrim1 trim_src1 trim_in1 1k
rtrim0 trim_src0 trim_in0 1k
rpulse_en pulse_en_src pulse_en_in 1k
xtrim4 t4 trim_in4 vddd 0 sg13g2_buf_2
xtrim3 t3 trim_in3 vddd 0 sg13g2_buf_2
xtrim2 t2 trim_in2 vddd 0 sg13g2_buf_2
xtrim1 t1 trim_in1 vddd 0 sg13g2_buf_2
xtrim0 t0 trim_in0 vddd 0 sg13g2_buf_2
xpulse_en pulse_en pulse_en_in vddd 0 sg13g2_buf_2

* launch edge from a 50 ohm driver
vlaunch launch_src 0 pulse(0 {vdd} 5n 50p 50p 20n 40n)
rlaunch launch_src launch 50

* line, tap gates and the PA array with its pulse-line wires
xline launch pulse_en t0 t1 t2 t3 t4 vstp vstn p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 tap10 vddl 0 vddd 0 delay_line
xarray p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 vbn vcas outp1 outn1 outp2 outn2 outp3 outn3 0 pa_array
cwire1 p1 0 50f
cwire2 p2 0 50f
cwire3 p3 0 50f
cwire4 p4 0 50f
cwire5 p5 0 50f
cwire6 p6 0 50f
cwire7 p7 0 50f
cwire8 p8 0 50f
cwire9 p9 0 50f
cwire10 p10 0 50f
xtap_load tap_load tap10 vddl 0 sg13g2_buf_1

* each drain on the supply through the balun's resistance and its own current probe
rdrain_p1 supply drain_p1 20
rdrain_n1 supply drain_n1 20
rdrain_p2 supply drain_p2 20
rdrain_n2 supply drain_n2 20
rdrain_p3 supply drain_p3 20
rdrain_n3 supply drain_n3 20
vprobe_p1 drain_p1 outp1 0
vprobe_n1 drain_n1 outn1 0
vprobe_p2 drain_p2 outp2 0
vprobe_n2 drain_n2 outn2 0
vprobe_p3 drain_p3 outp3 0
vprobe_n3 drain_n3 outn3 0

.save v(xline.q0) v(xline.q1) v(xline.q2) v(xline.q3) v(xline.q4) v(xline.q5) v(xline.q6) v(xline.q7) v(xline.q8)
.save v(xline.q9) v(xline.q10) v(launch)
.save i(vprobe_p1) i(vprobe_n1) i(vprobe_p2) i(vprobe_n2) i(vprobe_p3) i(vprobe_n3)
.tran 1p 9n 0 100p

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
let tap0 = v(xline.q0)
let tap1 = v(xline.q1)
let tap2 = v(xline.q2)
let tap3 = v(xline.q3)
let tap4 = v(xline.q4)
let tap5 = v(xline.q5)
let tap6 = v(xline.q6)
let tap7 = v(xline.q7)
let tap8 = v(xline.q8)
let tap9 = v(xline.q9)
let tap10 = v(xline.q10)
let outp1 = i(vprobe_p1)
let outn1 = i(vprobe_n1)
let outp2 = i(vprobe_p2)
let outn2 = i(vprobe_n2)
let outp3 = i(vprobe_p3)
let outn3 = i(vprobe_n3)
wrdata line.txt tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 outp1 outn1 outp2 outn2 outp3 outn3
.endc
.end
