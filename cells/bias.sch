v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias reference and vcm divider} -600 -460 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -280 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -560 -240 0 0 {name=p4 lab=VCM}

T {reference diode} 100 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1A l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 120 170 0 1 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=M1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=M1B l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 280 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 120 250 0 1 {name=l6 lab=M1_1}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 310 0 1 {name=l8 lab=M1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 360 0 0 {name=M1C l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 120 330 0 1 {name=l10 lab=M1_2}
C {lab_pin.sym} 120 360 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 390 0 1 {name=l12 lab=M1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M1D l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 440 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 120 410 0 1 {name=l14 lab=M1_3}
C {lab_pin.sym} 120 440 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 470 0 1 {name=l16 lab=M1_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M1E l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 120 490 0 1 {name=l18 lab=M1_4}
C {lab_pin.sym} 120 520 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l20 lab=M1_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M1F l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 120 570 0 1 {name=l22 lab=M1_5}
C {lab_pin.sym} 120 600 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 630 0 1 {name=l24 lab=M1_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=M1G l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 680 0 0 {name=l25 lab=IBIAS}
C {lab_pin.sym} 120 650 0 1 {name=l26 lab=M1_6}
C {lab_pin.sym} 120 680 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 710 0 1 {name=l28 lab=M1_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=M1H l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 760 0 0 {name=l29 lab=IBIAS}
C {lab_pin.sym} 120 730 0 1 {name=l30 lab=M1_7}
C {lab_pin.sym} 120 760 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 790 0 1 {name=l32 lab=VSS}
T {10 nA from the pin, gate and drain on IBIAS, which is VBN
eight in series as in every sink that it sets} 160 820 0 0 0.2 0.2 {}

T {vcm divider} 600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M2 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l36 lab=VCM}
T {divider top, 2.6 nA at typical
w=2u would sit at the 30 uVrms vcm noise limit} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M3 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 170 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 620 200 0 1 {name=l39 lab=VCM}
C {lab_pin.sym} 620 230 0 1 {name=l40 lab=VSS}
T {divider bottom, matched to M2
well on its own source, no body effect} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} 1100 230 0 1 {name=l42 lab=VSS}
T {1.95 pF vcm filter, sets the
in-band noise with the divider current} 1140 240 0 0 0.2 0.2 {}

T {well capacitance, not in the MOS models
estimated at 0.1 fF/um2 of area plus 0.5 fF/um of perimeter
with a 1.5 um margin around each device} 600 1000 0 0 0.2 0.2 {}
C {capa.sym} 600 1160 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 600 1130 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 600 1190 0 1 {name=l44 lab=VSS}
T {M2 well, 13.7 x 7 um} 640 1200 0 0 0.2 0.2 {}
C {capa.sym} 900 1160 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 900 1130 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 900 1190 0 1 {name=l46 lab=VSS}
T {M3 well, 13.7 x 7 um} 940 1200 0 0 0.2 0.2 {}

T {estimated wire load} 1300 1000 0 0 0.3 0.3 {}
C {capa.sym} 1300 1160 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1300 1130 0 1 {name=l47 lab=IBIAS}
C {lab_pin.sym} 1300 1190 0 1 {name=l48 lab=VSS}
C {capa.sym} 1500 1160 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1500 1130 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 1500 1190 0 1 {name=l50 lab=VSS}
