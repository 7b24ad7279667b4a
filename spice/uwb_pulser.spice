* uwb_pulser

.subckt uwb_pulser LAUNCH REF IREF T0 T1 T2 T3 T4 PULSE_EN CAL_EN EARLY OUTP OUTN VDDL_PAD VSSL VDDD_PAD VSSD VSSP

* bias
xbias IREF VBN VCAS VSTP VSTN VDDL VSSL VSSP bias

* delay line and tap gates
xline LAUNCH PULSE_EN T0 T1 T2 T3 T4 VSTP VSTN P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 TAP10 VDDL VSSL VDDD VSSD delay_line

* reference path, a copy of the launch buffer, launch stage and tap 10 buffer
xrin1 r1 REF VDDL VSSL sg13g2_inv_1
xrin2 r2 r1 VDDL VSSL sg13g2_inv_4
xrd0 r2 rq0 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xrga rq0 VSSD VSSD rpa VDDD VSSD tap_gate
xrgb VSSD rq0 VSSD rpb VDDD VSSD tap_gate
xrd11 rq0 rq11 T0 T1 T2 T3 T4 VSTP VSTN VDDL VSSL delay_cell
xrout1 ro1 rq11 VDDL VSSL sg13g2_inv_1
xrout2 REFD ro1 VDDL VSSL sg13g2_inv_4
cwrq0 rq0 VSSL 5f

* phase detector
xpd TAP10 REFD CAL_EN EARLY VDDL VSSL phase_detector

* power amplifier, its three drain pairs joined here
xpa P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 VBN VCAS OUTP OUTN OUTP OUTN OUTP OUTN VSSP pa_array

* estimated wire loads: pulse lines from the tap gates to the edge of the array, whose own wiring the array's
* extraction holds
cwp1 P1 VSSD 50f
cwp2 P2 VSSD 50f
cwp3 P3 VSSD 50f
cwp4 P4 VSSD 50f
cwp5 P5 VSSD 50f
cwp6 P6 VSSD 50f
cwp7 P7 VSSD 50f
cwp8 P8 VSSD 50f
cwp9 P9 VSSD 50f
cwp10 P10 VSSD 50f
cwtap TAP10 VSSL 20f
cwref REFD VSSL 20f
cwcal CAL_EN VSSL 40f
cwearly EARLY VSSL 40f

* supply feeds and decoupling
* Each rail is fed from its pad through an rppd that damps the bank against the 1.4 nH loop of the supply and
* ground wires, past critical damping (8 ohm each). A bank fed straight from the pad, and one behind 3 ohm, rang
* the rail 8 mV above the supply after the burst at ff_cold, and every idle device on the rail sees that peak;
* behind 5 ohm the VDDD bank still rose 0.25 mV above it. The drop is a few mV at the average current.
xrfl VDDL_PAD VDDL VSSL rppd w=25e-6 l=0.5e-6 m=1 b=0
xcdl VDDL VSSL cap_cmim w=50e-6 l=50e-6 m=40
xrfd VDDD_PAD VDDD VSSD rppd w=25e-6 l=0.5e-6 m=1 b=0
xcdd VDDD VSSD cap_cmim w=50e-6 l=50e-6 m=107

* ground ties: the PA gates return their drive charge to VSSP, and the tap gates read the line against VSSL
* The 1.5 ohm rppd in each tie damps the ring of the die against the bond wires, which would otherwise last
* from one clock edge to the next.
xcgp VSSD gtie_p cap_cmim w=50e-6 l=50e-6 m=54
xrgp gtie_p VSSP VSSP rppd w=130e-6 l=0.5e-6 m=1 b=0
xcgl VSSL gtie_l cap_cmim w=50e-6 l=50e-6 m=27
xrgl gtie_l VSSD VSSD rppd w=130e-6 l=0.5e-6 m=1 b=0
.ends uwb_pulser
