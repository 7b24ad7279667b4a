* delay_line

.subckt delay_line LAUNCH PULSE_EN T0 T1 T2 T3 T4 VSTP VSTN P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 TAP10
+ VDDL VSSL VDDD VSSD

* launch buffer
xbin1 l1 LAUNCH VDDL VSSL sg13g2_inv_1
xbin2 l2 l1 VDDL VSSL sg13g2_inv_4

* launch stage, so that tap 0 has the same slope as every later tap
xd0 l2 q0 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell

* ten stages
xd1 q0 q1 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd2 q1 q2 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd3 q2 q3 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd4 q3 q4 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd5 q4 q5 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd6 q5 q6 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd7 q6 q7 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd8 q7 q8 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd9 q8 q9 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xd10 q9 q10 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell

* tap gates: pulse k is high from the rise of tap k-1 to the rise of tap k
xg1 q1 q0 PULSE_EN P1 VDDD VSSD tap_gate
xg2 q2 q1 PULSE_EN P2 VDDD VSSD tap_gate
xg3 q3 q2 PULSE_EN P3 VDDD VSSD tap_gate
xg4 q4 q3 PULSE_EN P4 VDDD VSSD tap_gate
xg5 q5 q4 PULSE_EN P5 VDDD VSSD tap_gate
xg6 q6 q5 PULSE_EN P6 VDDD VSSD tap_gate
xg7 q7 q6 PULSE_EN P7 VDDD VSSD tap_gate
xg8 q8 q7 PULSE_EN P8 VDDD VSSD tap_gate
xg9 q9 q8 PULSE_EN P9 VDDD VSSD tap_gate
xg10 q10 q9 PULSE_EN P10 VDDD VSSD tap_gate

* dummy gates: taps 0 and 10 see the two gate inputs that every other tap sees
xg0 q0 VSSD VSSD pd0 VDDD VSSD tap_gate
xg11 VSSD q10 VSSD pd11 VDDD VSSD tap_gate

* tap 10 buffer: one more stage loads tap 10 as the stages load every tap
xd11 q10 q11 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xbo1 o1 q11 VDDL VSSL sg13g2_inv_1
xbo2 TAP10 o1 VDDL VSSL sg13g2_inv_4

* estimated wire loads, 25 um of stage pitch and the trim bus along the line
cw0 q0 VSSL 5f
cw1 q1 VSSL 5f
cw2 q2 VSSL 5f
cw3 q3 VSSL 5f
cw4 q4 VSSL 5f
cw5 q5 VSSL 5f
cw6 q6 VSSL 5f
cw7 q7 VSSL 5f
cw8 q8 VSSL 5f
cw9 q9 VSSL 5f
cw10 q10 VSSL 5f
cwt0 T0 VSSL 60f
cwt1 T1 VSSL 60f
cwt2 T2 VSSL 60f
cwt3 T3 VSSL 60f
cwt4 T4 VSSL 60f
cwen PULSE_EN VSSD 60f
.ends delay_line
