v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -600 -380 0 0 {name=p2 lab=VBN}
C {opin.sym} -600 -360 0 0 {name=p3 lab=VCAS}
C {opin.sym} -600 -340 0 0 {name=p4 lab=VSTP}
C {opin.sym} -600 -320 0 0 {name=p5 lab=VSTN}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VSSL}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VSSP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3 l=0.25u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=reference_mid}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSSP}
T {one finger of the unit cascode, so the reference sees the unit bias} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=reference_mid}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=reference_tail}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSSP}
T {one finger of the unit switch, held on} 50 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.7u w=6.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=reference_tail}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSSP}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSSP}
T {6.3 um against the unit source's sixteen 7 um fingers, so a unit carries about 18 x IREF} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R1 w=2u l=0.3u model=rppd body=VSSP spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -180 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} -200 -120 0 0 {name=l14 lab=VBN}
T {75 ohm, IREF is the pad net and VBN the array net} -150 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=VSSP}
T {4 x 15 pF on VBN against the 9-unit kick} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=VSSP}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=VSSP}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=VSSP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4 l=0.7u w=2.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=VSTP}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=VSSP}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=VSSP}
T {0.4 of the reference, 40 uA} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 780 -200 0 0 {name=l28 lab=VSTP}
C {lab_pin.sym} 820 -170 0 0 {name=l29 lab=VSTP}
C {lab_pin.sym} 820 -200 0 0 {name=l30 lab=VDDL}
T {8/0.5 at 40 uA, wide so that M6 stays saturated at ss_hot, where a 2 um diode left VSTP at 0.2 V} 850 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 980 -200 0 0 {name=l32 lab=VSTP}
C {lab_pin.sym} 1020 -170 0 0 {name=l33 lab=VSTN}
C {lab_pin.sym} 1020 -200 0 0 {name=l34 lab=VDDL}
T {same as M5, 40 uA into M7} 1050 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l35 lab=VSTN}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=VSTN}
C {lab_pin.sym} 1020 30 0 0 {name=l37 lab=VSSL}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=VSSL}
T {1/0.5 at 40 uA, the delay cells scale from it} 1050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=C5 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l39 lab=VSTP}
C {lab_pin.sym} 1200 -170 0 0 {name=l40 lab=VDDL}
T {3 pF to VDDL} 1250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=VSTN}
C {lab_pin.sym} 1200 30 0 0 {name=l42 lab=VSSL}
T {3 pF to VSSL} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M8 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 lab=VSTP}
C {lab_pin.sym} 1420 -270 0 0 {name=l45 lab=VCAS}
C {lab_pin.sym} 1420 -300 0 0 {name=l46 lab=VDDL}
T {80 uA, twice M5, so that VCAS stays 20 mV below VDDL at ss_hot and the stack keeps its compliance} 1450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=M9 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l47 lab=VCAS}
C {lab_pin.sym} 1380 -150 0 0 {name=l48 lab=VCAS}
C {lab_pin.sym} 1420 -120 0 0 {name=l49 lab=vcas_base}
C {lab_pin.sym} 1420 -150 0 0 {name=l50 lab=VSSP}
T {cascode Vgs at about the unit current density} 1450 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l51 lab=vcas_base}
C {lab_pin.sym} 1380 0 0 0 {name=l52 lab=vcas_base}
C {lab_pin.sym} 1420 30 0 0 {name=l53 lab=VSSP}
C {lab_pin.sym} 1420 0 0 0 {name=l54 lab=VSSP}
T {puts the unit mid node near 0.5 V at tt} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C7 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l55 lab=VCAS}
C {lab_pin.sym} 1600 30 0 0 {name=l56 lab=VSSP}
T {6 pF, small enough for VCAS to follow VBN at start-up} 1650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C8 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l57 lab=VCAS}
C {lab_pin.sym} 1700 30 0 0 {name=l58 lab=VSSP}
