v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=G}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=VBN}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=D}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSSP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.25u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSSP}
T {27 fF on D, so a drain pad carries about 0.8 pF
and its transfer stays flat to 4 GHz at n = 1.5} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSSP}
T {wide, so the drop stays near 50 mV with 1.08 V on G} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.7u w=112u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSSP}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSSP}
T {WL 78 um2 at L 0.7 um, about 0.35% current sigma,
7 um fingers as in the one-finger reference of bias} 60 180 0 0 0.2 0.2 {}
