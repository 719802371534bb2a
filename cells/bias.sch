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
C {opin.sym} -560 -200 0 0 {name=p5 lab=VBP}
C {opin.sym} -560 -160 0 0 {name=p6 lab=VCM}

C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 120 170 0 1 {name=l4 lab=IBIAS}
C {lab_pin.sym} 120 230 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l6 lab=VSS}
T {reference diode, 10 nA, gate and drain on IBIAS
l=10u as in the conveyor sinks, the kit's longest} 40 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 620 170 0 1 {name=l8 lab=VBP}
C {lab_pin.sym} 620 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l10 lab=VSS}
T {16 nA for the replica
narrow devices carry less current per um,
so 1.5 um and not 1.6 um} 540 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 620 -130 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 620 -100 0 1 {name=l14 lab=VCM}
T {replica of the conveyor input pair
same size and well at vcm, so each
pair copies its current
the forward-biased source-to-well
junction lifts vcm by up to 2 mV when hot} 540 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M4 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 1120 -130 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1120 -70 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 1120 -100 0 1 {name=l18 lab=VDD}
T {divider top, 2.6 nA at typical
w=2u would sit at the 30 uVrms
vcm noise limit} 1040 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M5 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 170 0 1 {name=l20 lab=VCM}
C {lab_pin.sym} 1120 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=l22 lab=VCM}
T {divider bottom, matched to M4
well on its own source, no body effect} 1040 280 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l23 lab=VCM}
C {lab_pin.sym} 1600 230 0 1 {name=l24 lab=VSS}
T {1.95 pF vcm filter, sets the
in-band noise with the divider current} 1540 280 0 0 0.2 0.2 {}

T {well capacitance, not in the MOS models
estimated at 0.1 fF/um2 of area plus 0.5 fF/um of perimeter
with a 1.5 um margin around each device} 560 460 0 0 0.2 0.2 {}

C {capa.sym} 600 600 0 0 {name=C2 m=1 value=45f}
C {lab_pin.sym} 600 570 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 600 630 0 1 {name=l26 lab=VSS}
T {M3 well, 13.7 x 13 um} 540 660 0 0 0.2 0.2 {}

C {capa.sym} 1000 600 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 1000 570 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1000 630 0 1 {name=l28 lab=VSS}
T {M4 well, 13.7 x 7 um} 940 660 0 0 0.2 0.2 {}

C {capa.sym} 1300 600 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 1300 570 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1300 630 0 1 {name=l30 lab=VSS}
T {M5 well, 13.7 x 7 um} 1240 660 0 0 0.2 0.2 {}

T {estimated wire load} 560 760 0 0 0.2 0.2 {}

C {capa.sym} 600 860 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 600 830 0 1 {name=l31 lab=IBIAS}
C {lab_pin.sym} 600 890 0 1 {name=l32 lab=VSS}

C {capa.sym} 900 860 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 900 830 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} 900 890 0 1 {name=l34 lab=VSS}

C {capa.sym} 1200 860 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 1200 830 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 1200 890 0 1 {name=l36 lab=VSS}
