v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell} -140 -520 0 0 0.5 0.5 {}
T {first inverter} -40 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M1S l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l1 lab=VSTP}
C {lab_pin.sym} 20 -390 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -360 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -330 0 0 {name=l4 lab=sp1}
T {48x the VSTP reference: MID must rise fast, so this stage is hardly starved} 60 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M1P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -310 0 0 {name=l6 lab=sp1}
C {lab_pin.sym} 20 -280 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=MID}
T {wide pull-up for the launch edge (IN falls), a sharp MID into the starved stage} 60 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 20 -200 0 0 {name=l11 lab=VSSL}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=sn1}
T {reset edge only, kept small to load the tap lightly} 60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1NS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=VSTN}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=sn1}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=VSSL}
C {lab_pin.sym} 20 -90 0 0 {name=l16 lab=VSSL}
T {2x the VSTN reference, reset edge} 60 -135 0 0 0.2 0.2 {}
T {second inverter, starved, loaded by the trim bank} 560 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=M2S l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -360 0 0 {name=l17 lab=VSTP}
C {lab_pin.sym} 620 -390 0 0 {name=l18 lab=VDDL}
C {lab_pin.sym} 620 -360 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 620 -330 0 0 {name=l20 lab=sp2}
T {16x the VSTP reference: the reset edge charges the whole bank, and the line must be back within half a period} 660 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=M2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l21 lab=MID}
C {lab_pin.sym} 620 -310 0 0 {name=l22 lab=sp2}
C {lab_pin.sym} 620 -280 0 0 {name=l23 lab=VDDL}
C {lab_pin.sym} 620 -250 0 0 {name=l24 lab=OUT}
T {reset edge, small to keep MID light} 660 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=MID}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 620 -200 0 0 {name=l27 lab=VSSL}
C {lab_pin.sym} 620 -170 0 0 {name=l28 lab=sn2}
T {switch 16 um; the corner spread of the delay suggests it still shares the delay with the tail at ss} 660 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M2NS l=0.5u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l29 lab=VSTN}
C {lab_pin.sym} 620 -150 0 0 {name=l30 lab=sn2}
C {lab_pin.sym} 620 -120 0 0 {name=l31 lab=VSSL}
C {lab_pin.sym} 620 -90 0 0 {name=l32 lab=VSSL}
T {36x the VSTN reference: sets the launch-edge delay, near 2.8 ps a code at tt} 660 -135 0 0 0.2 0.2 {}
T {trim bank, binary, to VSSL} -40 40 0 0 0.3 0.3 {}
T {unit 2.0 um x 2.0 um: a step under 3.3% at ss_hot; ff_cold needs all 31 units and still ends 0.4% short} -40 70 0 0 0.2 0.2 {}
T {switches 0.75 um a unit keep the bank RC under 10 ps} -40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 0 210 0 0 {name=l34 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MT0 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l35 lab=T0}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 20 280 0 0 {name=l37 lab=VSSL}
C {lab_pin.sym} 20 310 0 0 {name=l38 lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 200 180 0 0 {name=C1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 150 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 200 210 0 0 {name=l40 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MT1 l=0.13u w=0.75u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 280 0 0 {name=l41 lab=T1}
C {lab_pin.sym} 220 250 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 220 280 0 0 {name=l43 lab=VSSL}
C {lab_pin.sym} 220 310 0 0 {name=l44 lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 400 180 0 0 {name=C2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 400 210 0 0 {name=l46 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MT2 l=0.13u w=0.75u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l47 lab=T2}
C {lab_pin.sym} 420 250 0 0 {name=l48 lab=b2}
C {lab_pin.sym} 420 280 0 0 {name=l49 lab=VSSL}
C {lab_pin.sym} 420 310 0 0 {name=l50 lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 600 210 0 0 {name=l52 lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=MT3 l=0.13u w=0.75u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 280 0 0 {name=l53 lab=T3}
C {lab_pin.sym} 620 250 0 0 {name=l54 lab=b3}
C {lab_pin.sym} 620 280 0 0 {name=l55 lab=VSSL}
C {lab_pin.sym} 620 310 0 0 {name=l56 lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 800 180 0 0 {name=C4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 800 210 0 0 {name=l58 lab=b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MT4 l=0.13u w=0.75u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 280 0 0 {name=l59 lab=T4}
C {lab_pin.sym} 820 250 0 0 {name=l60 lab=b4}
C {lab_pin.sym} 820 280 0 0 {name=l61 lab=VSSL}
C {lab_pin.sym} 820 310 0 0 {name=l62 lab=VSSL}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=T0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=T1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=T3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=T4}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSTP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSTN}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSSL}
