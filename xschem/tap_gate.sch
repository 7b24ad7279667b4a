v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_gate} -140 -520 0 0 0.5 0.5 {}
C {ipin.sym} -300 -130 0 0 {name=p1 lab=A}
C {ipin.sym} -300 140 0 0 {name=p2 lab=B}
C {ipin.sym} -300 200 0 0 {name=p3 lab=EN}
C {opin.sym} 1880 -130 0 0 {name=p4 lab=P}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSSD}
N -300 -300 1790 -300 {lab=VDDD}
N -300 300 1790 300 {lab=VSSD}
C {lab_pin.sym} -300 200 0 1 {name=l1 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MAP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MAN l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -200 40 -200 {lab=}
N 40 -200 40 -60 {lab=}
N 40 -60 80 -60 {lab=}
N 120 -170 120 -90 {lab=}
N 120 -230 120 -300 {lab=}
N 120 -30 120 300 {lab=}
N 120 -200 130 -200 {lab=}
N 130 -200 130 -300 {lab=}
N 120 -60 130 -60 {lab=}
N 130 -60 130 300 {lab=}
T {4/4 um at L 0.2 um, the same on A and B, nMOS wide for the rising tap: both taps see one load and one threshold} 40 -260 0 0 0.2 0.2 {}
N -300 -130 40 -130 {lab=A}
N 120 -130 180 -130 {lab=a1}
C {lab_pin.sym} 180 -130 0 1 {name=l2 lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=MDP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MDN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 140 540 140 {lab=}
N 540 140 540 240 {lab=}
N 540 240 580 240 {lab=}
N 620 170 620 190 {lab=ad}
N 620 190 620 210 {lab=ad}
C {lab_pin.sym} 620 110 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} 620 140 0 0 {name=l4 lab=VDDD}
C {lab_pin.sym} 620 270 0 0 {name=l5 lab=VSSD}
C {lab_pin.sym} 620 240 0 0 {name=l6 lab=VSSD}
C {lab_pin.sym} 540 190 0 1 {name=l7 lab=a1}
T {dummy on a1, 4/2 um: slows the end edge by about 45 ps, so the unit current lasts one stage (without it 39 ps short at tt)} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 140 0 0 {name=MBP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 240 0 0 {name=MBN l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 230 140 190 140 {lab=}
N 190 140 190 240 {lab=}
N 190 240 230 240 {lab=}
N -300 140 190 140 {lab=B}
N 270 170 270 190 {lab=b1}
N 270 190 270 210 {lab=b1}
C {lab_pin.sym} 270 110 0 0 {name=l8 lab=VDDD}
C {lab_pin.sym} 270 140 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 270 270 0 0 {name=l10 lab=VSSD}
C {lab_pin.sym} 270 240 0 0 {name=l11 lab=VSSD}
N 270 190 310 190 {lab=b1}
C {lab_pin.sym} 310 190 0 1 {name=l12 lab=b1}
T {same as the A inverter} 300 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MB2P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -200 340 -200 {lab=}
N 340 -200 340 -60 {lab=}
N 340 -60 380 -60 {lab=}
N 420 -170 420 -90 {lab=}
N 420 -230 420 -300 {lab=}
N 420 -30 420 300 {lab=}
N 420 -200 430 -200 {lab=}
N 430 -200 430 -300 {lab=}
N 420 -60 430 -60 {lab=}
N 430 -60 430 300 {lab=}
T {12/4 um, short L: b2 must rise nearly as fast as a1 falls, or the window shrinks by the difference} 340 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -130 0 0 {name=l13 lab=b1}
N 420 -130 860 -130 {lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MXPB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=MXPA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MXPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -230 920 -300 {lab=}
N 920 -170 920 -130 {lab=}
N 920 -200 950 -200 {lab=}
N 950 -200 950 -300 {lab=}
N 1040 -230 1040 -300 {lab=}
N 1040 -170 1040 -130 {lab=}
N 1040 -200 1070 -200 {lab=}
N 1070 -200 1070 -300 {lab=}
N 1160 -230 1160 -300 {lab=}
N 1160 -170 1160 -130 {lab=}
N 1160 -200 1190 -200 {lab=}
N 1190 -200 1190 -300 {lab=}
T {6 um: x rises on the A edge and ends the pulse; EN pull-up static, so small} 1180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MXNB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MXNA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MXNE l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -130 920 -70 {lab=x}
N 920 -10 920 50 {lab=n1}
N 920 110 920 170 {lab=n2}
N 920 230 920 300 {lab=}
N 920 -40 950 -40 {lab=}
N 950 -40 950 300 {lab=}
N 920 80 950 80 {lab=}
N 920 200 950 200 {lab=}
N 880 -200 860 -200 {lab=b2}
N 860 -200 860 -40 {lab=b2}
N 860 -40 880 -40 {lab=b2}
C {lab_pin.sym} 1000 -200 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 880 80 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 1120 -200 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 880 200 0 0 {name=l17 lab=EN}
T {b2 on top: the start edge pulls x down through a stack that is already on} 980 -20 0 0 0.2 0.2 {}
T {8 um, so that the start edge reaches x in about one inverter delay} 980 60 0 0 0.2 0.2 {}
T {16 um, static, shortens the stack} 980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=MD1P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -60 0 0 {name=MD1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -200 1260 -200 {lab=}
N 1260 -200 1260 -60 {lab=}
N 1260 -60 1300 -60 {lab=}
N 1340 -170 1340 -90 {lab=}
N 1340 -230 1340 -300 {lab=}
N 1340 -30 1340 300 {lab=}
N 1340 -200 1350 -200 {lab=}
N 1350 -200 1350 -300 {lab=}
N 1340 -60 1350 -60 {lab=}
N 1350 -60 1350 300 {lab=}
T {12/6 um} 1260 -260 0 0 0.2 0.2 {}
N 920 -130 1260 -130 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 0 {name=MD2P l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -60 0 0 {name=MD2N l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 -200 1460 -200 {lab=}
N 1460 -200 1460 -60 {lab=}
N 1460 -60 1500 -60 {lab=}
N 1540 -170 1540 -90 {lab=}
N 1540 -230 1540 -300 {lab=}
N 1540 -30 1540 300 {lab=}
N 1540 -200 1550 -200 {lab=}
N 1550 -200 1550 -300 {lab=}
N 1540 -60 1550 -60 {lab=}
N 1550 -60 1550 300 {lab=}
T {48/24 um} 1460 -260 0 0 0.2 0.2 {}
N 1340 -130 1460 -130 {lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=MD3P l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -60 0 0 {name=MD3N l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -200 1660 -200 {lab=}
N 1660 -200 1660 -60 {lab=}
N 1660 -60 1700 -60 {lab=}
N 1740 -170 1740 -90 {lab=}
N 1740 -230 1740 -300 {lab=}
N 1740 -30 1740 300 {lab=}
N 1740 -200 1750 -200 {lab=}
N 1750 -200 1750 -300 {lab=}
N 1740 -60 1750 -60 {lab=}
N 1750 -60 1750 300 {lab=}
T {200/100 um, 5 um fingers: edges near 40 ps into nine switch gates (0.9 pF)} 1660 -260 0 0 0.2 0.2 {}
N 1540 -130 1660 -130 {lab=y2}
N 1740 -130 1880 -130 {lab=P}
