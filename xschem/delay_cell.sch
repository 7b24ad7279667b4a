v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell} -140 -520 0 0 0.5 0.5 {}
C {ipin.sym} -300 -130 0 0 {name=p1 lab=IN}
C {opin.sym} 560 -130 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 380 0 0 {name=p3 lab=T0}
C {ipin.sym} -300 410 0 0 {name=p4 lab=T1}
C {ipin.sym} -300 440 0 0 {name=p5 lab=T2}
C {ipin.sym} -300 470 0 0 {name=p6 lab=T3}
C {ipin.sym} -300 500 0 0 {name=p7 lab=T4}
C {iopin.sym} -300 220 0 0 {name=p8 lab=VSTP}
C {iopin.sym} -300 120 0 0 {name=p9 lab=VSTN}
C {iopin.sym} -300 -300 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -300 300 0 0 {name=p11 lab=VSSL}
N -300 -130 40 -130 {lab=IN}
N -300 120 40 120 {lab=VSTN}
N -300 -300 460 -300 {lab=VDDL}
N -300 300 1240 300 {lab=VSSL}
N 420 -130 560 -130 {lab=OUT}
C {lab_pin.sym} -300 380 0 1 {name=l1 lab=T0}
C {lab_pin.sym} -300 410 0 1 {name=l2 lab=T1}
C {lab_pin.sym} -300 440 0 1 {name=l3 lab=T2}
C {lab_pin.sym} -300 470 0 1 {name=l4 lab=T3}
C {lab_pin.sym} -300 500 0 1 {name=l5 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -230 120 -300 {lab=VDDL}
N 120 -170 120 -90 {lab=S}
N 120 -200 160 -200 {lab=VDDL}
N 160 -200 160 -300 {lab=VDDL}
T {reset pull-up 4 um: the line is at rest 14 ns after LAUNCH falls at ss_hot (29 ns at 1.5 um); its crowbar on the launch edge adds 3% to the stage, which the trim takes up} -20 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MSW l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -200 40 -200 {lab=IN}
N 40 -200 40 -60 {lab=IN}
N 40 -60 80 -60 {lab=IN}
N 120 -30 120 30 {lab=X}
N 120 -60 160 -60 {lab=VSSL}
N 160 -60 160 300 {lab=VSSL}
T {switch 40 um: drops about 0.1 V at the starving current, so the stack and not the switch sets the current} -260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MST1 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 90 120 150 {lab=Y}
N 120 60 160 60 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MST2 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 210 120 300 {lab=VSSL}
N 120 180 160 180 {lab=}
N 80 60 40 60 {lab=VSTN}
N 40 60 40 180 {lab=VSTN}
N 40 180 80 180 {lab=VSTN}
T {starving stack, two 80/0.5 um in series: the L of the VSTN diode, 40x its 40 uA; 80 um2 a device for stage sigma} -260 160 0 0 0.2 0.2 {}
N 120 -130 340 -130 {lab=S}
C {lab_pin.sym} 340 -130 0 0 {name=l6 lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPO l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -230 420 -300 {lab=VDDL}
N 420 -170 420 -90 {lab=OUT}
N 420 -200 460 -200 {lab=VDDL}
N 460 -200 460 -300 {lab=VDDL}
T {48 um: the tap edge; L 0.2 um for its threshold mismatch, and it trips high so that X stays above the stack's saturation} 480 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MNO l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -200 340 -200 {lab=S}
N 340 -200 340 -60 {lab=S}
N 340 -60 380 -60 {lab=S}
N 420 -30 420 300 {lab=VSSL}
N 420 -60 460 -60 {lab=VSSL}
N 460 -60 460 300 {lab=VSSL}
T {reset edge only, weak so that the trip point stays high} 480 -80 0 0 0.2 0.2 {}
T {trim bank, unit 2.49 x 2.49 um (9.3 fF): a step near 3% of 1.25 ns at ss_hot, with the search a few codes inside the bank at every corner} 640 -200 0 0 0.25 0.25 {}
T {switches 1 um a unit keep the bank RC near 10 ps} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=C0 model=cap_cmim w=2.49u l=2.49u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l7 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 30 0 0 {name=MT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 -30 700 0 {lab=b0}
C {lab_pin.sym} 660 30 0 0 {name=l8 lab=T0}
N 700 60 700 300 {lab=VSSL}
N 700 30 730 30 {lab=VSSL}
N 730 30 730 300 {lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 810 -60 0 0 {name=C1 model=cap_cmim w=2.49u l=2.49u m=2 spiceprefix=X}
C {lab_pin.sym} 810 -90 0 0 {name=l9 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 30 0 0 {name=MT1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 810 -30 810 0 {lab=b1}
C {lab_pin.sym} 770 30 0 0 {name=l10 lab=T1}
N 810 60 810 300 {lab=VSSL}
N 810 30 840 30 {lab=VSSL}
N 840 30 840 300 {lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 920 -60 0 0 {name=C2 model=cap_cmim w=2.49u l=2.49u m=4 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l11 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 30 0 0 {name=MT2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 920 0 {lab=b2}
C {lab_pin.sym} 880 30 0 0 {name=l12 lab=T2}
N 920 60 920 300 {lab=VSSL}
N 920 30 950 30 {lab=VSSL}
N 950 30 950 300 {lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 1030 -60 0 0 {name=C3 model=cap_cmim w=2.49u l=2.49u m=8 spiceprefix=X}
C {lab_pin.sym} 1030 -90 0 0 {name=l13 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1010 30 0 0 {name=MT3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1030 -30 1030 0 {lab=b3}
C {lab_pin.sym} 990 30 0 0 {name=l14 lab=T3}
N 1030 60 1030 300 {lab=VSSL}
N 1030 30 1060 30 {lab=VSSL}
N 1060 30 1060 300 {lab=VSSL}
C {sg13g2_pr/cap_cmim.sym} 1140 -60 0 0 {name=C4 model=cap_cmim w=2.49u l=2.49u m=16 spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 0 {name=l15 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 30 0 0 {name=MT4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1140 -30 1140 0 {lab=b4}
C {lab_pin.sym} 1100 30 0 0 {name=l16 lab=T4}
N 1140 60 1140 300 {lab=VSSL}
N 1140 30 1170 30 {lab=VSSL}
N 1170 30 1170 300 {lab=VSSL}
