v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_gate} -140 -520 0 0 0.5 0.5 {}
T {input inverters, identical on A and B so that both taps are read at one threshold} -40 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MAP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -410 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 -380 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} 20 -350 0 0 {name=l4 lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MAN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=VSSD}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=VSSD}
T {3/6 um: fast enough into the NAND for a full P pulse at ss, 18 fF on each tap} 60 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=B}
C {lab_pin.sym} 20 -230 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} 20 -200 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MBN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=VSSD}
C {lab_pin.sym} 20 -90 0 0 {name=l16 lab=VSSD}
T {same as the A inverter} 60 -215 0 0 0.2 0.2 {}
T {A path: one more inverter, fast and lightly loaded} 360 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MA2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 420 -410 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 420 -380 0 0 {name=l19 lab=VDDD}
C {lab_pin.sym} 420 -350 0 0 {name=l20 lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MA2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 420 -330 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 420 -300 0 0 {name=l23 lab=VSSD}
C {lab_pin.sym} 420 -270 0 0 {name=l24 lab=VSSD}
T {3/6 um: its delay is the one that the B path must match} 460 -395 0 0 0.2 0.2 {}
T {B path balance load} 360 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 420 -190 0 0 {name=l26 lab=VDDD}
C {lab_pin.sym} 420 -160 0 0 {name=l27 lab=VDDD}
C {lab_pin.sym} 420 -130 0 0 {name=l28 lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 420 -110 0 0 {name=l30 lab=bd}
C {lab_pin.sym} 420 -80 0 0 {name=l31 lab=VSSD}
C {lab_pin.sym} 420 -50 0 0 {name=l32 lab=VSSD}
T {dummy inverter on b1: 0.5/1 um; a 2/4 um dummy narrows P by 10 ps and loses the ss corners} 460 -175 0 0 0.2 0.2 {}
T {NAND of a2, b1 and EN} 760 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MXPA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l33 lab=a2}
C {lab_pin.sym} 820 -410 0 0 {name=l34 lab=VDDD}
C {lab_pin.sym} 820 -380 0 0 {name=l35 lab=VDDD}
C {lab_pin.sym} 820 -350 0 0 {name=l36 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MXPB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 1020 -410 0 0 {name=l38 lab=VDDD}
C {lab_pin.sym} 1020 -380 0 0 {name=l39 lab=VDDD}
C {lab_pin.sym} 1020 -350 0 0 {name=l40 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MXPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 1220 -410 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 1220 -380 0 0 {name=l43 lab=VDDD}
C {lab_pin.sym} 1220 -350 0 0 {name=l44 lab=x}
T {6 um pull-ups: x rises fast on the A edge} 860 -440 0 0 0.2 0.2 {}
T {EN pull-up static, so small; its pull-down 24 um to shorten the stack} 1240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=MXNB l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -260 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 820 -290 0 0 {name=l46 lab=x}
C {lab_pin.sym} 820 -260 0 0 {name=l47 lab=VSSD}
C {lab_pin.sym} 820 -230 0 0 {name=l48 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=MXNA l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 820 -210 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 820 -180 0 0 {name=l51 lab=VSSD}
C {lab_pin.sym} 820 -150 0 0 {name=l52 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MXNE l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 820 -130 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 820 -100 0 0 {name=l55 lab=VSSD}
C {lab_pin.sym} 820 -70 0 0 {name=l56 lab=VSSD}
T {b1 on top: the B edge pulls x down through a stack already on; b1 and a2 devices 12 um so that a 110 ps window still gives a full pulse at ss_hot} 860 -275 0 0 0.2 0.2 {}
T {pulse driver, fan-out near 4 a stage into 0.9 pF (nine unit switches and the wire)} 360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=MD1P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 80 0 0 {name=l57 lab=x}
C {lab_pin.sym} 420 50 0 0 {name=l58 lab=VDDD}
C {lab_pin.sym} 420 80 0 0 {name=l59 lab=VDDD}
C {lab_pin.sym} 420 110 0 0 {name=l60 lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MD1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l61 lab=x}
C {lab_pin.sym} 420 130 0 0 {name=l62 lab=y1}
C {lab_pin.sym} 420 160 0 0 {name=l63 lab=VSSD}
C {lab_pin.sym} 420 190 0 0 {name=l64 lab=VSSD}
T {6/12 um} 460 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 80 0 0 {name=MD2P l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l65 lab=y1}
C {lab_pin.sym} 620 50 0 0 {name=l66 lab=VDDD}
C {lab_pin.sym} 620 80 0 0 {name=l67 lab=VDDD}
C {lab_pin.sym} 620 110 0 0 {name=l68 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MD2N l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l69 lab=y1}
C {lab_pin.sym} 620 130 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 620 160 0 0 {name=l71 lab=VSSD}
C {lab_pin.sym} 620 190 0 0 {name=l72 lab=VSSD}
T {24/48 um} 660 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MD3P l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l73 lab=y2}
C {lab_pin.sym} 820 50 0 0 {name=l74 lab=VDDD}
C {lab_pin.sym} 820 80 0 0 {name=l75 lab=VDDD}
C {lab_pin.sym} 820 110 0 0 {name=l76 lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MD3N l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 820 130 0 0 {name=l78 lab=P}
C {lab_pin.sym} 820 160 0 0 {name=l79 lab=VSSD}
C {lab_pin.sym} 820 190 0 0 {name=l80 lab=VSSD}
T {100/200 um, 5 um fingers: 40 ps edges into nine switches} 860 65 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=P}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSSD}
