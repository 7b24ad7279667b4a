v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_unit} -140 -260 0 0 0.5 0.5 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=G}
C {ipin.sym} -100 100 0 0 {name=p2 lab=VBN}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=VCAS}
C {iopin.sym} 20 -200 3 0 {name=p4 lab=D}
C {iopin.sym} 100 180 1 0 {name=p5 lab=VSSP}
N 20 -200 20 -130 {lab=D}
N 20 -70 20 -30 {lab=mid}
N 20 30 20 70 {lab=tail}
N 20 130 20 180 {lab=VSSP}
N 20 180 100 180 {lab=VSSP}
N 100 -100 100 180 {lab=VSSP}
N 20 -100 100 -100 {lab=VSSP}
N 20 0 100 0 {lab=VSSP}
N 20 100 100 100 {lab=VSSP}
N -100 -100 -20 -100 {lab=VCAS}
N -100 0 -20 0 {lab=G}
N -100 100 -20 100 {lab=VBN}
C {lab_wire.sym} 20 -50 0 0 {name=l1 lab=mid}
C {lab_wire.sym} 20 50 0 0 {name=l2 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.25u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 16 fingers halve the drain diffusion on OUTP and OUTN} 130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, 0.45 pF a pulse line for nine; the unit loses 2% of its current at ss_hot} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.7u w=112u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source, WL 78 um2 for about 0.35% current sigma, 7 um fingers as in the reference of bias} 130 90 0 0 0.2 0.2 {}
