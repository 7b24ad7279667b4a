Charge bench of the PA array

* Supplies and IREF ramped from 0 V in 100 ns, as in the ratio bench
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vddl 0.5
rground_l vssl 0 0.1
rground_p vssp 0 0.05
iref supply iref_pin pwl(0 0 100n 100u)
rsource supply iref_pin 1meg
csource supply iref_pin 2p

xbias iref_pin vbn vcas vstp vstn vddl vssl vssp bias
xarray p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 vbn vcas outp1 outn1 outp2 outn2 outp3 outn3 vssp pa_array

* Drains held at the supply
vdrain_p1 outp1 0 {vdd}
vdrain_n1 outn1 0 {vdd}
vdrain_p2 outp2 0 {vdd}
vdrain_n2 outn2 0 {vdd}
vdrain_p3 outp3 0 {vdd}
vdrain_n3 outn3 0 {vdd}

* One 0.5 ns pulse on every line in turn, 200 ns apart so that VBN and VCAS recover from each step. The first
* pulse waits 2 us, because at ss_hot a pulse at 1.5 us still read 2.3% more charge per unit than one at 1.9 us.
.param first=2u spacing=200n high=0.5n edge=50p
vgate1 drive1 0 pulse(0 {vdd} {first} {edge} {edge} {high} 1)
vgate2 drive2 0 pulse(0 {vdd} {first+spacing} {edge} {edge} {high} 1)
vgate3 drive3 0 pulse(0 {vdd} {first+2*spacing} {edge} {edge} {high} 1)
vgate4 drive4 0 pulse(0 {vdd} {first+3*spacing} {edge} {edge} {high} 1)
vgate5 drive5 0 pulse(0 {vdd} {first+4*spacing} {edge} {edge} {high} 1)
vgate6 drive6 0 pulse(0 {vdd} {first+5*spacing} {edge} {edge} {high} 1)
vgate7 drive7 0 pulse(0 {vdd} {first+6*spacing} {edge} {edge} {high} 1)
vgate8 drive8 0 pulse(0 {vdd} {first+7*spacing} {edge} {edge} {high} 1)
vgate9 drive9 0 pulse(0 {vdd} {first+8*spacing} {edge} {edge} {high} 1)
vgate10 drive10 0 pulse(0 {vdd} {first+9*spacing} {edge} {edge} {high} 1)
rgate1 drive1 p1 50
rgate2 drive2 p2 50
rgate3 drive3 p3 50
rgate4 drive4 p4 50
rgate5 drive5 p5 50
rgate6 drive6 p6 50
rgate7 drive7 p7 50
rgate8 drive8 p8 50
rgate9 drive9 p9 50
rgate10 drive10 p10 50

.tran 5p 4u 1.75u 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata array.txt v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) i(vdrain_p1) i(vdrain_n1) i(vdrain_p2) i(vdrain_n2) i(vdrain_p3) i(vdrain_n3)
.endc
.end
