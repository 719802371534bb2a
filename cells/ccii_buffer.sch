v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bulk-driven ccii+, output buffer} -560 -460 0 0 0.4 0.4 {}
C {ipin.sym} -520 -360 0 0 {name=p1 lab=Y}
C {iopin.sym} -520 -320 0 0 {name=p2 lab=X}
C {iopin.sym} -520 -280 0 0 {name=p3 lab=XD}
C {iopin.sym} -520 -240 0 0 {name=p4 lab=Z}
C {ipin.sym} -520 -200 0 0 {name=p5 lab=VBP}
C {ipin.sym} -520 -160 0 0 {name=p6 lab=VBN}
C {iopin.sym} -520 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -520 -80 0 0 {name=p8 lab=VSS}
T {input pair} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=N1}
T {75 um2 against flicker noise,
12 nA from the shared VBP, 3/4 of the filter pair} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=10u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 420 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=X}
C {lab_pin.sym} 420 -70 0 1 {name=l8 lab=N2}
T {matched to M1} 460 -60 0 0 0.2 0.2 {}
T {mirror load} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=10u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=N1}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {75 um2, matched pair with M6} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=10u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 420 170 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {diode on the x side keeps the loop negative} 460 240 0 0 0.2 0.2 {}
T {class-a stage and z copy} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M3 l=4u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 820 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l19 lab=X}
C {lab_pin.sym} 820 -70 0 1 {name=l20 lab=XD}
T {narrow, so the source junction that X
forward-biases leaks little at 70 C} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M4 l=4u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 1220 -130 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l23 lab=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l24 lab=Z}
T {copy of M3, same gate and well} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M8 l=10u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 820 170 0 1 {name=l26 lab=XD}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
T {16 nA from the 10 nA diode,
M4 on XD doubles it into the 2 pF load} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9 l=10u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=Z}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {copy of M8} 1260 240 0 0 0.2 0.2 {}
T {compensation} 1600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 1600 -70 0 1 {name=l34 lab=X}
T {0.3 pF, follower near 50 kHz with no peaking;
bottom plate on the driven node} 1640 -60 0 0 0.2 0.2 {}
T {n-well to substrate, not in the MOS model} 0 460 0 0 0.3 0.3 {}
C {capa.sym} 0 560 0 0 {name=C2 m=1 value=37f}
C {lab_pin.sym} 0 530 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 0 590 0 1 {name=l36 lab=VSS}
T {M1 well, 10.5 x 13 um} 40 600 0 0 0.2 0.2 {}
C {capa.sym} 400 560 0 0 {name=C3 m=1 value=65f}
C {lab_pin.sym} 400 530 0 1 {name=l37 lab=X}
C {lab_pin.sym} 400 590 0 1 {name=l38 lab=VSS}
T {shared well of M2, M3 and M4} 440 600 0 0 0.2 0.2 {}
T {estimated wire load} 800 460 0 0 0.3 0.3 {}
C {capa.sym} 800 560 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 800 530 0 1 {name=l39 lab=N1}
C {lab_pin.sym} 800 590 0 1 {name=l40 lab=VSS}
C {capa.sym} 1000 560 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1000 530 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 1000 590 0 1 {name=l42 lab=VSS}
C {capa.sym} 1200 560 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1200 530 0 1 {name=l43 lab=XD}
C {lab_pin.sym} 1200 590 0 1 {name=l44 lab=VSS}
C {capa.sym} 1400 560 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 1400 530 0 1 {name=l45 lab=Z}
C {lab_pin.sym} 1400 590 0 1 {name=l46 lab=VSS}
