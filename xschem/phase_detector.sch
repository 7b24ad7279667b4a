v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_detector} -140 -620 0 0 0.5 0.5 {}
T {input conditioning, the same gate on D and on CLK so that both edges see equal delay} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l1 lab=D}
C {lab_pin.sym} 20 -510 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -480 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -450 0 0 {name=l4 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 220 -510 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 220 -480 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 220 -450 0 0 {name=l8 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MDNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=D}
C {lab_pin.sym} 20 -430 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 20 -400 0 0 {name=l11 lab=VSSL}
C {lab_pin.sym} 20 -370 0 0 {name=l12 lab=dm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MDNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 20 -350 0 0 {name=l14 lab=dm}
C {lab_pin.sym} 20 -320 0 0 {name=l15 lab=VSSL}
C {lab_pin.sym} 20 -290 0 0 {name=l16 lab=VSSL}
T {NAND with one input tied high, a copy of the clock gate} 60 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MDIP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 420 -510 0 0 {name=l18 lab=VDDL}
C {lab_pin.sym} 420 -480 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 420 -450 0 0 {name=l20 lab=din}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MDIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 420 -430 0 0 {name=l22 lab=din}
C {lab_pin.sym} 420 -400 0 0 {name=l23 lab=VSSL}
C {lab_pin.sym} 420 -370 0 0 {name=l24 lab=VSSL}
T {4/8 um, the same as the clock inverter}  460 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MCPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l25 lab=CLK}
C {lab_pin.sym} 20 -250 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 20 -220 0 0 {name=l27 lab=VDDL}
C {lab_pin.sym} 20 -190 0 0 {name=l28 lab=cn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MCPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -220 0 0 {name=l29 lab=CAL_EN}
C {lab_pin.sym} 220 -250 0 0 {name=l30 lab=VDDL}
C {lab_pin.sym} 220 -220 0 0 {name=l31 lab=VDDL}
C {lab_pin.sym} 220 -190 0 0 {name=l32 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MCNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 20 -170 0 0 {name=l34 lab=cn}
C {lab_pin.sym} 20 -140 0 0 {name=l35 lab=VSSL}
C {lab_pin.sym} 20 -110 0 0 {name=l36 lab=cm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MCNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l37 lab=CAL_EN}
C {lab_pin.sym} 20 -90 0 0 {name=l38 lab=cm}
C {lab_pin.sym} 20 -60 0 0 {name=l39 lab=VSSL}
C {lab_pin.sym} 20 -30 0 0 {name=l40 lab=VSSL}
T {CAL_EN low holds the latch in precharge, so EARLY keeps its last value} 60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MCIP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -220 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 420 -250 0 0 {name=l42 lab=VDDL}
C {lab_pin.sym} 420 -220 0 0 {name=l43 lab=VDDL}
C {lab_pin.sym} 420 -190 0 0 {name=l44 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MCIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l45 lab=cn}
C {lab_pin.sym} 420 -170 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 420 -140 0 0 {name=l47 lab=VSSL}
C {lab_pin.sym} 420 -110 0 0 {name=l48 lab=VSSL}
T {reference at four fifths of the rail} -40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rhigh body=VSSL spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} 0 130 0 0 {name=l50 lab=vref}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=16e-6 model=rhigh body=VSSL spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l51 lab=vref}
C {lab_pin.sym} 0 230 0 0 {name=l52 lab=r2}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=16e-6 model=rhigh body=VSSL spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l147 lab=r2}
C {lab_pin.sym} 0 330 0 0 {name=l148 lab=r3}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R4 w=0.5e-6 l=16e-6 model=rhigh body=VSSL spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l149 lab=r3}
C {lab_pin.sym} 0 430 0 0 {name=l150 lab=r4}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R5 w=0.5e-6 l=16e-6 model=rhigh body=VSSL spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l151 lab=r4}
C {lab_pin.sym} 0 530 0 0 {name=l152 lab=VSSL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MDL l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l153 lab=din}
C {lab_pin.sym} 420 -330 0 0 {name=l154 lab=VSSL}
C {lab_pin.sym} 420 -300 0 0 {name=l155 lab=VSSL}
C {lab_pin.sym} 420 -270 0 0 {name=l156 lab=VSSL}
T {gate load on din: the tail and precharge gates that ck drives, less the input device} 460 -315 0 0 0.2 0.2 {}
T {five equal 47 kOhm rhigh, 5 uA: an nMOS pair at mid-rail resolves too slowly (doc notes)} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 200 190 0 0 {name=l54 lab=VSSL}
T {150 fF takes the kick-back of the input device} 240 145 0 0 0.2 0.2 {}
T {StrongARM latch} 760 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 820 -510 0 0 {name=l56 lab=VDDL}
C {lab_pin.sym} 820 -480 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 820 -450 0 0 {name=l58 lab=outa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l59 lab=outb}
C {lab_pin.sym} 1020 -510 0 0 {name=l60 lab=VDDL}
C {lab_pin.sym} 1020 -480 0 0 {name=l61 lab=VDDL}
C {lab_pin.sym} 1020 -450 0 0 {name=l62 lab=outa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -480 0 0 {name=l63 lab=outa}
C {lab_pin.sym} 1220 -510 0 0 {name=l64 lab=VDDL}
C {lab_pin.sym} 1220 -480 0 0 {name=l65 lab=VDDL}
C {lab_pin.sym} 1220 -450 0 0 {name=l66 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -480 0 0 {name=l67 lab=ck}
C {lab_pin.sym} 1420 -510 0 0 {name=l68 lab=VDDL}
C {lab_pin.sym} 1420 -480 0 0 {name=l69 lab=VDDL}
C {lab_pin.sym} 1420 -450 0 0 {name=l70 lab=outb}
T {precharge 2 um} 840 -540 0 0 0.2 0.2 {}
T {latch pair 4 um} 1040 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l71 lab=outb}
C {lab_pin.sym} 1020 -410 0 0 {name=l72 lab=outa}
C {lab_pin.sym} 1020 -380 0 0 {name=l73 lab=VSSL}
C {lab_pin.sym} 1020 -350 0 0 {name=l74 lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l75 lab=outa}
C {lab_pin.sym} 1220 -410 0 0 {name=l76 lab=outb}
C {lab_pin.sym} 1220 -380 0 0 {name=l77 lab=VSSL}
C {lab_pin.sym} 1220 -350 0 0 {name=l78 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 820 -330 0 0 {name=l80 lab=VDDL}
C {lab_pin.sym} 820 -300 0 0 {name=l81 lab=VDDL}
C {lab_pin.sym} 820 -270 0 0 {name=l82 lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 1420 -330 0 0 {name=l84 lab=VDDL}
C {lab_pin.sym} 1420 -300 0 0 {name=l85 lab=VDDL}
C {lab_pin.sym} 1420 -270 0 0 {name=l86 lab=xb}
T {precharge of the inner nodes, so no memory of the last decision} 1460 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -240 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l87 lab=din}
C {lab_pin.sym} 1020 -270 0 0 {name=l88 lab=xa}
C {lab_pin.sym} 1020 -240 0 0 {name=l89 lab=VSSL}
C {lab_pin.sym} 1020 -210 0 0 {name=l90 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l91 lab=vref}
C {lab_pin.sym} 1220 -270 0 0 {name=l92 lab=xb}
C {lab_pin.sym} 1220 -240 0 0 {name=l93 lab=VSSL}
C {lab_pin.sym} 1220 -210 0 0 {name=l94 lab=tail}
T {input pair 8 um: fast enough that a late D cannot overturn the decision} 1260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -140 0 0 {name=M0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -140 0 0 {name=l95 lab=ck}
C {lab_pin.sym} 1120 -170 0 0 {name=l96 lab=tail}
C {lab_pin.sym} 1120 -140 0 0 {name=l97 lab=VSSL}
C {lab_pin.sym} 1120 -110 0 0 {name=l98 lab=VSSL}
T {tail 16 um, aperture within 11 ps over the corners} 1160 -155 0 0 0.2 0.2 {}
T {SR latch and output buffer} 760 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=l99 lab=outa}
C {lab_pin.sym} 820 10 0 0 {name=l100 lab=VDDL}
C {lab_pin.sym} 820 40 0 0 {name=l101 lab=VDDL}
C {lab_pin.sym} 820 70 0 0 {name=l102 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 1020 10 0 0 {name=l104 lab=VDDL}
C {lab_pin.sym} 1020 40 0 0 {name=l105 lab=VDDL}
C {lab_pin.sym} 1020 70 0 0 {name=l106 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MSNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l107 lab=outa}
C {lab_pin.sym} 820 90 0 0 {name=l108 lab=q}
C {lab_pin.sym} 820 120 0 0 {name=l109 lab=VSSL}
C {lab_pin.sym} 820 150 0 0 {name=l110 lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 820 170 0 0 {name=l112 lab=sa}
C {lab_pin.sym} 820 200 0 0 {name=l113 lab=VSSL}
C {lab_pin.sym} 820 230 0 0 {name=l114 lab=VSSL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l115 lab=outb}
C {lab_pin.sym} 1220 10 0 0 {name=l116 lab=VDDL}
C {lab_pin.sym} 1220 40 0 0 {name=l117 lab=VDDL}
C {lab_pin.sym} 1220 70 0 0 {name=l118 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 40 0 0 {name=l119 lab=q}
C {lab_pin.sym} 1420 10 0 0 {name=l120 lab=VDDL}
C {lab_pin.sym} 1420 40 0 0 {name=l121 lab=VDDL}
C {lab_pin.sym} 1420 70 0 0 {name=l122 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MRNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l123 lab=outb}
C {lab_pin.sym} 1220 90 0 0 {name=l124 lab=qb}
C {lab_pin.sym} 1220 120 0 0 {name=l125 lab=VSSL}
C {lab_pin.sym} 1220 150 0 0 {name=l126 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MRNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l127 lab=q}
C {lab_pin.sym} 1220 170 0 0 {name=l128 lab=sb}
C {lab_pin.sym} 1220 200 0 0 {name=l129 lab=VSSL}
C {lab_pin.sym} 1220 230 0 0 {name=l130 lab=VSSL}
T {NAND pair: outa low sets q, outb low clears it; both high holds} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 40 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 40 0 0 {name=l131 lab=qb}
C {lab_pin.sym} 1620 10 0 0 {name=l132 lab=VDDL}
C {lab_pin.sym} 1620 40 0 0 {name=l133 lab=VDDL}
C {lab_pin.sym} 1620 70 0 0 {name=l134 lab=EARLY}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 1620 90 0 0 {name=l136 lab=EARLY}
C {lab_pin.sym} 1620 120 0 0 {name=l137 lab=VSSL}
C {lab_pin.sym} 1620 150 0 0 {name=l138 lab=VSSL}
T {output inverter from qb, so q and qb stay equally loaded with the dummy below} 1660 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l139 lab=q}
C {lab_pin.sym} 1620 210 0 0 {name=l140 lab=VDDL}
C {lab_pin.sym} 1620 240 0 0 {name=l141 lab=VDDL}
C {lab_pin.sym} 1620 270 0 0 {name=l142 lab=qd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 320 0 0 {name=l143 lab=q}
C {lab_pin.sym} 1620 290 0 0 {name=l144 lab=qd}
C {lab_pin.sym} 1620 320 0 0 {name=l145 lab=VSSL}
C {lab_pin.sym} 1620 350 0 0 {name=l146 lab=VSSL}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -480 0 0 {name=p2 lab=CLK}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=CAL_EN}
C {opin.sym} -400 -440 0 0 {name=p4 lab=EARLY}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VSSL}
