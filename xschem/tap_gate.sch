v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_gate} -140 -520 0 0 0.5 0.5 {}
C {ipin.sym} -300 -130 0 0 {name=p1 lab=A}
C {ipin.sym} -300 400 0 0 {name=p2 lab=B}
C {ipin.sym} -300 460 0 0 {name=p3 lab=EN}
C {opin.sym} 2040 -130 0 0 {name=p4 lab=P}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSSD}
N -300 -300 1960 -300 {lab=VDDD}
N -300 300 1960 300 {lab=VSSD}
C {lab_pin.sym} -300 400 0 1 {name=l1 lab=B}
C {lab_pin.sym} -300 460 0 1 {name=l2 lab=EN}
T {The front devices and the first two driver stages are drawn as separate instances (name[n:0]), because the PDK's mismatch model draws one length error of 2 nm for each instance, whatever its width or finger count. The last three stages are single devices: their length error moves an edge by about 0.2 ps, and split copies of them made the whole-circuit run too slow for CI.} -300 -600 0 0 0.2 0.2 {}
T {w and ng are per instance. Tap k-1 drives B and tap k drives A.} -300 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MAP[1:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -230 120 -300 {lab=}
N 120 -200 150 -200 {lab=}
N 150 -200 150 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MAN[1:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -60 150 -60 {lab=}
N 150 -60 150 300 {lab=}
N 120 -30 120 300 {lab=}
N 80 -200 40 -200 {lab=}
N 40 -200 40 -130 {lab=}
N 40 -130 40 -60 {lab=}
N 40 -60 80 -60 {lab=}
N 120 -170 120 -130 {lab=}
N 120 -130 120 -90 {lab=}
T {6/10 um in two instances: the nMOS is wider than MXNB so that a1 falls sooner, which centres the unit-current width over the corners (-14 ps at ss_cold, +14 ps at ff_cold); each tap drives one A and one B pin, so every tap sees the same load} 40 -270 0 0 0.2 0.2 {}
N -300 -130 40 -130 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MXPA[1:0] l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -300 {lab=}
N 520 -200 550 -200 {lab=}
N 550 -200 550 -300 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MXPB[1:0] l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -230 660 -300 {lab=}
N 660 -200 690 -200 {lab=}
N 690 -200 690 -300 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MXPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 -230 800 -300 {lab=}
N 800 -200 830 -200 {lab=}
N 830 -200 830 -300 {lab=}
T {MXPA 9 um sets the width: x rises on a1 and ends the pulse (6 um: +32 ps, 10 um: +15 ps at tt)} 400 -420 0 0 0.2 0.2 {}
T {MXPB 6 um for the B load only, MXPE 1 um holds x high while EN is low} 400 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=MXNB[1:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -40 550 -40 {lab=}
N 550 -40 550 300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MXNA[1:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 80 550 80 {lab=}
N 550 80 550 300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MXNE[1:0] l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 200 550 200 {lab=}
N 550 200 550 300 {lab=}
N 520 -10 520 50 {lab=n1}
N 520 110 520 170 {lab=n2}
N 520 230 520 300 {lab=}
T {B on top: the start edge pulls x down through a stack that is already on} 600 -20 0 0 0.2 0.2 {}
T {8 um, as MXNB} 600 60 0 0 0.2 0.2 {}
T {16 um, static, shortens the stack} 600 180 0 0 0.2 0.2 {}
N 120 -130 300 -130 {lab=}
N 300 -130 300 -200 {lab=a1}
N 300 -200 480 -200 {lab=a1}
N 300 -130 300 80 {lab=a1}
N 300 80 480 80 {lab=a1}
C {lab_pin.sym} 620 -200 0 0 {name=l3 lab=B}
C {lab_pin.sym} 480 -40 0 0 {name=l4 lab=B}
C {lab_pin.sym} 760 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=EN}
N 520 -170 520 -130 {lab=x}
N 520 -130 520 -70 {lab=x}
N 520 -130 660 -130 {lab=x}
N 660 -170 660 -130 {lab=x}
N 660 -130 800 -130 {lab=x}
N 800 -170 800 -130 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MD1P[1:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -230 1020 -300 {lab=}
N 1020 -200 1050 -200 {lab=}
N 1050 -200 1050 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MD1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -60 1050 -60 {lab=}
N 1050 -60 1050 300 {lab=}
N 1020 -30 1020 300 {lab=}
N 980 -200 940 -200 {lab=}
N 940 -200 940 -130 {lab=}
N 940 -130 940 -60 {lab=}
N 940 -60 980 -60 {lab=}
N 1020 -170 1020 -130 {lab=}
N 1020 -130 1020 -90 {lab=}
T {8/4 um, x sees a light load} 940 -270 0 0 0.2 0.2 {}
N 800 -130 940 -130 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MD2P[2:0] l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -230 1220 -300 {lab=}
N 1220 -200 1250 -200 {lab=}
N 1250 -200 1250 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MD2N[1:0] l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -60 1250 -60 {lab=}
N 1250 -60 1250 300 {lab=}
N 1220 -30 1220 300 {lab=}
N 1180 -200 1140 -200 {lab=}
N 1140 -200 1140 -130 {lab=}
N 1140 -130 1140 -60 {lab=}
N 1140 -60 1180 -60 {lab=}
N 1220 -170 1220 -130 {lab=}
N 1220 -130 1220 -90 {lab=}
T {18/9 um} 1140 -270 0 0 0.2 0.2 {}
N 1020 -130 1140 -130 {lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MD3P l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -230 1420 -300 {lab=}
N 1420 -200 1450 -200 {lab=}
N 1450 -200 1450 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=MD3N l=0.13u w=21u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -60 1450 -60 {lab=}
N 1450 -60 1450 300 {lab=}
N 1420 -30 1420 300 {lab=}
N 1380 -200 1340 -200 {lab=}
N 1340 -200 1340 -130 {lab=}
N 1340 -130 1340 -60 {lab=}
N 1340 -60 1380 -60 {lab=}
N 1420 -170 1420 -130 {lab=}
N 1420 -130 1420 -90 {lab=}
T {40/21 um} 1340 -270 0 0 0.2 0.2 {}
N 1220 -130 1340 -130 {lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MD4P l=0.13u w=90u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -230 1620 -300 {lab=}
N 1620 -200 1650 -200 {lab=}
N 1650 -200 1650 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=MD4N l=0.13u w=45u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -60 1650 -60 {lab=}
N 1650 -60 1650 300 {lab=}
N 1620 -30 1620 300 {lab=}
N 1580 -200 1540 -200 {lab=}
N 1540 -200 1540 -130 {lab=}
N 1540 -130 1540 -60 {lab=}
N 1540 -60 1580 -60 {lab=}
N 1620 -170 1620 -130 {lab=}
N 1620 -130 1620 -90 {lab=}
T {90/45 um} 1540 -270 0 0 0.2 0.2 {}
N 1420 -130 1540 -130 {lab=y3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MD5P l=0.13u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 -230 1820 -300 {lab=}
N 1820 -200 1850 -200 {lab=}
N 1850 -200 1850 -300 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 0 {name=MD5N l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -60 1850 -60 {lab=}
N 1850 -60 1850 300 {lab=}
N 1820 -30 1820 300 {lab=}
N 1780 -200 1740 -200 {lab=}
N 1740 -200 1740 -130 {lab=}
N 1740 -130 1740 -60 {lab=}
N 1740 -60 1780 -60 {lab=}
N 1820 -170 1820 -130 {lab=}
N 1820 -130 1820 -90 {lab=}
T {200/100 um, 5 um fingers into 0.95 pF} 1740 -270 0 0 0.2 0.2 {}
N 1620 -130 1740 -130 {lab=y4}
N 1820 -130 2040 -130 {lab=P}
T {Five stages at a fanout near 2.2 keep every edge short at ss_hot. Three stages at a fanout of 4 took 75 to 90 ps a stage there and swallowed the pulse.} 1000 -460 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -130 0 0 {name=l7 lab=a1}
C {lab_wire.sym} 590 -130 0 0 {name=l8 lab=x}
C {lab_wire.sym} 520 20 0 0 {name=l9 lab=n1}
C {lab_wire.sym} 520 140 0 0 {name=l10 lab=n2}
C {lab_wire.sym} 1080 -130 0 0 {name=l11 lab=y1}
C {lab_wire.sym} 1280 -130 0 0 {name=l12 lab=y2}
C {lab_wire.sym} 1480 -130 0 0 {name=l13 lab=y3}
C {lab_wire.sym} 1680 -130 0 0 {name=l14 lab=y4}
