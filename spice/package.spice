* Package, bond wires and balun

* The balun ratio n = 2.4 (secondary over half-primary turns) keeps the drain transfer flat against the drain
* capacitance. Each drain sees its pads, about 0.42 nH of bond wire and the balun's leakage ahead of the
* reflected 50/n^2 = 8.7 ohm. At this n the peak density moves by under 1 dB, and the rejection by 0.6 dB, for
* 0 to 0.8 pF more on each drain. At n = 1.7 the same 0.4 pF cost 1.7 dB of peak density and 1.9 dB of
* rejection (output-stage runs with ideal gate pulses, the note on the output stage).
*
* Bond wires are 1 mm of 25 um gold, 1 nH and 0.15 ohm at 4 GHz each. Wires on one pad couple with
* k = 0.4, so m wires act as one of L (1 + (m - 1) k) / m and R / m. Each drain has two pads of two wires,
* placed apart so that their wires couple with k = 0.2 only, which gives 0.42 nH. One pad of two wires
* (0.7 nH) left the drains swinging 0.5 V below the supply at ss_cold, below the stack's compliance.
* VSSP takes 4 wires. The drain pads, the VSSP wires and the centre tap form a common-mode loop that only
* the wire resistance damps, so VSSP gets the most wires. Every other supply and ground pad takes 2 wires
* and each signal pad 1.
*
* The pad capacitance is 50 fF on every signal and supply pad, to the ground pad of its domain.
* The kit's bondpad model holds none.
*
* The balun is three coupled windings with k = 0.99. The half-primary inductance of 14.1 nH puts the
* low corner at 0.1 GHz against the reflected load. The Q of 8 at 4 GHz is a shunt resistance of
* 8 w L across each winding. A series resistance of that Q would be 44 ohm in each half-primary and
* 250 ohm in the secondary, and no broadband balun would remain.

.subckt package OUTP OUTN VDDL VSSL VDDD VSSD VSSP LAUNCH REF IREF RSTN ANT VDD VSS LAUNCH_B REF_B IREF_B
+ RSTN_B
.param wire_l=1n wire_r=0.15 wire_k=0.4
.param two_l={wire_l*(1+wire_k)/2} two_r={wire_r/2}
.param four_l={wire_l*(1+3*wire_k)/4} four_r={wire_r/4}
.param pad_c=50f
.param drain_k=0.2 drain_l={two_l*(1+drain_k)/2} drain_r={two_r/2}
.param ratio=2.4 half_l=14.1n coupling=0.99 q_loss=8 w_centre={2*3.14159265*4e9}

* Drain pads, two a drain
lbond_outp OUTP wire_outp {drain_l}
rbond_outp wire_outp primary_p {drain_r}
lbond_outn OUTN wire_outn {drain_l}
rbond_outn wire_outn primary_n {drain_r}
cpad_outp OUTP VSSP {2*pad_c}
cpad_outn OUTN VSSP {2*pad_c}

* Supply and ground pads
lbond_vddl VDDL wire_vddl {two_l}
rbond_vddl wire_vddl VDD {two_r}
lbond_vddd VDDD wire_vddd {two_l}
rbond_vddd wire_vddd VDD {two_r}
lbond_vssl VSSL wire_vssl {two_l}
rbond_vssl wire_vssl VSS {two_r}
lbond_vssd VSSD wire_vssd {two_l}
rbond_vssd wire_vssd VSS {two_r}
lbond_vssp VSSP wire_vssp {four_l}
rbond_vssp wire_vssp VSS {four_r}
cpad_vddl VDDL VSSL {pad_c}
cpad_vddd VDDD VSSD {pad_c}

* Signal pads
lbond_launch LAUNCH wire_launch {wire_l}
rbond_launch wire_launch LAUNCH_B {wire_r}
lbond_ref REF wire_ref {wire_l}
rbond_ref wire_ref REF_B {wire_r}
lbond_iref IREF wire_iref {wire_l}
rbond_iref wire_iref IREF_B {wire_r}
lbond_rstn RSTN wire_rstn {wire_l}
rbond_rstn wire_rstn RSTN_B {wire_r}
cpad_launch LAUNCH VSSL {pad_c}
cpad_ref REF VSSL {pad_c}
cpad_iref IREF VSSL {pad_c}
cpad_rstn RSTN VSSD {pad_c}

* Balun, centre tap on VDD
lhalf_p primary_p tap {half_l}
lhalf_n tap primary_n {half_l}
lsecondary ANT VSS {ratio*ratio*half_l}
khalves lhalf_p lhalf_n {coupling}
kprimary_p lhalf_p lsecondary {coupling}
kprimary_n lhalf_n lsecondary {coupling}
rloss_p primary_p tap {q_loss*w_centre*half_l}
rloss_n tap primary_n {q_loss*w_centre*half_l}
rloss_secondary ANT VSS {q_loss*w_centre*ratio*ratio*half_l}
rtap tap VDD 0.05

* Board bypass at the centre tap
lbypass VDD bypass_esl 0.5n
rbypass bypass_esl bypass_esr 0.05
cbypass bypass_esr VSS 100n
.ends package
