v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_unit} -140 -300 0 0 0.5 0.5 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=G}
C {ipin.sym} -100 100 0 0 {name=p2 lab=VBN}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 20 -240 3 0 {name=p4 lab=D}
C {iopin.sym} 100 220 1 0 {name=p5 lab=VSSP}
T {two half stacks, drawn on opposite sides of the array centre so that every group shares one centroid} -140 -270 0 0 0.2 0.2 {}
N 20 -240 20 -200 {lab=D}
N 20 -200 20 -130 {lab=D}
N 20 -200 260 -200 {lab=D}
N 260 -200 260 -130 {lab=D}
N 20 -70 20 -30 {lab=mid_a}
N 20 30 20 70 {lab=tail_a}
N 260 -70 260 -30 {lab=mid_b}
N 260 30 260 70 {lab=tail_b}
N 20 130 20 180 {lab=VSSP}
N 260 130 260 180 {lab=VSSP}
N 20 180 340 180 {lab=VSSP}
N 100 180 100 220 {lab=VSSP}
N 100 -100 100 180 {lab=VSSP}
N 340 -100 340 180 {lab=VSSP}
N 20 -100 100 -100 {lab=VSSP}
N 20 0 100 0 {lab=VSSP}
N 20 100 100 100 {lab=VSSP}
N 260 -100 340 -100 {lab=VSSP}
N 260 0 340 0 {lab=VSSP}
N 260 100 340 100 {lab=VSSP}
N -100 -100 -20 -100 {lab=VCAS}
N -100 0 -20 0 {lab=G}
N -100 100 -20 100 {lab=VBN}
N -60 -100 -60 -150 {lab=VCAS}
N -60 -150 180 -150 {lab=VCAS}
N 180 -150 180 -100 {lab=VCAS}
N 180 -100 220 -100 {lab=VCAS}
N -60 0 -60 -40 {lab=G}
N -60 -40 180 -40 {lab=G}
N 180 -40 180 0 {lab=G}
N 180 0 220 0 {lab=G}
N -60 100 -60 60 {lab=VBN}
N -60 60 160 60 {lab=VBN}
N 160 60 160 100 {lab=VBN}
N 160 100 220 100 {lab=VBN}
C {lab_wire.sym} 20 -50 0 0 {name=l1 lab=mid_a}
C {lab_wire.sym} 20 50 0 0 {name=l2 lab=tail_a}
C {lab_wire.sym} 260 -50 0 0 {name=l3 lab=mid_b}
C {lab_wire.sym} 260 50 0 0 {name=l4 lab=tail_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3A l=0.25u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2A l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A l=0.7u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=M3B l=0.25u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2B l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M1B l=0.7u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 3.75 um fingers: its overdrive sets the compliance, 0.624 V at ss_hot against 0.670 V with 3 um; 4.5 um narrowed the segments at ss_cold past 15 ps} 380 -110 0 0 0.2 0.2 {}
T {switch, 0.45 pF a pulse line for nine units; a unit loses 2% of its current at ss_hot} 380 -10 0 0 0.2 0.2 {}
T {source, WL 78 um2 a unit for about 0.35% current sigma, 7 um fingers as in the reference of bias} 380 90 0 0 0.2 0.2 {}
